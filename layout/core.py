"""Draws petfold_core from SKY130 layers: python3 layout/core.py [out.gds]"""

import sys

from draw import Drawing

# device sizes, as in cells/petfold_gm.spice and cells/petfold_quad.spice
LENGTH = 0.15
NMOS_W, NMOS_NF = 48, 12
PMOS_W, PMOS_NF = 60, 12
SWITCH_W, SWITCH_NF = 48, 12
LOAD_W, LOAD_L = 2.85, 9.25
GATE_RES_W, GATE_RES_L = 0.69, 40
COUPLING_CAP = 22.4
SHUNT_CAP = 20
V1_CAP = 6.5

d = Drawing("petfold_core")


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
    row_n = d.mos_row(0, y_n, finger_n, strips, gates, "GNP", "GNN", ["V1P", "VSS", "V1N"], "n", True, LENGTH)
    strips, gates = quad_row(SWITCH_NF)
    row_q = d.mos_row(0, y_q, finger_q, strips, gates, "LOGP", "LOGN", ["V1P", "OUTP", "OUTN", "V1N"], "n", True, LENGTH)
    strips, gates = pair_row(PMOS_NF, "VDD", ("V1P", "GPP"), ("V1N", "GPN"))
    row_p = d.mos_row(0, y_p, finger_p, strips, gates, "GPP", "GPN", ["V1P", "VDD", "V1N"], "p", False, LENGTH)

    # end strips to the taps, the left one down and the right one up, clear of the gate bars
    for row, y0, width in ((row_n, y_n, finger_n), (row_p, y_p, finger_p)):
        left, right = row["strips"][0], row["strips"][-1]
        d.box("m1", left - 0.13, y0 - 1.08, left + 0.13, y0 + 1.0)
        d.box("m1", right - 0.13, y0 + width - 1.0, right + 0.13, y0 + width + 1.08)

    # loads: four units each in parallel, ABBA ABBA, dummies at the ends
    load_nets = ["VDD", "OUTP", "OUTN", "OUTN", "OUTP", "OUTP", "OUTN", "OUTN", "OUTP", "VDD"]
    units = len(load_nets)
    load_pitch = LOAD_W + 0.6
    load_x = -(units * load_pitch - 0.6) / 2
    load_y = y_p + finger_p + 1.08 + 0.35 + 1.0
    load_heads = [d.resistor(load_x + u * load_pitch, load_y, LOAD_W, LOAD_L, True) for u in range(units)]
    load_top = load_y + LOAD_L + 2 * 2.08
    d.resistor_implants(load_x, load_y, -load_x, load_top)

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
        left = d.resistor(-cap_out + 0.3, y, GATE_RES_W, GATE_RES_L, False)
        right = d.resistor(cap_out - 0.3 - gate_length, y, GATE_RES_W, GATE_RES_L, False)
        gate_heads[bias] = (left[0], right[1])
        d.box("m1", left[1][0], left[1][1], right[0][2], left[1][3])
        d.label("m1", bias, 0, y + GATE_RES_W / 2)
    for sign in (-1, 1):
        inner = cap_out - 0.3 - gate_length
        d.resistor_implants(min(sign * inner, sign * (cap_out - 0.3)), rows_y["VBP"],
                          max(sign * inner, sign * (cap_out - 0.3)), rows_y["VBN"] + GATE_RES_W)

    # ptap ring and strips between the nmos rows
    ring_top = 6.5 + 2 * (COUPLING_CAP + 2.3) + SHUNT_CAP + 1.3
    for x1, y1, x2, y2 in ((-ring_x - 0.34, 0, ring_x + 0.34, 0.34), (-ring_x - 0.34, ring_top, ring_x + 0.34, ring_top + 0.34),
                           (-ring_x - 0.34, 0.34, -ring_x, ring_top), (ring_x, 0.34, ring_x + 0.34, ring_top)):
        d.tap_box(x1, y1, x2, y2, "p")
    for y in (y_n - 1.08, y_n + finger_n + 1.08, y_q + finger_q + 1.08):
        d.tap_strip(-ring_x, ring_x, y, "p")
    d.label("m1", "VSS", -ring_x - 0.17, 0.17)

    # nwell with its taps
    ntap_low, ntap_high = y_p - 1.08, y_p + finger_p + 1.08
    d.tap_strip(row_p["left"] - 0.6, row_p["right"] + 0.6, ntap_low, "n")
    d.tap_strip(load_x - 0.3, -load_x + 0.3, ntap_high, "n")
    well = max(-load_x + 0.3, row_p["right"] + 0.6) + 0.2
    d.box("nwell", -well, ntap_low - 0.35, well, ntap_high + 0.35)
    d.label("m1", "VDD", 0, ntap_high)

    # load wiring: bottom heads to VDD or a rail, top heads to one VDD strap
    rails = {"OUTP": (load_y + 0.15, load_y + 0.85), "OUTN": (load_y + 1.15, load_y + 1.85)}
    for u, net in enumerate(load_nets):
        bottom, upper = load_heads[u]
        if net == "VDD":
            d.box("m1", bottom[0], ntap_high - 0.145, bottom[2], bottom[3])
        else:
            low, high = rails[net]
            d.cut_array("via1", bottom[0] + 0.1, low + 0.06, bottom[2] - 0.1, high - 0.06, 0.15, 0.17)
        if u in (0, units - 1):
            d.box("m1", bottom[0], bottom[1], upper[2], upper[3])
    d.box("m1", load_heads[0][1][0], load_heads[0][1][1], load_heads[-1][1][2], load_heads[-1][1][3])

    # columns of capacitors at both sides, rf on the outer edge
    cap_y = [6.5, 6.5 + COUPLING_CAP + 2.3, 6.5 + 2 * (COUPLING_CAP + 2.3)]
    straps = {}
    for sign, side in ((-1, "P"), (1, "N")):
        for y, size in zip(cap_y, (COUPLING_CAP, COUPLING_CAP, SHUNT_CAP)):
            d.mim(-cap_out if sign < 0 else cap_out - size, y, size)
        outer = -cap_out + 0.2 if sign < 0 else cap_out - 0.2
        d.box("m4", outer, cap_y[0] + 0.2, outer - sign * 1.5, cap_y[2] + SHUNT_CAP - 0.2)
        d.label("m4", "RF" + side, outer - sign * 0.75, cap_y[1] + COUPLING_CAP / 2)

        # shunt capacitor bottom plate to the ring
        plate_outer = sign * (cap_out + 0.3)
        stack = (sign * ring_x - 0.48 if sign < 0 else ring_x - 0.14, cap_y[2] + 4,
                 sign * ring_x + 0.14 if sign < 0 else ring_x + 0.48, cap_y[2] + 8)
        d.via_stack("m1", "m3", *stack)
        d.box("m3", stack[0] if sign < 0 else plate_outer, stack[1], plate_outer if sign < 0 else stack[2], stack[3])

        # v1 and output straps beside the rows
        v1, out = "V1" + side, "OUT" + side
        straps[v1] = sign * (edge + 1.05)
        straps[out] = sign * (edge + 2.45)
        low = row_n["rails"][v1][0]
        high = row_p["rails"][v1][1]
        d.box("m3", straps[v1] - 0.3, low, straps[v1] + 0.3, high)
        d.label("m3", v1, straps[v1], (low + high) / 2)
        for row in rows:
            bottom, upper = row["rails"][v1]
            d.box("m2", straps[v1] - sign * 0.3, bottom, row["left"] if sign < 0 else row["right"], upper)
            d.via_stack("m2", "m3", straps[v1] - 0.3, bottom, straps[v1] + 0.3, upper)
        # v1 capacitor above the loads: bottom plate on the strap, top plate up to the ring
        cap_x = straps[v1] if sign < 0 else straps[v1] - V1_CAP
        cap_y1 = load_top + 1.5
        d.mim(cap_x, cap_y1, V1_CAP)
        d.box("m3", straps[v1] - 0.3, high, straps[v1] + 0.3, cap_y1)
        plate_x = cap_x + V1_CAP / 2
        d.box("m4", plate_x - 0.4, cap_y1 + V1_CAP - 0.2, plate_x + 0.4, ring_top + 0.34)
        d.via_stack("m1", "m4", plate_x - 0.4, ring_top - 0.6, plate_x + 0.4, ring_top + 0.34)

        bottom, upper = row_q["rails"][out]
        d.box("m2", straps[out] - sign * 0.3, bottom, row_q["left"] if sign < 0 else row_q["right"], upper)
        d.via_stack("m2", "m3", straps[out] - 0.3, bottom, straps[out] + 0.3, upper)
        low, high = rails[out]
        d.box("m3", straps[out] - 0.3, bottom, straps[out] + 0.3, high)
        d.via_stack("m2", "m3", straps[out] - 0.3, low, straps[out] + 0.3, high)
        d.label("m3", out, straps[out], (bottom + high) / 2)
        units_of = [load_heads[u][0] for u, net in enumerate(load_nets) if net == out]
        reach = (straps[out] - 0.3, max(head[2] for head in units_of)) if sign < 0 else (min(head[0] for head in units_of), straps[out] + 0.3)
        d.box("m2", reach[0], low, reach[1], high)

        # gates: n pair to the lower capacitor, p pair to the middle one through a metal 4 line
        plate_inner = sign * plate_in
        gate_n, gate_p = "GN" + side, "GP" + side
        y_bar, first, last = row_n["bars"][gate_n]
        tab_x = (plate_inner, plate_inner + 1.5) if sign < 0 else (plate_inner - 1.5, plate_inner)
        d.box("m3", tab_x[0], y_bar - 0.5, tab_x[1], y_bar + 0.5)
        stack_x = (plate_inner + 0.7, plate_inner + 1.4) if sign < 0 else (plate_inner - 1.4, plate_inner - 0.7)
        d.via_stack("m1", "m3", stack_x[0], y_bar - 0.25, stack_x[1], y_bar + 0.25)
        d.box("m1", stack_x[0] if sign < 0 else first, y_bar - 0.145, last if sign < 0 else stack_x[1], y_bar + 0.145)
        head = gate_heads["VBN"][0 if sign < 0 else 1]
        d.via_stack("m1", "m3", *head)
        d.box("m3", head[0], head[1], head[2], cap_y[0])

        line_x = (sign * line_at - 0.35, sign * line_at + 0.35)
        y_bar, first, last = row_p["bars"][gate_p]
        head = gate_heads["VBP"][0 if sign < 0 else 1]
        d.via_stack("m1", "m2", *head)
        d.box("m2", head[0] if sign < 0 else line_x[0], head[1], line_x[1] if sign < 0 else head[2], head[3])
        d.via_stack("m2", "m4", line_x[0], head[1], line_x[1], head[3])
        tab_y = (cap_y[1] + 0.3, cap_y[1] + 1.3)
        d.box("m4", line_x[0], head[1], line_x[1], tab_y[1])
        d.via_stack("m1", "m4", line_x[0], y_bar - 0.35, line_x[1], y_bar + 0.35)
        d.box("m1", line_x[0] if sign < 0 else first, y_bar - 0.145, last if sign < 0 else line_x[1], y_bar + 0.145)
        d.box("m3", plate_inner - 0.3 if sign < 0 else line_x[0], tab_y[0], line_x[1] if sign < 0 else plate_inner + 0.3, tab_y[1])
        d.via_stack("m3", "m4", line_x[0], tab_y[0], line_x[1], tab_y[1])

    d.label("m1", "LOGP", 0, row_q["bars"]["LOGP"][0])
    d.label("m1", "LOGN", 0, row_q["bars"]["LOGN"][0])
    d.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/petfold_core.gds")
