import math
import sys

from vettedlatch.layout import Gate, LayoutError, Node, RowCell, Strip, pin_height, pin_length, poly_contact, snap
from vettedlatch.layout.rules import GRID
from vettedlatch.layout.template import HEIGHT, METAL2_PITCH

WIDTH = 15.36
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
WEAK_LENGTH = 1.00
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
    via_end = drawing.via_end
    metal2_half, metal2_space, metal2_end = drawing.metal2_half, drawing.metal2_space, drawing.metal2_end
    contact_to_activ = drawing.contact_to_activ
    step = drawing.step
    pad_half = snap(rules["Cnt_a"] / 2 + rules["M1_c1"])
    pad_offset = snap(rules["Cnt_a"] / 2 + rules["Cnt_d"] - gate_half)
    pin = pin_length(rules)
    bar_half = pin_height(rules) / 2
    metal2_pitch = snap(2 * metal2_half + metal2_space)

    # clearances between a via, a contact pad or a strap and its neighbours
    via_to_strap = snap(drawing.via_side + metal_space + half_metal)
    strap_to_strap = snap(2 * half_metal + metal_space)
    node_to_gate = snap(rules["Cnt_a"] / 2 + rules["Cnt_f"] + gate_half)
    beside_via = snap(via_to_strap - node_to_gate)
    beside_strap = snap(strap_to_strap - node_to_gate)
    # Magic reads via cuts at the least spacing as one array, so cuts of different nets keep one grid step more
    via_pitch = snap(rules["V1_a"] + rules["V1_b"] + GRID)
    beside_line = snap(max(metal2_pitch, via_pitch) - node_to_gate)

    # The three input bars are stacked, so each holds two Metal2 pitches of track positions ahead of the
    # Metal2 space to the cell's own via at its end, and each pin can take its own track at every offset.
    bar_span = snap(max(pin, 2 * METAL2_PITCH + 2 * metal2_end + metal2_space + via_end))
    d1_left = snap(bar_span + metal_space - 2 * node_to_gate)

    normal_nodes = [
        ("VSS", "VDD", 0, 0, 1),
        ("d1", "d1", d1_left, beside_via, 0),
        ("b1", "b1", beside_line, beside_line, 1),
        ("f1", "f1", beside_via, 0, 0),
        ("VSS", "VDD", step, 0, 1),
        ("c1", "c1", 0, 0, 0),
    ]
    normal_gates = [
        ("D", "D", INPUT_N, INPUT_P, 0),
        ("CLK", "CLKB", PASS_N, PASS_P, 0),
        ("CLKB", "CLK", SMALL, SMALL, 0),
        ("c1", "c1", SMALL, SMALL, 0),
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
        ("mb", "mb", SMALL, SMALL, WEAK_LENGTH),
        ("m", "m", KEEPER_N, KEEPER_P, 0),
    ]
    # the D contact of the filtered path sits left of its gate, clear of the d2 strap
    d_offset = snap(via_end + metal_space + half_metal - node_to_gate)
    filtered_nodes = [
        ("VSS", "VDD", 0, 0, 0),
        ("d2", "d2", 0, beside_via, 0),
        ("b2", "b2", beside_line, beside_via, 0),
        ("f2", "f2", beside_strap, 0, 0),
        ("VSS", "VDD", step, 0, 0),
        ("sn", "sp", 0, 0, 0),
        ("c2", "c2", 0, 0, 0),
    ]
    filtered_gates = [
        ("D", "D", INPUT_N, INPUT_P, 0),
        ("CLK", "CLKB", SMALL, SMALL, 0),
        ("CLKB", "CLK", SMALL, SMALL, 0),
        ("c2", "c2", SMALL, SMALL, 0),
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
        normal_pair = drawing.pair(left, normal_nodes, normal_gates)
        middle_pair = drawing.pair(snap(normal_pair[0].right + rules["Act_b"]), middle_nodes, middle_gates)
        filtered_pair = drawing.pair(snap(middle_pair[0].right + rules["Act_b"]), filtered_nodes, filtered_gates)
        # MN3 and MP3 end on opposite supplies, so the NMOS reaches VDD one strap beyond the PMOS's VSS
        start = snap(filtered_pair[0].right + rules["Act_b"])
        hysteresis_pair = (
            Strip(cell, "n", start, N_BOTTOM, [Node("sn"), Gate("c2", SMALL), Node("VDD", left=strap_to_strap)]),
            Strip(cell, "p", start, P_TOP, [Node("sp"), Gate("c2", SMALL), Node("VSS")]),
        )
        # the output inverter at the right end, where no Metal2 of the cell crosses Q_N
        output_pair = drawing.pair(snap(hysteresis_pair[0].right + rules["Act_b"]), output_nodes, output_gates)
        return normal_pair, middle_pair, filtered_pair, hysteresis_pair, output_pair

    spare = snap(WIDTH - EDGE_CLEARANCE - place(EDGE_CLEARANCE)[4][0].right)
    if spare < 0:
        raise LayoutError(f"ve_sehpl_x1 needs {snap(WIDTH - spare)} um")
    strips = place(snap(EDGE_CLEARANCE + math.floor(spare / 2 / GRID) * GRID))
    for pair in strips:
        for strip in pair:
            strip.draw()
    (normal_n, normal_p), (middle_n, middle_p), (filtered_n, filtered_p), (hysteresis_n, hysteresis_p), (output_n, output_p) = (
        strips
    )
    normal, middle, filtered, hysteresis, output = normal_n.x, middle_n.x, filtered_n.x, hysteresis_n.x, output_n.x

    def columns(lower, upper, indices):
        for index in indices:
            drawing.poly(lower.x[index], drawing.n_top(lower, index), lower.x[index], drawing.p_bottom(upper, index))

    # channel levels
    low = snap(drawing.n_top(normal_n, 3) + contact_to_activ)
    high = snap(drawing.p_bottom(normal_p, 3) - contact_to_activ)
    d_level, clkb_level = low, high
    clk_level = snap(max(d_level + metal2_pitch, d_level + pad_half + metal_space + bar_half))
    junction = snap(clk_level + metal2_half + metal2_space + metal2_end)
    clkb_track = junction
    b1_contact = snap(clkb_track + metal2_pitch)
    if junction + via_end + metal_space > clkb_level - half_metal or b1_contact > high:
        raise LayoutError("the normal path's channel is too low for its Metal2 tracks")
    d_track = snap(N_BOTTOM + SMALL / 2)
    top_track = snap(P_TOP - PASS_P / 2)
    c2_level = snap(drawing.p_bottom(middle_p, 3) - contact_to_activ)
    clkb_high = snap(c2_level + metal2_pitch)
    if c2_level - clk_level < metal2_pitch:
        raise LayoutError("c2 has no Metal2 track above CLK")

    # pins at the left end, each bar taking its net to Metal2 at its right end
    bar_left = snap(normal[0] - rules["Cnt_a"] / 2)
    bar_right = snap(bar_left + bar_span)
    bar_via = snap(bar_right - via_end)
    for net, level in (("D", d_level), ("CLK", clk_level), ("CLKB", clkb_level)):
        cell.pin(net, bar_left, level - bar_half, bar_right, level + bar_half)
        drawing.via(bar_via, level, metal1="x")

    # input inverter of the normal path
    drawing.supply(normal_n, normal_p, 0)
    columns(normal_n, normal_p, [1])
    drawing.contact(normal[1], d_level)
    drawing.strap(normal_n, normal_p, 2)

    # clock crossing: CLK on a poly step under the b1 strap, CLKB on Metal1 over its Metal2 half
    clk_x = snap((normal[2] + normal[4]) / 2)
    drawing.poly(normal[3], drawing.n_top(normal_n, 3), normal[3], clk_level)
    drawing.poly(normal[3], clk_level, normal[5], clk_level)
    drawing.poly(normal[5], clk_level, normal[5], drawing.p_bottom(normal_p, 5))
    drawing.contact(clk_x, clk_level)
    drawing.via(clk_x, clk_level, lone=True)
    drawing.poly(normal[3], clkb_level, normal[3], drawing.p_bottom(normal_p, 3))
    drawing.contact(normal[3], clkb_level)
    drawing.via(normal[3], clkb_level, metal2="y")
    drawing.metal2((bar_via, clkb_level), (normal[3], clkb_level))
    drawing.poly(normal[5], drawing.n_top(normal_n, 5), normal[5], low)
    drawing.contact(normal[5], low)
    drawing.wire(normal[3], clkb_level, normal[5], clkb_level)
    drawing.wire(normal[5], low, normal[5], clkb_level)
    drawing.via(normal[5], clkb_track, metal2="y")

    # b1: Metal1 up from the NMOS, Metal2 on to the PMOS and over to the forward inverter
    drawing.strap(normal_n, normal_p, 4, top=junction + via_end)
    drawing.via(normal[4], junction, metal2="y")
    drawing.via(normal[4], top_track, metal2="y", lone=True)
    b1_pad = snap(normal[10] - via_to_strap)
    drawing.metal2((normal[4], junction), (normal[4], top_track), (b1_pad, top_track), (b1_pad, b1_contact))
    columns(normal_n, normal_p, [9])
    drawing.contact(normal[9], b1_contact, pad_x=b1_pad)
    drawing.via(b1_pad, b1_contact, lone=True, toward=-1)

    # f1, the feedback inverter and c1
    drawing.strap(normal_n, normal_p, 6)
    columns(normal_n, normal_p, [7])
    c1_level = snap(max(low, normal_n.contacts[8][3] + metal_space + pad_half))
    drawing.contact(normal[7], c1_level, pad_x=normal[7] + pad_offset)
    drawing.supply(normal_n, normal_p, 8)
    drawing.strap(normal_n, normal_p, 10)
    drawing.wire(normal[7] + pad_offset, c1_level, normal[10], c1_level)

    # C-element, c1 from the normal path on Metal1 and c2 from the filtered path on Metal2
    drawing.supply(middle_n, middle_p, 0)
    columns(middle_n, middle_p, [1, 3, 5, 7])
    c1_middle = snap(
        max(drawing.n_top(middle_n, 1) + contact_to_activ, middle_n.contacts[2][3] + metal_space + pad_half)
    )
    drawing.contact(middle[1], c1_middle)
    drawing.wire(normal[10], c1_middle, middle[1], c1_middle)
    c2_pad = snap(middle[4] - via_to_strap)
    drawing.contact(middle[3], c2_level, pad_x=c2_pad)
    drawing.via(c2_pad, c2_level, lone=True, toward=-1)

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
    mb_high = snap(clkb_high + metal2_pitch)
    drawing.via(middle[8], mb_high)

    # input inverter of the filtered path
    drawing.supply(filtered_n, filtered_p, 0)
    columns(filtered_n, filtered_p, [1])
    d_pad = snap(filtered[1] - d_offset)
    d_filtered = snap(
        max(drawing.n_top(filtered_n, 1) + contact_to_activ, filtered_n.contacts[0][3] + metal_space + via_end)
    )
    drawing.contact(filtered[1], d_filtered, pad_x=d_pad)
    drawing.via(d_pad, d_filtered, metal1="x", lone=True, toward=-1)
    drawing.strap(filtered_n, filtered_p, 2)

    # clock crossing of the filtered path: CLKB on a poly step, CLK on Metal1 under the b2 junction
    low_filtered = snap(
        max(drawing.n_top(filtered_n, 3) + contact_to_activ, filtered_n.contacts[4][3] + metal_space + half_metal)
    )
    high_filtered = snap(drawing.p_bottom(filtered_p, 5) - contact_to_activ)
    step_level = snap((clk_level + c2_level) / 2)
    drawing.poly(filtered[3], drawing.n_top(filtered_n, 3), filtered[3], low_filtered)
    drawing.contact(filtered[3], low_filtered)
    drawing.wire(filtered[3], low_filtered, filtered[5], low_filtered)
    drawing.wire(filtered[3], low_filtered, filtered[3], clk_level)
    drawing.via(filtered[3], clk_level, metal2="y")
    drawing.wire(filtered[5], low_filtered, filtered[5], high_filtered)
    drawing.poly(filtered[5], high_filtered, filtered[5], drawing.p_bottom(filtered_p, 5))
    drawing.contact(filtered[5], high_filtered)
    drawing.poly(filtered[3], drawing.p_bottom(filtered_p, 3), filtered[3], step_level)
    drawing.poly(filtered[3], step_level, filtered[5], step_level)
    drawing.poly(filtered[5], step_level, filtered[5], drawing.n_top(filtered_n, 5))
    drawing.contact(filtered[3], clkb_high)
    drawing.via(filtered[3], clkb_high, lone=True, toward=1)

    # b2: Metal2 up from the NMOS, Metal1 on to the PMOS, Metal2 over to the Schmitt trigger
    b2_level = snap(c2_level - metal2_half - metal2_space - metal2_end)
    drawing.via(filtered[4], d_track, metal1="x", metal2="y", lone=True)
    drawing.via(filtered[4], b2_level, metal2="y")
    drawing.strap(filtered_n, filtered_p, 4, bottom=b2_level - via_end)
    columns(filtered_n, filtered_p, [9, 11])
    drawing.poly(filtered[9], b2_level, filtered[11], b2_level)
    drawing.contact(filtered[9], b2_level)
    drawing.via(filtered[9], b2_level, lone=True, toward=-1)
    drawing.metal2((filtered[4], d_track), (filtered[4], b2_level), (filtered[9], b2_level))

    # f2, X4 and c2
    drawing.strap(filtered_n, filtered_p, 6)
    columns(filtered_n, filtered_p, [7])
    x4_pad = snap(filtered[6] + via_to_strap)
    drawing.contact(filtered[7], c2_level, pad_x=x4_pad)
    drawing.via(x4_pad, c2_level)
    drawing.supply(filtered_n, filtered_p, 8)
    drawing.strap(filtered_n, filtered_p, 12)
    hysteresis_pad = snap(hysteresis[1] - pad_offset)
    drawing.wire(x4_pad, c2_level, hysteresis_pad, c2_level)

    # hysteresis devices, sp and sn joined over the c2 strap on Metal2
    columns(hysteresis_n, hysteresis_p, [1])
    drawing.contact(hysteresis[1], c2_level, pad_x=hysteresis_pad)
    box = hysteresis_p.contacts[2]
    cell.rect("Metal1", box[0], 0, box[2], box[3])
    box = hysteresis_n.contacts[2]
    cell.rect("Metal1", box[0], box[1], box[2], HEIGHT)
    sp_track = hysteresis_p.contact_rows(0)[0]
    sn_track = hysteresis_n.contact_rows(0)[0]
    for column in (filtered[10], hysteresis[0]):
        drawing.via(column, sp_track, metal2="y", lone=True)
        drawing.via(column, sn_track, metal2="y", lone=True)
    drawing.metal2((filtered[10], sp_track), (hysteresis[0], sp_track))
    drawing.metal2((filtered[10], sn_track), (hysteresis[0], sn_track))

    # output inverter in two fingers, gates joined under the Q_N strap
    if clkb_high > drawing.p_bottom(output_p, 1) - contact_to_activ:
        raise LayoutError("the output inverter has no room for mb on the CLKB track")
    drawing.supply(output_n, output_p, 0)
    drawing.supply(output_n, output_p, 4)
    columns(output_n, output_p, [1, 3])
    mb_pad = snap(output[2] - via_to_strap)
    drawing.poly(output[1], clkb_high, output[3], clkb_high)
    drawing.contact(output[1], clkb_high, pad_x=mb_pad)
    drawing.via(mb_pad, clkb_high, metal2="y", lone=True, toward=-1)
    drawing.strap(output_n, output_p, 2)
    q_level = snap(clk_level - metal2_pitch)
    q_right = snap(output[4] + rules["Cnt_a"] / 2)
    cell.pin("Q_N", q_right - pin, q_level - bar_half, q_right, q_level + bar_half)

    # global nets across the middle
    drawing.metal2((bar_via, d_level), (bar_via, d_track), (d_pad, d_track), (d_pad, d_filtered))
    drawing.metal2((bar_via, clk_level), (filtered[3], clk_level))
    drawing.metal2((normal[5], clkb_track), (middle[0], clkb_track), (middle[0], clkb_high), (filtered[3], clkb_high))
    drawing.metal2((c2_pad, c2_level), (x4_pad, c2_level))

    # mb above CLKB until CLKB ends, then on the CLKB track under sp to the output inverter
    mb_turn = snap(filtered[3] + metal2_end + metal2_space + metal2_half)
    drawing.metal2((middle[8], mb_high), (mb_turn, mb_high), (mb_turn, clkb_high), (mb_pad, clkb_high))
    return cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ve_sehpl_x1.gds")
