import math
import sys

from vettedlatch.layout import Gate, LayoutError, Node, RowCell, Strip, pin_height, pin_length, poly_contact, snap
from vettedlatch.layout.rules import GRID
from vettedlatch.layout.template import HEIGHT, METAL2_PITCH, RAIL_HALF_WIDTH

WIDTH = 15.84
EDGE_CLEARANCE = 0.12
N_BOTTOM = 0.48
P_TOP = 3.30
INPUT_N, INPUT_P = 0.30, 0.45
PASS_N, PASS_P = 0.42, 0.64
FORWARD_N, FORWARD_P = 0.42, 0.64
SMALL = 0.30
SCHMITT_N, SCHMITT_P = 0.42, 0.64
ELEMENT_N, ELEMENT_P = 0.64, 1.00
KEEPER_N, KEEPER_P = 0.42, 0.64
WEAK_WIDTH = 0.15
WEAK_LENGTH = 0.50
OUT_N, OUT_P = 0.74, 1.12
OUT_FINGERS = 2


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        rules = cell.rules
        self.rules = rules
        self.half_metal = rules["Cnt_a"] / 2
        self.metal_space = rules["M1_b"]
        self.gate_half = rules["Gat_a1"] / 2
        self.contact_to_activ = rules["Cnt_e"] + rules["Cnt_a"] / 2
        self.via_side = rules["V1_a"] / 2 + rules["V1_c"]
        self.via_end = rules["V1_a"] / 2 + rules["V1_c1"]
        self.metal2_half = rules["Mn_a"] / 2
        self.metal2_space = rules["Mn_b"]
        self.metal2_end = rules["V1_a"] / 2 + rules["Vn_c1"]
        self.step = snap(rules["Gat_d"] - rules["Cnt_f"] + rules["Cnt_c"])

    def pair(self, x0, nodes, gates):
        lower, upper = [], []
        for index, node in enumerate(nodes):
            if index:
                n_net, p_net, n_width, p_width, length = gates[index - 1]
                lower.append(Gate(n_net, n_width, length))
                upper.append(Gate(p_net, p_width, length))
            n_net, p_net, left, right, contacts = node
            lower.append(Node(n_net, left, right, contacts))
            upper.append(Node(p_net, left, right, contacts))
        return Strip(self.cell, "n", x0, N_BOTTOM, lower), Strip(self.cell, "p", x0, P_TOP, upper)

    def poly(self, x0, y0, x1, y1):
        half = self.gate_half
        self.cell.rect("GatPoly", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def wire(self, x0, y0, x1, y1):
        half = self.half_metal
        self.cell.rect("Metal1", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def metal2(self, *points):
        half = self.metal2_half
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.cell.rect("Metal2", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, x, y, metal1="y", metal2="x", lone=False, toward=0):
        half = self.rules["V1_a"] / 2
        self.cell.rect("Via1", x - half, y - half, x + half, y + half)
        side, end = self.via_side, self.via_end
        before = after = end
        if lone:
            # a pad on a lone poly contact is lengthened to the least Metal1 area, to one side if asked
            length = snap(math.ceil(self.rules["M1_d"] / (2 * side * GRID) - 1e-6) * GRID)
            if toward > 0:
                after = max(end, snap(length - end))
            elif toward < 0:
                before = max(end, snap(length - end))
            else:
                before = after = max(end, snap(length / 2))
        if metal1 == "y":
            self.cell.rect("Metal1", x - side, y - before, x + side, y + after)
        else:
            self.cell.rect("Metal1", x - before, y - side, x + after, y + side)
        across, along = self.metal2_half, self.metal2_end
        if metal2 == "x":
            self.cell.rect("Metal2", x - along, y - across, x + along, y + across)
        else:
            self.cell.rect("Metal2", x - across, y - along, x + across, y + along)

    def contact(self, x, y, pad_x=None):
        return poly_contact(self.cell, x, y, pad_x=pad_x)

    def strap(self, lower, upper, index, bottom=None, top=None):
        x = lower.x[index]
        y0 = lower.contacts[index][1] if bottom is None else bottom
        y1 = upper.contacts[index][3] if top is None else top
        self.cell.rect("Metal1", x - self.half_metal, y0, x + self.half_metal, y1)

    def supply(self, lower, upper, index):
        box = lower.contacts[index]
        self.cell.rect("Metal1", box[0], 0, box[2], box[3])
        box = upper.contacts[index]
        self.cell.rect("Metal1", box[0], box[1], box[2], HEIGHT)

    def n_top(self, strip, index):
        return snap(N_BOTTOM + strip.items[index].width)

    def p_bottom(self, strip, index):
        return snap(P_TOP - strip.items[index].width)


def draw(path):
    cell = RowCell("ve_sehpl_x1", WIDTH)
    rules = cell.rules
    drawing = Drawing(cell)
    half_metal, metal_space = drawing.half_metal, drawing.metal_space
    gate_half = drawing.gate_half
    via_end, via_side = drawing.via_end, drawing.via_side
    metal2_half, metal2_space, metal2_end = drawing.metal2_half, drawing.metal2_space, drawing.metal2_end
    contact_to_activ = drawing.contact_to_activ
    step = drawing.step
    pad_half = snap(rules["Cnt_a"] / 2 + rules["M1_c1"])
    pad_offset = snap(rules["Cnt_a"] / 2 + rules["Cnt_d"] - gate_half)
    pin = pin_length(rules)
    bar_half = pin_height(rules) / 2
    metal2_pitch = snap(2 * metal2_half + metal2_space)

    # clearances between a via, a contact pad or a strap and its neighbours
    via_to_strap = snap(via_side + metal_space + half_metal)
    node_to_gate = snap(rules["Cnt_a"] / 2 + rules["Cnt_f"] + gate_half)
    beside_via = snap(via_to_strap - node_to_gate)
    # a via beside a gate contact keeps clear of the strap on the gate's other side
    via_shift = beside_via
    # b2 leaves on the CLK track one Metal2 space beyond the CLK via of TG2
    beside_clock = snap(metal2_end + metal2_space + metal2_half - node_to_gate)

    # Metal2 tracks across the cell, from the NMOS row up
    d2_track = snap(N_BOTTOM + SMALL / 2)
    b_track = snap(N_BOTTOM + FORWARD_N / 2 + pad_half + metal_space + via_side)
    clk_track = snap(b_track + metal2_half + metal2_space + metal2_end)
    c2_track = snap(P_TOP - ELEMENT_P - contact_to_activ)
    mb_track = snap(c2_track + metal2_pitch)
    # CLKB runs as high as its vias allow under the VDD rail, away from mb, which swings just after the pulse
    # closes and would otherwise pull the closing edge of CLKB one way or the other with the written value
    clkb_track = snap(HEIGHT - RAIL_HALF_WIDTH - metal_space - via_end)
    if clk_track + metal2_pitch > c2_track:
        raise LayoutError("c2 has no Metal2 track above CLK")

    # The three input bars are stacked over both input inverters, so each holds two Metal2 pitches of track
    # positions ahead of the Metal2 space to the cell's own via at its end, and each pin can take its own
    # track at every offset.
    bar_span = snap(max(pin, 2 * METAL2_PITCH + 2 * metal2_end + metal2_space + via_end))
    d_level = snap(N_BOTTOM + PASS_N + contact_to_activ)
    clk_level = clk_track
    clkb_level = snap(P_TOP - PASS_P - contact_to_activ)
    # the gate contacts of X1 and X4 beside a supply contact of the wider NMOS
    guard_level = snap(N_BOTTOM + FORWARD_N / 2 + pad_half + metal_space + pad_half)

    def left_nodes(d1_left):
        return [
            ("d2", "d2", 0, 0, 0),
            ("VSS", "VDD", 0, 0, 1),
            ("d1", "d1", d1_left, beside_via, 0),
            ("b1", "b1", beside_via, beside_via, 1),
            ("f1", "f1", beside_via, 0, 0),
            ("x3n", "x3p", 0, 0, 1),
            ("VSS", "VDD", step, 0, 1),
            ("c1", "c1", 0, 0, 0),
        ]

    left_gates = [
        ("D", "D", INPUT_N, INPUT_P, 0),
        ("D", "D", INPUT_N, INPUT_P, 0),
        ("CLK", "CLKB", PASS_N, PASS_P, 0),
        ("CLKB", "CLK", SMALL, SMALL, 0),
        ("mb", "mb", SMALL, SMALL, 0),
        ("c2", "c2", SMALL, SMALL, 0),
        ("b1", "b1", FORWARD_N, FORWARD_P, 0),
    ]
    middle_nodes = [
        ("VSS", "VDD", 0, 0, 1),
        ("nm", "pm", 0, 0, 2),
        ("m", "m", 0, step, 0),
        ("VSS", "VDD", step, 0, 1),
        ("mb", "mb", 0, 0, 0),
    ]
    middle_gates = [
        ("c1", "c1", ELEMENT_N, ELEMENT_P, 0),
        ("c2", "c2", ELEMENT_N, ELEMENT_P, 0),
        ("mb", "mb", WEAK_WIDTH, WEAK_WIDTH, WEAK_LENGTH),
        ("m", "m", KEEPER_N, KEEPER_P, 0),
    ]
    right_nodes = [
        ("d2", "d2", 0, beside_via, 0),
        ("b2", "b2", beside_clock, beside_via, 0),
        ("f2", "f2", beside_via, 0, 0),
        ("x4n", "x4p", 0, 0, 1),
        ("VSS", "VDD", step, 0, 1),
        ("sn", "sp", 0, 0, 0),
        ("c2", "c2", 0, 0, 0),
    ]
    right_gates = [
        ("CLK", "CLKB", SMALL, SMALL, 0),
        ("CLKB", "CLK", SMALL, SMALL, 0),
        ("mb", "mb", SMALL, SMALL, 0),
        ("c1", "c1", SMALL, SMALL, 0),
        ("b2", "b2", SCHMITT_N, SCHMITT_P, 0),
        ("b2", "b2", SCHMITT_N, SCHMITT_P, 0),
    ]
    out_n, out_p = snap(OUT_N / OUT_FINGERS), snap(OUT_P / OUT_FINGERS)
    output_nodes = [
        ("VSS", "VDD", 0, 0, 0),
        ("Q_N", "Q_N", 0, 0, 0),
        ("VSS", "VDD", 0, 0, 0),
    ]
    output_gates = [
        ("mb", "mb", out_n, out_p, 0),
        ("mb", "mb", out_n, out_p, 0),
    ]

    def place(left):
        # the d1 strap clears the right end of the input bars, which start clear of the d2 strap
        first = drawing.pair(left, left_nodes(0), left_gates)[0].x[0]
        bar_right = snap(first + half_metal + metal_space + bar_span)
        d1_left = snap(max(0, bar_right + metal_space + half_metal - first - 4 * node_to_gate))
        left_pair = drawing.pair(left, left_nodes(d1_left), left_gates)
        middle_pair = drawing.pair(snap(left_pair[0].right + rules["Act_b"]), middle_nodes, middle_gates)
        right_pair = drawing.pair(snap(middle_pair[0].right + rules["Act_b"]), right_nodes, right_gates)
        # MN3 and MP3 end on opposite supplies, so the NMOS reaches VDD one strap beyond the PMOS's VSS
        start = snap(right_pair[0].right + rules["Act_b"])
        strap_to_strap = snap(2 * half_metal + metal_space)
        hysteresis_pair = (
            Strip(cell, "n", start, N_BOTTOM, [Node("sn"), Gate("c2", SMALL), Node("VDD", left=strap_to_strap)]),
            Strip(cell, "p", start, P_TOP, [Node("sp"), Gate("c2", SMALL), Node("VSS")]),
        )
        # the output inverter at the right end, where no Metal2 of the cell crosses Q_N
        output_pair = drawing.pair(snap(hysteresis_pair[0].right + rules["Act_b"]), output_nodes, output_gates)
        return left_pair, middle_pair, right_pair, hysteresis_pair, output_pair, bar_right

    spare = snap(WIDTH - EDGE_CLEARANCE - place(EDGE_CLEARANCE)[4][0].right)
    if spare < 0:
        raise LayoutError(f"ve_sehpl_x1 needs {snap(WIDTH - spare)} um")
    *strips, bar_right = place(snap(EDGE_CLEARANCE + math.floor(spare / 2 / GRID) * GRID))
    for pair in strips:
        for strip in pair:
            strip.draw()
    (left_n, left_p), (middle_n, middle_p), (right_n, right_p), (hysteresis_n, hysteresis_p), (output_n, output_p) = strips
    left, middle, right, hysteresis, output = left_n.x, middle_n.x, right_n.x, hysteresis_n.x, output_n.x

    def columns(lower, upper, indices):
        for index in indices:
            drawing.poly(lower.x[index], drawing.n_top(lower, index), lower.x[index], drawing.p_bottom(upper, index))

    def gate_contact(x, level):
        """A poly contact on the gate at x with its pad to the right, and a via onto the Metal2 track at level."""
        drawing.contact(x, level, pad_x=x + pad_offset)
        drawing.via(snap(x + via_shift), level, metal2="x", lone=True)

    def inner(lower, upper, index):
        """Metal1 of the least area on the lone contacts of a stack's inner node."""
        for strip in (lower, upper):
            box = strip.contacts[index]
            middle = (box[1] + box[3]) / 2
            half = snap(rules["M1_d"] / (2 * 2 * half_metal) / 2 + GRID)
            cell.rect("Metal1", strip.x[index] - 2 * half_metal, middle - half, strip.x[index] + 2 * half_metal, middle + half)

    # pins at the left end, clear of the d2 strap
    bar_left = snap(bar_right - bar_span)
    bar_via = snap(bar_right - via_end)
    for net, level in (("D", d_level), ("CLK", clk_level), ("CLKB", clkb_level)):
        cell.pin(net, bar_left, level - bar_half, bar_right, level + bar_half)
    drawing.via(bar_via, clk_level, metal1="x")
    drawing.via(bar_via, clkb_level, metal1="x", metal2="y")
    drawing.metal2((bar_via, clkb_level), (bar_via, clkb_track))

    # both input inverters under the bars, d2 leaving on the lowest track
    drawing.strap(left_n, left_p, 0)
    drawing.via(left[0], d2_track, metal2="x")
    drawing.supply(left_n, left_p, 2)
    columns(left_n, left_p, [1, 3])
    drawing.contact(left[1], d_level, pad_x=left[1] + pad_offset)
    drawing.contact(left[3], d_level, pad_x=left[3] + pad_offset)
    drawing.strap(left_n, left_p, 4)

    # TG1 and TG3: CLKB on a poly step, CLK from its track to each gate. The filtered path's pair is the mirror
    # of this one, so that CLK and CLKB carry about the same wire and the generator sees a balanced load.
    # TG3's CLK contact clears the wide diffusion of b1 as TG1's would, and the CLKB step passes below it
    tg3_clk = clkb_level
    clkb_step = snap(tg3_clk - rules["Cnt_a"] / 2 - rules["Cnt_d"] - rules["Gat_b"] - gate_half)
    drawing.poly(left[5], drawing.p_bottom(left_p, 5), left[5], clkb_step)
    drawing.poly(left[5], clkb_step, left[7], clkb_step)
    drawing.poly(left[7], clkb_step, left[7], drawing.n_top(left_n, 7))
    drawing.contact(left[5], clkb_step)
    drawing.wire(left[5], clkb_step, left[5], clkb_track)
    drawing.via(left[5], clkb_track, metal2="x")
    drawing.poly(left[5], drawing.n_top(left_n, 5), left[5], d_level)
    drawing.contact(left[5], d_level)
    drawing.wire(left[5], d_level, left[5], clk_level)
    drawing.via(left[5], clk_level, metal2="x")
    drawing.poly(left[7], tg3_clk, left[7], drawing.p_bottom(left_p, 7))
    drawing.contact(left[7], tg3_clk)
    drawing.wire(left[7], clk_level, left[7], tg3_clk)
    drawing.via(left[7], clk_level, metal2="x")

    # b1 on one strap, over the B track to the gate of X1
    drawing.strap(left_n, left_p, 6)
    drawing.via(left[6], b_track, metal2="x")
    b1_via = snap(left[11] + via_shift)
    drawing.via(b1_via, b_track, metal1="x", metal2="x")
    columns(left_n, left_p, [13])
    x1_pad = snap(left[13] - via_shift)
    drawing.contact(left[13], guard_level, pad_x=x1_pad)
    cell.rect("Metal1", b1_via - via_end, guard_level - pad_half, x1_pad + half_metal, guard_level + pad_half)
    drawing.metal2((left[6], b_track), (b1_via, b_track))

    # f1 and the guard gate X3, mb and c2 on their tracks
    drawing.strap(left_n, left_p, 8)
    columns(left_n, left_p, [9, 11])
    gate_contact(left[9], mb_track)
    gate_contact(left[11], c2_track)
    inner(left_n, left_p, 10)
    drawing.supply(left_n, left_p, 12)

    # c1 leaves on the B track to X4 and on Metal1 to the C-element
    drawing.strap(left_n, left_p, 14)
    drawing.via(left[14], b_track, metal2="x")
    c1_middle = snap(
        max(drawing.n_top(middle_n, 1) + contact_to_activ, middle_n.contacts[2][3] + metal_space + pad_half)
    )
    cell.rect("Metal1", left[14] - via_side, b_track, left[14] + via_side, c1_middle)

    # C-element, c1 on Metal1 and c2 from its track
    drawing.supply(middle_n, middle_p, 0)
    columns(middle_n, middle_p, [1, 3, 5, 7])
    drawing.contact(middle[1], c1_middle)
    drawing.wire(left[14], c1_middle, middle[1], c1_middle)
    c2_pad = snap(middle[4] - via_to_strap)
    drawing.contact(middle[3], c2_track, pad_x=c2_pad)
    drawing.via(c2_pad, c2_track, lone=True, toward=-1)

    # keeper and weak feedback on m and mb
    drawing.strap(middle_n, middle_p, 4)
    drawing.supply(middle_n, middle_p, 6)
    drawing.strap(middle_n, middle_p, 8)
    m_level = snap(max(drawing.n_top(middle_n, 7) + contact_to_activ, middle_n.contacts[6][3] + metal_space + pad_half))
    drawing.contact(middle[7], m_level, pad_x=middle[7] - pad_offset)
    drawing.wire(middle[4], m_level, middle[7] - pad_offset, m_level)
    mb_level = snap(drawing.p_bottom(middle_p, 7) - contact_to_activ)
    drawing.contact(middle[5], mb_level)
    drawing.wire(middle[5], mb_level, middle[8], mb_level)
    drawing.via(middle[8], mb_track)

    # TG2 and TG4: CLK on a poly step, CLKB from the top track down to each gate
    drawing.strap(right_n, right_p, 0)
    drawing.via(right[0], d2_track, metal2="x")
    drawing.poly(right[1], drawing.n_top(right_n, 1), right[1], clk_level)
    drawing.poly(right[1], clk_level, right[3], clk_level)
    drawing.poly(right[3], clk_level, right[3], drawing.p_bottom(right_p, 3))
    drawing.contact(right[1], clk_level)
    drawing.via(right[1], clk_level, metal1="y", metal2="x", lone=True)
    tg2_clkb = snap(drawing.p_bottom(right_p, 1) - contact_to_activ)
    drawing.poly(right[1], tg2_clkb, right[1], drawing.p_bottom(right_p, 1))
    drawing.contact(right[1], tg2_clkb)
    drawing.wire(right[1], tg2_clkb, right[1], clkb_track)
    drawing.via(right[1], clkb_track, metal2="x")
    tg4_clkb = snap(max(drawing.n_top(right_n, 3) + contact_to_activ, d_level))
    drawing.poly(right[3], drawing.n_top(right_n, 3), right[3], tg4_clkb)
    drawing.contact(right[3], tg4_clkb)
    drawing.wire(right[3], tg4_clkb, right[3], clkb_track)
    drawing.via(right[3], clkb_track, metal2="x")

    # b2 on one strap, over the CLK track to the Schmitt trigger
    drawing.strap(right_n, right_p, 2)
    drawing.via(right[2], clk_level, metal2="y")
    columns(right_n, right_p, [9, 11])
    drawing.poly(right[9], clk_level, right[11], clk_level)
    b2_pad = snap(right[11] - pad_offset)
    drawing.contact(right[11], clk_level, pad_x=b2_pad)
    b2_via = snap(right[11] - via_shift)
    drawing.via(b2_via, clk_level, metal2="y", lone=True)
    drawing.metal2((right[2], clk_level), (b2_via, clk_level))

    # f2 and the guard gate X4, mb and c1 on their tracks
    drawing.strap(right_n, right_p, 4)
    columns(right_n, right_p, [5, 7])
    gate_contact(right[5], mb_track)
    inner(right_n, right_p, 6)
    x4_pad = snap(right[7] + pad_offset)
    drawing.contact(right[7], guard_level, pad_x=x4_pad)
    x4_via = snap(right[7] + via_shift)
    drawing.via(x4_via, b_track, metal1="x", metal2="x", lone=True)
    drawing.supply(right_n, right_p, 8)

    # c2 and the hysteresis devices, sp and sn joined to the Schmitt stack on Metal2
    drawing.strap(right_n, right_p, 12)
    drawing.via(right[12], c2_track, metal2="x")
    columns(hysteresis_n, hysteresis_p, [1])
    hysteresis_pad = snap(hysteresis[1] - pad_offset)
    drawing.contact(hysteresis[1], c2_track, pad_x=hysteresis_pad)
    drawing.wire(right[12], c2_track, hysteresis_pad, c2_track)
    box = hysteresis_p.contacts[2]
    cell.rect("Metal1", box[0], 0, box[2], box[3])
    box = hysteresis_n.contacts[2]
    cell.rect("Metal1", box[0], box[1], box[2], HEIGHT)
    sp_track = hysteresis_p.contact_rows(0)[0]
    sn_track = hysteresis_n.contact_rows(0)[0]
    for column in (right[10], hysteresis[0]):
        drawing.via(column, sp_track, metal2="y", lone=True)
        drawing.via(column, sn_track, metal2="y", lone=True)
    drawing.metal2((right[10], sp_track), (hysteresis[0], sp_track))
    drawing.metal2((right[10], sn_track), (hysteresis[0], sn_track))

    # output inverter in two fingers, gates joined under the Q_N strap
    if mb_track > drawing.p_bottom(output_p, 1) - contact_to_activ:
        raise LayoutError("the output inverter has no room for mb on its track")
    drawing.supply(output_n, output_p, 0)
    drawing.supply(output_n, output_p, 4)
    columns(output_n, output_p, [1, 3])
    mb_pad = snap(output[2] - via_to_strap)
    drawing.poly(output[1], mb_track, output[3], mb_track)
    drawing.contact(output[1], mb_track, pad_x=mb_pad)
    drawing.via(mb_pad, mb_track, metal2="y", lone=True, toward=-1)
    drawing.strap(output_n, output_p, 2)
    q_level = snap(clk_level - metal2_pitch)
    q_right = snap(output[4] + rules["Cnt_a"] / 2)
    cell.pin("Q_N", q_right - pin, q_level - bar_half, q_right, q_level + bar_half)

    # tracks across the cell
    drawing.metal2((left[0], d2_track), (right[0], d2_track))
    drawing.metal2((bar_via, clk_level), (right[1], clk_level))
    drawing.metal2((bar_via, clkb_track), (right[3], clkb_track))
    drawing.metal2((left[14], b_track), (x4_via, b_track))
    drawing.metal2((snap(left[11] + via_shift), c2_track), (right[12], c2_track))
    drawing.metal2((snap(left[9] + via_shift), mb_track), (mb_pad, mb_track))
    return cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ve_sehpl_x1.gds")
