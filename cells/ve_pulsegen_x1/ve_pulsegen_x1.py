import math
import sys

from vettedlatch.layout import Gate, LayoutError, Node, RowCell, Strip, pin_height, pin_length, poly_contact, snap
from vettedlatch.layout.rules import GRID
from vettedlatch.layout.template import HEIGHT

WIDTH = 21.12
EDGE_CLEARANCE = 0.12
N_BOTTOM = 0.48
P_TOP = 3.30
DELAY_LENGTH = 0.55
CLOCK_N, CLOCK_P = 0.30, 0.45
DELAY_N, DELAY_P = 0.30, 0.60
XNOR_N, XNOR_P = 0.60, 1.00
PREDRIVER_N, PREDRIVER_P = 1.20, 2.00
SPLIT_N, SPLIT_P = 1.30, 2.08
PASS_N, PASS_P = 1.04, 2.34
OUT_N, OUT_P = 5.44, 9.60
STAGE_FINGERS = 2
OUT_FINGERS = 8


def finger(total, count):
    return snap(total / count)


def stage(output):
    """Nodes of an output stage from the middle of the cell outward, starting on a supply node."""
    return [output if index % 2 else "supply" for index in range(OUT_FINGERS + 1)]


def place(cell, left):
    rules = cell.rules
    step = snap(rules["Gat_d"] - rules["Cnt_f"] + rules["Cnt_c"])
    out_n, out_p = finger(OUT_N, OUT_FINGERS), finger(OUT_P, OUT_FINGERS)
    split_n, split_p = finger(SPLIT_N, STAGE_FINGERS), finger(SPLIT_P, STAGE_FINGERS)
    predriver_n, predriver_p = finger(PREDRIVER_N, STAGE_FINGERS), finger(PREDRIVER_P, STAGE_FINGERS)
    pass_n, pass_p = finger(PASS_N, STAGE_FINGERS), finger(PASS_P, STAGE_FINGERS)

    def pair(x0, nodes, gates):
        strips = []
        for kind, supply in (("n", "VSS"), ("p", "VDD")):
            items = []
            for index, node in enumerate(nodes):
                if index:
                    net, width_n, width_p, length = gates[index - 1]
                    if isinstance(net, tuple):
                        net = net[0] if kind == "n" else net[1]
                    items.append(Gate(net, width_n if kind == "n" else width_p, length))
                if isinstance(node, tuple):
                    node = node[0] if kind == "n" else node[1]
                if isinstance(node, str):
                    node = Node(node)
                if node.net == "supply":
                    node = Node(supply, node.left, node.right, node.contacts)
                items.append(node)
            strips.append(Strip(cell, kind, x0, N_BOTTOM if kind == "n" else P_TOP, items))
        return strips

    def after(strips):
        return snap(strips[0].right + rules["Act_b"])

    def between(net, left, right):
        # a narrow gate beside a node shared with a wider one keeps its poly clear of the wider diffusion
        return Node(
            net,
            left=step if any(a < b for a, b in zip(left, right)) else 0.0,
            right=step if any(b < a for a, b in zip(left, right)) else 0.0,
        )

    strips = {}
    delay = (DELAY_N, DELAY_P, DELAY_LENGTH)
    strips["first"] = pair(left, ["n1", "supply", "n2"], [("CK", *delay), ("n1", *delay)])
    strips["second"] = pair(
        after(strips["first"]),
        ["ckdb", between("supply", (DELAY_N, DELAY_P), (CLOCK_N, CLOCK_P)), "ckd"],
        [("n2", *delay), ("ckdb", CLOCK_N, CLOCK_P, 0.0)],
    )
    strips["xnor"] = pair(
        after(strips["second"]),
        [("VSS", "px"), ("sx1", Node("VDD", contacts=2)), ("xn", "px"), ("sx2", Node("xn", contacts=2)), ("VSS", "px")],
        [(net, XNOR_N, XNOR_P, 0.0) for net in ("ckdb", "CK", "ckb", "ckd")],
    )
    strips["clock"] = pair(after(strips["xnor"]), ["ckb", "supply"], [("CK", CLOCK_N, CLOCK_P, 0.0)])
    strips["driver"] = pair(
        after(strips["clock"]),
        stage("CLK")[::-1][:-1]
        + [between("supply", (out_n, out_p), (split_n, split_p)), "xb"]
        + [between("supply", (split_n, split_p), (predriver_n, predriver_p)), "x", "supply"],
        [("xb", out_n, out_p, 0.0)] * OUT_FINGERS
        + [("x", split_n, split_p, 0.0)] * STAGE_FINGERS
        + [("xn", predriver_n, predriver_p, 0.0)] * STAGE_FINGERS,
    )
    strips["pass"] = pair(
        after(strips["driver"]),
        ["x", "xt", "x"],
        [(("VDD", "VSS"), pass_n, pass_p, 0.0)] * STAGE_FINGERS,
    )
    strips["out"] = pair(
        after(strips["pass"]),
        stage("CLKB"),
        [("xt", out_n, out_p, 0.0)] * OUT_FINGERS,
    )
    return strips


