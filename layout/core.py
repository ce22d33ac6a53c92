"""Draws petfold_core from SKY130 layers: python3 layout/core.py [out.gds]"""

import math
import sys

import klayout.db as db

# device sizes, as in cells/petfold_gm.spice and cells/petfold_quad.spice
LENGTH = 0.15
NMOS_W, NMOS_NF = 48, 12
PMOS_W, PMOS_NF = 60, 12
SWITCH_W, SWITCH_NF = 48, 12
LOAD_W, LOAD_L = 2.85, 9.25
GATE_RES_W, GATE_RES_L = 0.69, 40
COUPLING_CAP = 22.4
SHUNT_CAP = 20

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"m1": "mcon", "m2": "via1", "m3": "via2", "m4": "via3"}
# cut size, cut space, enclosure by the metal below, enclosure by the metal above
CUT_RULES = {"mcon": (0.17, 0.19, 0.0, 0.06), "via1": (0.15, 0.17, 0.085, 0.085),
             "via2": (0.2, 0.2, 0.085, 0.065), "via3": (0.2, 0.2, 0.09, 0.065)}
PITCH = LENGTH + 0.33
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("petfold_core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(metal, name, x, y):
    top.shapes(layout.layer(*LABELS[metal])).insert(db.DText(name, snap(x), snap(y)))


def cut_array(layer, x1, y1, x2, y2, size, space):
    """Cuts of one size centred in a rectangle, as many as fit."""
    columns = max(1, math.floor((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, math.floor((y2 - y1 + space) / (size + space) + 1e-6))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
            box(layer, x, y, x + size, y + size)


def via_stack(lower, upper, x1, y1, x2, y2):
    """Cuts from one metal up to another over a rectangle that every metal between covers."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[1:]:
        cut = CUTS[metal]
        size, space, below, above = CUT_RULES[cut]
        margin = max(below, above)
        cut_array(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def tap_box(x1, y1, x2, y2, kind):
    """A tap contacted up to metal 1 over a rectangle at least 0.34 across."""
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cut_array("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    box("li", x1, y1, x2, y2)
    cut_array("mcon", x1 + 0.12, y1 + 0.1, x2 - 0.12, y2 - 0.1, 0.17, 0.19)
    box("m1", x1, y1, x2, y2)


def tap_strip(x1, x2, y, kind):
    tap_box(x1, y - 0.17, x2, y + 0.17, kind)


def mos_row(xc, y0, width, strips, gates, top_gate, bottom_gate, rails, kind):
    """Fingers side by side with vertical gates; strips are the diffusion nets between and around them.

    Gates of top_gate meet in a contacted poly bar above the row and those of bottom_gate in one below.
    The first and last fingers are dummies, tied through a pad below the row to their outer strip.
    rails are the nets of the metal 2 rails across the fingers, from the bottom up.
    Returns the y range of each rail, the centre y and first and last contact x of each gate bar's
    metal 1, and the row's x extent.
    """
    fingers = len(gates)
    x0 = xc - fingers * PITCH / 2
    strip_x = [x0 + j * PITCH for j in range(fingers + 1)]
    gate_x = [strip_x[i] + 0.165 for i in range(fingers)]
    left, right = strip_x[0] - 0.145, strip_x[-1] + 0.145
    box("diff", left, y0, right, y0 + width)
    box("nsdm" if kind == "n" else "psdm", left - 0.125, y0 - 0.785, right + 0.125, y0 + width + 0.785)
    if kind == "n":
        box("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)

    # source and drain strips
    licons = math.floor((width - 0.24 + 0.17) / 0.34)
    licon_bottom = y0 + (width - licons * 0.34 + 0.17) / 2
    licon_top = licon_bottom + licons * 0.34 - 0.17
    for j, x in enumerate(strip_x):
        cut_array("licon", x - 0.085, licon_bottom, x + 0.085, licon_top, 0.17, 0.17)
        li_bottom = y0 - 0.655 if j in (0, fingers) else licon_bottom - 0.08
        box("li", x - 0.085, li_bottom, x + 0.085, licon_top + 0.08)
        cut_array("mcon", x - 0.085, licon_bottom, x + 0.085, licon_top, 0.17, 0.19)
        box("m1", x - 0.13, y0 + 0.05, x + 0.13, y0 + width - 0.05)

    # rails
    count = len(rails)
    height = (width - 0.2 - (count - 1) * 0.3) / count
    rail_y = {}
    for k, net in enumerate(rails):
        bottom = y0 + 0.1 + k * (height + 0.3)
        rail_y[net] = (bottom, bottom + height)
        box("m2", left, bottom, right, bottom + height)
        for j, x in enumerate(strip_x):
            if strips[j] == net:
                cut_array("via1", x - 0.075, bottom + 0.055, x + 0.075, bottom + height - 0.055, 0.15, 0.17)

    # gates and their bars
    bars = {}
    for side, net in (("top", top_gate), ("bottom", bottom_gate)):
        chosen = [i for i in range(1, fingers - 1) if gates[i] == net]
        if not chosen:
            continue
        sign = 1 if side == "top" else -1
        edge = y0 + width if side == "top" else y0
        inner, outer = edge + sign * 0.35, edge + sign * 0.62
        contact = sorted((edge + sign * 0.40, edge + sign * 0.57))
        for i in chosen:
            box("poly", gate_x[i], y0 - 0.13 if side == "top" else y0 + width + 0.13, gate_x[i] + LENGTH, outer)
            centre = gate_x[i] + LENGTH / 2
            box("licon", centre - 0.085, contact[0], centre + 0.085, contact[1])
            box("mcon", centre - 0.085, contact[0], centre + 0.085, contact[1])
        first, last = gate_x[chosen[0]] + LENGTH / 2, gate_x[chosen[-1]] + LENGTH / 2
        box("poly", first - 0.165, inner, last + 0.165, outer)
        box("npc", first - 0.185, contact[0] - 0.1, last + 0.185, contact[1] + 0.1)
        box("li", first - 0.165, contact[0], last + 0.165, contact[1])
        middle = (contact[0] + contact[1]) / 2
        box("m1", first - 0.145, middle - 0.145, last + 0.145, middle + 0.145)
        bars[net] = (middle, first, last)
    for i in range(1, fingers - 1):
        if gates[i] not in (top_gate, bottom_gate):
            raise ValueError(f"finger {i} has gate {gates[i]}, which has no bar")

    # dummies, gate pad under the outer strip
    for i, outer_strip in ((0, 0), (fingers - 1, fingers)):
        x = strip_x[outer_strip]
        box("poly", gate_x[i], y0 - 0.62, gate_x[i] + LENGTH, y0 + width + 0.13)
        box("poly", min(x - 0.165, gate_x[i]), y0 - 0.62, max(x + 0.165, gate_x[i] + LENGTH), y0 - 0.35)
        box("licon", x - 0.085, y0 - 0.57, x + 0.085, y0 - 0.40)
        box("npc", x - 0.185, y0 - 0.67, x + 0.185, y0 - 0.30)
    return {"rails": rail_y, "bars": bars, "left": left, "right": right, "strips": strip_x}


def resistor(x, y, width, length, vertical):
    """A res_high_po body of width by length with its two heads; returns the heads' metal 1 boxes."""
    head = 2.08
    total = length + 2 * head

    def area(layer, along1, across1, along2, across2):
        if vertical:
            box(layer, x + across1, y + along1, x + across2, y + along2)
        else:
            box(layer, x + along1, y + across1, x + along2, y + across2)

    area("poly", 0, 0, total, width)
    area("polyres", head, 0, head + length, width)
    heads = []
    for start in (0, head + length):
        contact_start = start + (0.08 if start == 0 else 0)
        columns = max(1, math.floor((width - 0.16 + 0.52) / 0.71))
        across0 = (width - columns * 0.19 - (columns - 1) * 0.52) / 2
        for column in range(columns):
            across = across0 + column * 0.71
            area("licon", contact_start, across, contact_start + 2.0, across + 0.19)
        li_start, li_end = (start, start + head + 0.08) if start == 0 else (start - 0.08, start + head)
        area("li", li_start, 0, li_end, width)
        if vertical:
            cut_array("mcon", x + 0.06, y + li_start + 0.06, x + width - 0.06, y + li_end - 0.06, 0.17, 0.19)
            heads.append((x + 0.03, y + li_start + 0.03, x + width - 0.03, y + li_end - 0.03))
        else:
            cut_array("mcon", x + li_start + 0.06, y + 0.06, x + li_end - 0.06, y + width - 0.06, 0.17, 0.19)
            heads.append((x + li_start + 0.03, y + 0.03, x + li_end - 0.03, y + width - 0.03))
        box("m1", *heads[-1])
    return heads


def resistor_implants(x1, y1, x2, y2):
    """Implants around a group of high-resistance poly bodies (poly extent given)."""
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    box("rpm", x1 - 0.29, y1 - 0.2, x2 + 0.29, y2 + 0.2)


def mim(x1, y1, size):
    """A cap_mim_m3_1 of size by size from its corner: top plate on metal 4, bottom plate on metal 3."""
    box("capm", x1, y1, x1 + size, y1 + size)
    box("m3", x1 - 0.3, y1 - 0.3, x1 + size + 0.3, y1 + size + 0.3)
    box("m4", x1 + 0.2, y1 + 0.2, x1 + size - 0.2, y1 + size - 0.2)
    cut_array("via3", x1 + 0.4, y1 + 0.4, x1 + size - 0.4, y1 + size - 0.4, 0.2, 0.8)


def pair_row(fingers_per_device, rail, first, second):
    """Strips and gates of two devices on one rail: each drain strip holds two fingers of one device,
    in the order ABBA ABBA, with a shorted dummy at each end."""
    strips, gates = [rail, rail], [rail]
    for k in range(fingers_per_device):
        drain, gate = first if k % 4 in (0, 3) else second
        strips += [drain, rail]
        gates += [gate, gate]
    return strips + [rail], gates + [rail]


def quad_row(fingers_per_device):
    """Drain strips alternate OUTP and OUTN; the source strips are V1P at both ends and V1N between,
    so that each switch has its centroid in the middle of the row."""
    sources = 2 * fingers_per_device
    gate = {("V1P", "OUTP"): "LOGP", ("V1P", "OUTN"): "LOGN", ("V1N", "OUTP"): "LOGN", ("V1N", "OUTN"): "LOGP"}
    strips, gates = ["OUTP", "OUTP"], ["OUTP"]
    for k in range(sources):
        source = "V1N" if sources // 4 <= k < sources - sources // 4 else "V1P"
        left, right = ("OUTP", "OUTN") if k % 2 == 0 else ("OUTN", "OUTP")
        strips += [source, right]
        gates += [gate[source, left], gate[source, right]]
    return strips + ["OUTP"], gates + ["OUTP"]


def draw(path):
    finger_n, finger_p, finger_q = NMOS_W / NMOS_NF, PMOS_W / PMOS_NF, SWITCH_W / SWITCH_NF

    # rows, from the bottom: m1 and m2, the quad, m3 and m4 in a well
    y_n = 8.0
    y_q = y_n + finger_n + 2.16
    y_p = y_q + finger_q + 3.68
    strips, gates = pair_row(NMOS_NF, "VSS", ("V1P", "GNP"), ("V1N", "GNN"))
    row_n = mos_row(0, y_n, finger_n, strips, gates, "GNP", "GNN", ["V1P", "VSS", "V1N"], "n")
    strips, gates = quad_row(SWITCH_NF)
    row_q = mos_row(0, y_q, finger_q, strips, gates, "LOGP", "LOGN", ["V1P", "OUTP", "OUTN", "V1N"], "n")
    strips, gates = pair_row(PMOS_NF, "VDD", ("V1P", "GPP"), ("V1N", "GPN"))
    row_p = mos_row(0, y_p, finger_p, strips, gates, "GPP", "GPN", ["V1P", "VDD", "V1N"], "p")

    # end strips to the taps, the left one down and the right one up, clear of the gate bars
    for row, y0, width in ((row_n, y_n, finger_n), (row_p, y_p, finger_p)):
        left, right = row["strips"][0], row["strips"][-1]
        box("m1", left - 0.13, y0 - 1.08, left + 0.13, y0 + 1.0)
        box("m1", right - 0.13, y0 + width - 1.0, right + 0.13, y0 + width + 1.08)

    # loads: four units each in parallel, ABBA ABBA, dummies at the ends
    load_nets = ["VDD", "OUTP", "OUTN", "OUTN", "OUTP", "OUTP", "OUTN", "OUTN", "OUTP", "VDD"]
    units = len(load_nets)
    load_pitch = LOAD_W + 0.6
    load_x = -(units * load_pitch - 0.6) / 2
    load_y = y_p + finger_p + 1.08 + 0.35 + 1.0
    load_heads = [resistor(load_x + u * load_pitch, load_y, LOAD_W, LOAD_L, True) for u in range(units)]
    load_top = load_y + LOAD_L + 2 * 2.08
    resistor_implants(load_x, load_y, -load_x, load_top)

    # straps beside the widest row, then a metal 4 line for each pmos gate, then the capacitor columns
    rows = (row_n, row_q, row_p)
    edge = max(max(row["right"] for row in rows), max(-row["left"] for row in rows))
    centre = max(edge + 2.75, -load_x + 0.3, row_p["right"] + 0.6) + 0.5
    line_at = centre + 0.5
    gate_length = GATE_RES_L + 2 * 2.08
    cap_out = max(line_at + 2.8 + max(COUPLING_CAP, SHUNT_CAP), gate_length + 1.2)
    plate_in = cap_out - COUPLING_CAP - 0.3
    ring_x = cap_out + 1.0

    # gate resistors: two rows below everything, gates at the outer ends under the capacitors
    rows_y = {"VBP": 2.0, "VBN": 4.0}
    gate_heads = {}
    for bias, y in rows_y.items():
        left = resistor(-cap_out + 0.3, y, GATE_RES_W, GATE_RES_L, False)
        right = resistor(cap_out - 0.3 - gate_length, y, GATE_RES_W, GATE_RES_L, False)
        gate_heads[bias] = (left[0], right[1])
        box("m1", left[1][0], left[1][1], right[0][2], left[1][3])
        label("m1", bias, 0, y + GATE_RES_W / 2)
    for sign in (-1, 1):
        inner = cap_out - 0.3 - gate_length
        resistor_implants(min(sign * inner, sign * (cap_out - 0.3)), rows_y["VBP"],
                          max(sign * inner, sign * (cap_out - 0.3)), rows_y["VBN"] + GATE_RES_W)

    # ptap ring and strips between the nmos rows
    ring_top = 6.5 + 2 * (COUPLING_CAP + 2.3) + SHUNT_CAP + 1.3
    for x1, y1, x2, y2 in ((-ring_x - 0.34, 0, ring_x + 0.34, 0.34), (-ring_x - 0.34, ring_top, ring_x + 0.34, ring_top + 0.34),
                           (-ring_x - 0.34, 0.34, -ring_x, ring_top), (ring_x, 0.34, ring_x + 0.34, ring_top)):
        tap_box(x1, y1, x2, y2, "p")
    for y in (y_n - 1.08, y_n + finger_n + 1.08, y_q + finger_q + 1.08):
        tap_strip(-ring_x, ring_x, y, "p")
    label("m1", "VSS", -ring_x - 0.17, 0.17)

    # nwell with its taps
    ntap_low, ntap_high = y_p - 1.08, y_p + finger_p + 1.08
    tap_strip(row_p["left"] - 0.6, row_p["right"] + 0.6, ntap_low, "n")
    tap_strip(load_x - 0.3, -load_x + 0.3, ntap_high, "n")
    well = max(-load_x + 0.3, row_p["right"] + 0.6) + 0.2
    box("nwell", -well, ntap_low - 0.35, well, ntap_high + 0.35)
    label("m1", "VDD", 0, ntap_high)

    # load wiring: bottom heads to VDD or a rail, top heads to one VDD strap
    rails = {"OUTP": (load_y + 0.15, load_y + 0.85), "OUTN": (load_y + 1.15, load_y + 1.85)}
    for u, net in enumerate(load_nets):
        bottom, upper = load_heads[u]
        if net == "VDD":
            box("m1", bottom[0], ntap_high - 0.145, bottom[2], bottom[3])
        else:
            low, high = rails[net]
            cut_array("via1", bottom[0] + 0.1, low + 0.06, bottom[2] - 0.1, high - 0.06, 0.15, 0.17)
        if u in (0, units - 1):
            box("m1", bottom[0], bottom[1], upper[2], upper[3])
    box("m1", load_heads[0][1][0], load_heads[0][1][1], load_heads[-1][1][2], load_heads[-1][1][3])

    # columns of capacitors at both sides, rf on the outer edge
    cap_y = [6.5, 6.5 + COUPLING_CAP + 2.3, 6.5 + 2 * (COUPLING_CAP + 2.3)]
    straps = {}
    for sign, side in ((-1, "P"), (1, "N")):
        for y, size in zip(cap_y, (COUPLING_CAP, COUPLING_CAP, SHUNT_CAP)):
            mim(-cap_out if sign < 0 else cap_out - size, y, size)
        outer = -cap_out + 0.2 if sign < 0 else cap_out - 0.2
        box("m4", outer, cap_y[0] + 0.2, outer - sign * 1.5, cap_y[2] + SHUNT_CAP - 0.2)
        label("m4", "RF" + side, outer - sign * 0.75, cap_y[1] + COUPLING_CAP / 2)

        # shunt capacitor bottom plate to the ring
        plate_outer = sign * (cap_out + 0.3)
        stack = (sign * ring_x - 0.48 if sign < 0 else ring_x - 0.14, cap_y[2] + 4,
                 sign * ring_x + 0.14 if sign < 0 else ring_x + 0.48, cap_y[2] + 8)
        via_stack("m1", "m3", *stack)
        box("m3", stack[0] if sign < 0 else plate_outer, stack[1], plate_outer if sign < 0 else stack[2], stack[3])

        # v1 and output straps beside the rows
        v1, out = "V1" + side, "OUT" + side
        straps[v1] = sign * (edge + 1.05)
        straps[out] = sign * (edge + 2.45)
        low = row_n["rails"][v1][0]
        high = row_p["rails"][v1][1]
        box("m3", straps[v1] - 0.3, low, straps[v1] + 0.3, high)
        label("m3", v1, straps[v1], (low + high) / 2)
        for row in rows:
            bottom, upper = row["rails"][v1]
            box("m2", straps[v1] - sign * 0.3, bottom, row["left"] if sign < 0 else row["right"], upper)
            via_stack("m2", "m3", straps[v1] - 0.3, bottom, straps[v1] + 0.3, upper)
        bottom, upper = row_q["rails"][out]
        box("m2", straps[out] - sign * 0.3, bottom, row_q["left"] if sign < 0 else row_q["right"], upper)
        via_stack("m2", "m3", straps[out] - 0.3, bottom, straps[out] + 0.3, upper)
        low, high = rails[out]
        box("m3", straps[out] - 0.3, bottom, straps[out] + 0.3, high)
        via_stack("m2", "m3", straps[out] - 0.3, low, straps[out] + 0.3, high)
        label("m3", out, straps[out], (bottom + high) / 2)
        units_of = [load_heads[u][0] for u, net in enumerate(load_nets) if net == out]
        reach = (straps[out] - 0.3, max(head[2] for head in units_of)) if sign < 0 else (min(head[0] for head in units_of), straps[out] + 0.3)
        box("m2", reach[0], low, reach[1], high)

        # gates: n pair to the lower capacitor, p pair to the middle one through a metal 4 line
        plate_inner = sign * plate_in
        gate_n, gate_p = "GN" + side, "GP" + side
        y_bar, first, last = row_n["bars"][gate_n]
        tab_x = (plate_inner, plate_inner + 1.5) if sign < 0 else (plate_inner - 1.5, plate_inner)
        box("m3", tab_x[0], y_bar - 0.5, tab_x[1], y_bar + 0.5)
        stack_x = (plate_inner + 0.7, plate_inner + 1.4) if sign < 0 else (plate_inner - 1.4, plate_inner - 0.7)
        via_stack("m1", "m3", stack_x[0], y_bar - 0.25, stack_x[1], y_bar + 0.25)
        box("m1", stack_x[0] if sign < 0 else first, y_bar - 0.145, last if sign < 0 else stack_x[1], y_bar + 0.145)
        head = gate_heads["VBN"][0 if sign < 0 else 1]
        via_stack("m1", "m3", *head)
        box("m3", head[0], head[1], head[2], cap_y[0])

        line_x = (sign * line_at - 0.35, sign * line_at + 0.35)
        y_bar, first, last = row_p["bars"][gate_p]
        head = gate_heads["VBP"][0 if sign < 0 else 1]
        via_stack("m1", "m2", *head)
        box("m2", head[0] if sign < 0 else line_x[0], head[1], line_x[1] if sign < 0 else head[2], head[3])
        via_stack("m2", "m4", line_x[0], head[1], line_x[1], head[3])
        tab_y = (cap_y[1] + 0.3, cap_y[1] + 1.3)
        box("m4", line_x[0], head[1], line_x[1], tab_y[1])
        via_stack("m1", "m4", line_x[0], y_bar - 0.35, line_x[1], y_bar + 0.35)
        box("m1", line_x[0] if sign < 0 else first, y_bar - 0.145, last if sign < 0 else line_x[1], y_bar + 0.145)
        box("m3", plate_inner - 0.3 if sign < 0 else line_x[0], tab_y[0], line_x[1] if sign < 0 else plate_inner + 0.3, tab_y[1])
        via_stack("m3", "m4", line_x[0], tab_y[0], line_x[1], tab_y[1])

    label("m1", "LOGP", 0, row_q["bars"]["LOGP"][0])
    label("m1", "LOGN", 0, row_q["bars"]["LOGN"][0])
    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/petfold_core.gds")