def draw(path):
    cell = RowCell("ve_pulsegen_x1", WIDTH)
    rules = cell.rules
    metal_space = rules["M1_b"]
    half_metal = rules["Cnt_a"] / 2
    pad_half = rules["Cnt_a"] / 2 + rules["M1_c1"]
    poly_pad_half = rules["Cnt_a"] / 2 + rules["Cnt_d"]
    gate_half = rules["Gat_a1"] / 2
    contact_to_activ = rules["Cnt_e"] + rules["Cnt_a"] / 2
    via_side = rules["V1_a"] / 2 + rules["V1_c"]
    via_end = rules["V1_a"] / 2 + rules["V1_c1"]
    metal2_half = rules["Mn_a"] / 2
    metal2_pitch = rules["Mn_a"] + rules["Mn_b"]
    least_metal1 = snap(math.ceil(rules["M1_d"] / (2 * via_side) / GRID - 1e-6) * GRID)
    pin = pin_length(rules)
    bar_half = pin_height(rules) / 2
    # a contact pad beside a node, clear of the gate on the node's other side
    beside = snap(rules["Gat_b"] + poly_pad_half - rules["Cnt_a"] / 2 - rules["Cnt_f"])
    # a contact pad, or a via pad, clear of a strap that crosses the channel
    clear = snap(2 * half_metal + metal_space)
    clear_via = snap(half_metal + metal_space + via_side)

    # placement, centred in the sites
    strips = place(cell, EDGE_CLEARANCE)
    spare = snap(WIDTH - EDGE_CLEARANCE - strips["out"][0].right)
    if spare < 0:
        raise LayoutError(f"ve_pulsegen_x1 needs {WIDTH - spare} um")
    strips = place(cell, snap(EDGE_CLEARANCE + spare / 2))
    for pair in strips.values():
        for strip in pair:
            strip.draw()
    n_first, p_first = strips["first"]
    n_second, p_second = strips["second"]
    n_xnor, p_xnor = strips["xnor"]
    n_clock, p_clock = strips["clock"]
    n_driver, p_driver = strips["driver"]
    n_pass, p_pass = strips["pass"]
    n_out, p_out = strips["out"]

    # output stage nodes, counted from the middle of the cell outward as in stage()
    middle = 2 * OUT_FINGERS
    outputs = list(range(2, middle + 1, 4))
    supplies = list(range(0, middle + 1, 4))
    feed = supplies[1]
    xb, predriver, x, tie = (middle + offset for offset in (2, 4, 6, 8))

    def n_top(strip, index):
        return snap(N_BOTTOM + strip.items[index].width)

    def p_bottom(strip, index):
        return snap(P_TOP - strip.items[index].width)

    def columns(lower, upper):
        for index in range(1, len(lower.items), 2):
            half = lower.items[index].length / 2
            x = lower.x[index]
            cell.rect("GatPoly", x - half, n_top(lower, index), x + half, p_bottom(upper, index))

    def poly_bar(x0, x1, y, half=gate_half):
        cell.rect("GatPoly", x0, y - half, x1, y + half)

    def strap(lower, upper, index):
        x = lower.x[index]
        cell.rect("Metal1", x - half_metal, lower.contacts[index][1], x + half_metal, upper.contacts[index][3])

    def supply(lower, upper, index, n_reach=None, p_reach=None):
        box = lower.contacts[index]
        cell.rect("Metal1", box[0], 0, box[2], box[3] if n_reach is None else n_reach)
        box = upper.contacts[index]
        cell.rect("Metal1", box[0], box[1] if p_reach is None else p_reach, box[2], HEIGHT)

    def wire(x0, x1, y):
        cell.rect("Metal1", min(x0, x1) - half_metal, y - half_metal, max(x0, x1) + half_metal, y + half_metal)

    def metal2(*points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            cell.rect(
                "Metal2",
                min(x0, x1) - metal2_half,
                min(y0, y1) - metal2_half,
                max(x0, x1) + metal2_half,
                max(y0, y1) + metal2_half,
            )

    def via(x, y, metal2_along="x", metal1_along="y", metal1_length=0.0):
        half = rules["V1_a"] / 2
        cell.rect("Via1", x - half, y - half, x + half, y + half)
        along = max(via_end, metal1_length / 2)
        if metal1_along == "y":
            cell.rect("Metal1", x - via_side, y - along, x + via_side, y + along)
        else:
            cell.rect("Metal1", x - along, y - via_side, x + along, y + via_side)
        across = max(half + rules["Mn_c"], metal2_half)
        along = half + rules["Vn_c1"]
        if metal2_along == "x":
            cell.rect("Metal2", x - along, y - across, x + along, y + across)
        else:
            cell.rect("Metal2", x - across, y - along, x + across, y + along)

    def landing(x, y, toward, metal2_along="y"):
        # a via on a lone poly contact, its Metal1 lengthened to one side for the least area
        via(x, y, metal2_along)
        if toward < 0:
            cell.rect("Metal1", x + via_side - least_metal1, y - via_side, x + via_side, y + via_side)
        else:
            cell.rect("Metal1", x - via_side, y - via_side, x - via_side + least_metal1, y + via_side)

    def pin_bar(net, x0, x1, bottom):
        if x1 - x0 < pin - 1e-9:
            raise LayoutError(f"pin bar {net} is {x1 - x0:.3f} um long, under {pin} um")
        cell.pin(net, x0, bottom, x1, bottom + 2 * bar_half)

    # channel levels
    xnor_low = snap(N_BOTTOM + XNOR_N + contact_to_activ)
    xnor_high = snap(xnor_low + 2 * pad_half + metal_space)
    ck_level = snap(max(N_BOTTOM + DELAY_N + contact_to_activ, n_first.contacts[2][3] + metal_space + pad_half))
    ck_via = snap(xnor_high + pad_half + metal_space + via_end)
    xn_low = n_xnor.contact_rows(4)[0]
    xn_rows = p_xnor.contact_rows(6)
    xn_high = snap((xn_rows[0] + xn_rows[-1]) / 2)
    ck_top = snap(xn_high + metal2_pitch)
    gate_level = snap(
        max(N_BOTTOM + n_driver.items[1].width + contact_to_activ, n_driver.contacts[2][3] + metal_space + pad_half)
    )
    bar_bottom = snap(gate_level + pad_half + metal_space)
    bus_level = snap(gate_level + metal2_pitch)
    xn_level = snap(
        max(
            N_BOTTOM + n_driver.node_width(predriver) + contact_to_activ,
            n_driver.contacts[predriver][3] + metal_space + via_end,
        )
    )
    if bar_bottom + 2 * bar_half > p_driver.contacts[2][1] - metal_space:
        raise LayoutError("the output pin bars do not fit between the gate contacts and the supply straps")

    # first delay pair, CK pin
    n1, d1, d2, n2 = (n_first.x[i] for i in (0, 1, 3, 4))
    columns(n_first, p_first)
    strap(n_first, p_first, 0)
    strap(n_first, p_first, 4)
    supply(n_first, p_first, 2)
    poly_contact(cell, d1, ck_level)
    pin_bar("CK", n1 + clear - half_metal, n2 - clear + half_metal, ck_level - bar_half)
    poly_contact(cell, d2, xnor_high)
    wire(n1, d2, xnor_high)
    poly_contact(cell, d1, ck_via)
    landing(d1, ck_via, 1)

    # second delay pair: n2 reaches D3 on poly under the ckdb strap, ckdb reaches D4 and the XNOR
    ckdb, d3, d4, ckd = (n_second.x[i] for i in (0, 1, 3, 4))
    columns(n_second, p_second)
    strap(n_second, p_second, 0)
    strap(n_second, p_second, 4)
    supply(n_second, p_second, 2)
    poly_bar(n2 + beside, d3, xnor_low)
    poly_contact(cell, n2 + beside, xnor_low)
    wire(n2, n2 + beside, xnor_low)
    poly_contact(cell, d4, xnor_high, pad_x=ckd - clear)
    wire(ckdb, ckd - clear, xnor_high)
    xnor = n_xnor.x
    poly_bar(d4, xnor[1], xnor_high)

    # XNOR: px on a bar under the PMOS, xn on Metal2, inputs on two levels
    columns(n_xnor, p_xnor)
    for index in (0, 8):
        box = n_xnor.contacts[index]
        cell.rect("Metal1", box[0], 0, box[2], box[3])
    box = p_xnor.contacts[2]
    cell.rect("Metal1", box[0], box[1], box[2], HEIGHT)
    px_top = snap(p_xnor.contacts[2][1] - metal_space)
    px_bottom = snap(px_top - rules["M1_a"])
    for index in (0, 4, 8):
        box = p_xnor.contacts[index]
        cell.rect("Metal1", box[0], px_bottom, box[2], box[3])
    cell.rect("Metal1", xnor[0] - half_metal, px_bottom, xnor[8] + half_metal, px_top)
    series_top = snap(xnor_low - pad_half - metal_space)
    series_length = snap(math.ceil(rules["M1_d"] / rules["M1_a"] / GRID - 1e-6) * GRID)
    for index in (2, 6):
        box = n_xnor.contacts[index]
        cell.rect("Metal1", box[0], series_top - series_length, box[2], series_top)
    poly_contact(cell, xnor[3], xnor_high)
    landing(xnor[3], xnor_high, -1)
    poly_contact(cell, xnor[5], xnor_high)
    poly_contact(cell, xnor[7], xnor_low)
    wire(ckd, xnor[7], xnor_low)
    via(xnor[4], xn_low, metal1_length=least_metal1)
    via(xnor[6], xn_high)
    metal2((xnor[4], xn_low), (xnor[5], xn_low), (xnor[5], xn_high), (xnor[6], xn_high))

    # clock inverter, CK on Metal2 above the XNOR
    ckb = n_clock.x[0]
    columns(n_clock, p_clock)
    strap(n_clock, p_clock, 0)
    supply(n_clock, p_clock, 2)
    poly_contact(cell, n_clock.x[1], xnor_high, pad_x=ckb + clear_via)
    landing(ckb + clear_via, xnor_high, 1)
    wire(xnor[5], ckb, xnor_high)
    metal2((d1, ck_via), (d1, ck_top), (ckb + clear_via, ck_top), (ckb + clear_via, xnor_high))
    metal2((xnor[3], ck_top), (xnor[3], xnor_high))

    # The CLK stage and the CLKB stage are mirror images, each with its gates on one poly bar
    # that takes xb or xt on Metal2 at its second supply node from the middle of the cell.
    node = n_driver.x
    columns(n_driver, p_driver)
    for index in outputs:
        strap(n_driver, p_driver, middle - index)
    for index in supplies:
        supply(n_driver, p_driver, middle - index)
    poly_bar(node[1] - gate_half, node[middle - 1] + gate_half, gate_level, poly_pad_half)
    poly_contact(cell, node[middle - feed], gate_level)
    via(node[middle - feed], gate_level, "x", "x", least_metal1)
    pin_bar("CLK", node[middle - outputs[-1]] - half_metal, node[middle - outputs[0]] + half_metal, bar_bottom)

    # CLK split
    strap(n_driver, p_driver, xb)
    via(node[xb], gate_level)
    metal2((node[middle - feed], gate_level), (node[xb], gate_level))
    poly_bar(node[xb - 1], node[xb + 1], bus_level)
    poly_contact(cell, node[middle] + beside, bus_level)
    landing(node[middle] + beside, bus_level, -1, "x")

    # predriver, xn from the XNOR on Metal2 under the CLK stage
    supply(n_driver, p_driver, predriver)
    strap(n_driver, p_driver, x)
    via(node[x], bus_level)
    poly_bar(node[x - 1], node[x + 1], xn_level)
    poly_contact(cell, node[predriver] + beside, xn_level)
    landing(node[predriver] + beside, xn_level, -1, "x")
    metal2((xnor[4], xn_low), (node[predriver] + beside, xn_low), (node[predriver] + beside, xn_level))

    # The transmission gate is always on. Its PMOS gates reach VSS on a poly bar to the predriver's
    # last NMOS supply strap, and its NMOS gates reach VDD on a lower bar to the CLKB stage's first PMOS one.
    tied = node[tie]
    supply(n_driver, p_driver, tie, n_reach=snap(bus_level + pad_half))
    poly_contact(cell, tied + beside, bus_level)
    wire(tied, tied + beside, bus_level)
    passing = n_pass.x
    for index in (0, 2, 4):
        strap(n_pass, p_pass, index)
    for index in (1, 3):
        half = n_pass.items[index].length / 2
        cell.rect("GatPoly", passing[index] - half, bus_level, passing[index] + half, p_bottom(p_pass, index))
        cell.rect("GatPoly", passing[index] - half, n_top(n_pass, index), passing[index] + half, gate_level)
    poly_bar(tied + beside, passing[3] + gate_half, bus_level)
    via(passing[0], bus_level)
    via(passing[4], bus_level)
    via(passing[2], gate_level)
    metal2((node[middle] + beside, bus_level), (passing[4], bus_level))

    # CLKB stage
    out = n_out.x
    columns(n_out, p_out)
    for index in outputs:
        strap(n_out, p_out, index)
    supply(n_out, p_out, 0, p_reach=snap(gate_level - pad_half))
    for index in supplies[1:]:
        supply(n_out, p_out, index)
    poly_contact(cell, out[0] - beside, gate_level)
    wire(out[0] - beside, out[0], gate_level)
    poly_bar(passing[1] - gate_half, out[0] - beside, gate_level)
    poly_bar(out[1] - gate_half, out[middle - 1] + gate_half, gate_level, poly_pad_half)
    poly_contact(cell, out[feed], gate_level)
    via(out[feed], gate_level, "x", "x", least_metal1)
    metal2((passing[2], gate_level), (out[feed], gate_level))
    pin_bar("CLKB", out[outputs[0]] - half_metal, out[outputs[-1]] + half_metal, bar_bottom)
    return cell.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ve_pulsegen_x1.gds")
