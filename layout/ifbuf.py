"""Draws petfold_ifbuf from SKY130 layers: python3 layout/ifbuf.py [out.gds]"""

import sys

from draw import Drawing

# device sizes, as in cells/petfold_ifbuf.spice
LENGTH = 0.15
FOLLOWER_W, FOLLOWER_NF = 120, 24
SINK_W, SINK_NF = 20, 4
FILTER_CAP = 22.4
SINK_CAP = 10
SINK_RES_W, SINK_RES_L = 0.69, 40
INVERTER_P_W = 1
INVERTER_N_W = 0.5
SWITCH_W = 1

d = Drawing("petfold_ifbuf")


def pair_row(strips_per_device, rail, first, second):
    """Strips and gates of two devices that share the rail strips: each other strip holds two
    fingers of one device, in the order ABBA ABBA, with a shorted dummy at each end."""
    strips, gates = [rail, rail], [rail]
    for k in range(2 * strips_per_device):
        net, gate = first if k % 4 in (0, 3) else second
        strips += [net, rail]
        gates += [gate, gate]
    return strips + [rail], gates + [rail]


def bar_stack(upper, x1, x2, middle):
    """A gate bar's metal 1 carried up to another metal; only the metal 2 and above are widened,
    so the tap strips can pass 0.28 um from the bar."""
    d.box("m1", x1, middle - 0.145, x2, middle + 0.145)
    d.cut_array("via1", x1 + 0.1, middle - 0.075, x2 - 0.1, middle + 0.075, 0.15, 0.17)
    d.via_stack("m2", upper, x1, middle - 0.35, x2, middle + 0.35)


def strip_to_tap(row, index, middle, tap):
    x = row["strips"][index]
    d.box("m1", x - 0.13, middle, x + 0.13, tap)


def draw(path):
    follower_finger = FOLLOWER_W / FOLLOWER_NF
    sink_finger = SINK_W / SINK_NF
    pitch = LENGTH + 0.33

    # followers and sinks side by side, both centred on the axis, so the IF rails run straight through
    y_row = -follower_finger / 2
    strips, gates = pair_row(FOLLOWER_NF // 2, "VDD", ("IFP", "OUTP"), ("IFN", "OUTN"))
    row_f = d.mos_row(0, y_row, follower_finger, strips, gates, "OUTP", "OUTN", ["IFN", "VDD", "IFP"], "n", True, LENGTH)
    sink_fingers = 2 * SINK_NF + 2
    sink_xc = row_f["right"] + 1.5 + 0.145 + sink_fingers * pitch / 2
    y_sink = -sink_finger / 2
    sink_strips, gates = pair_row(SINK_NF // 2, "VSS", ("IFP", "SINKG"), ("IFN", "SINKG"))
    row_s = d.mos_row(sink_xc, y_sink, sink_finger, sink_strips, gates, "SINKG", None, ["IFN", "IFP"], "n", True, LENGTH)
    left, right = row_f["left"], row_s["right"]
    rails = row_f["rails"]

    # outline
    out_stack = (left - 2.9, left - 2.2)
    vdd_strap = (left - 1.6, left - 0.9)
    cap_x = out_stack[0] - 1.5 - FILTER_CAP
    cap_gap = 1.0
    ring_left = cap_x - 1.0
    ring_right = right + 3.0
    ring_bottom = -cap_gap - FILTER_CAP - 1.3
    y_res = cap_gap + FILTER_CAP + 1.1
    ring_top = y_res + SINK_RES_W + 1.0

    # ptap ring
    for x1, y1, x2, y2 in ((ring_left - 0.34, ring_bottom - 0.34, ring_right + 0.34, ring_bottom),
                           (ring_left - 0.34, ring_top, ring_right + 0.34, ring_top + 0.34),
                           (ring_left - 0.34, ring_bottom, ring_left, ring_top),
                           (ring_right, ring_bottom, ring_right + 0.34, ring_top)):
        d.tap_box(x1, y1, x2, y2, "p")
    d.label("m1", "VSS", ring_left - 0.17, ring_bottom - 0.17)

    # taps above and below the rows, every sink source strip down to the lower one
    for y in (y_row - 1.08, y_row + follower_finger + 1.08):
        d.tap_strip(ring_left, ring_right, y, "p")
    for index, net in enumerate(sink_strips):
        if net == "VSS":
            strip_to_tap(row_s, index, 0, y_row - 1.08)

    # ifp and ifn rails bridged to the sinks and carried to the right edge
    for net in ("IFP", "IFN"):
        low, high = rails[net]
        sink_low, sink_high = row_s["rails"][net]
        d.box("m2", row_f["right"], low, row_f["right"] + 0.6, high)
        d.box("m2", row_f["right"] + 0.4, min(low, sink_low), row_s["left"], max(high, sink_high))
        d.box("m2", row_s["right"], sink_low, ring_right + 0.34, sink_high)
        d.label("m2", net, ring_right + 0.17, (sink_low + sink_high) / 2)

    # filter capacitors mirrored about the axis, top plates to the follower gates
    for net, sign in (("OUTP", 1), ("OUTN", -1)):
        cap_y = cap_gap if sign > 0 else -cap_gap - FILTER_CAP
        d.mim(cap_x, cap_y, FILTER_CAP)
        middle, first, last = row_f["bars"][net]
        bar_stack("m4", out_stack[0], out_stack[1], middle)
        d.box("m1", out_stack[1], middle - 0.145, first, middle + 0.145)
        d.box("m4", cap_x + FILTER_CAP - 1.0, middle - 0.35, out_stack[1], middle + 0.35)
        d.label("m4", net, cap_x + 0.5, cap_y + FILTER_CAP / 2)

        # bottom plate to the ring
        stack = (ring_left - 0.48, sign * (cap_gap + FILTER_CAP / 2) - 2, ring_left + 0.14, sign * (cap_gap + FILTER_CAP / 2) + 2)
        d.via_stack("m1", "m3", *stack)
        d.box("m3", stack[0], stack[1], cap_x - 0.3, stack[3])

    # supply strap from the follower drain rail up to the top edge
    low, high = rails["VDD"]
    d.box("m2", vdd_strap[0], low, left, high)
    d.via_stack("m2", "m3", vdd_strap[0], low, vdd_strap[1], high)
    d.box("m3", vdd_strap[0], low, vdd_strap[1], ring_top - 0.4)
    d.label("m3", "VDD", sum(vdd_strap) / 2, ring_top - 0.7)

    # sink gate line on metal 4: sink bar, sink capacitor, switches and resistor
    sink_line = (right + 0.6, right + 1.3)
    middle, first, last = row_s["bars"]["SINKG"]
    bar_stack("m4", sink_line[0], sink_line[1], middle)
    d.box("m1", last, middle - 0.145, sink_line[0], middle + 0.145)
    d.box("m4", sink_line[0], middle - 0.35, sink_line[1], y_res + SINK_RES_W - 0.03)

    cap_bottom = 5.0
    sink_cap_x = sink_line[1] - SINK_CAP
    d.mim(sink_cap_x, cap_bottom, SINK_CAP)
    stack = (ring_right - 0.14, cap_bottom + 4, ring_right + 0.48, cap_bottom + 8)
    d.via_stack("m1", "m3", *stack)
    d.box("m3", sink_line[1] + 0.3, stack[1], stack[2], stack[3])

    gate_length = SINK_RES_L + 2 * 2.08
    res_x = sum(sink_line) / 2 + 1.08 - gate_length
    heads = d.resistor(res_x, y_res, SINK_RES_W, SINK_RES_L, False)
    # the implants are widened so that one body alone keeps rpm at its 1.27 um minimum width
    d.resistor_implants(res_x, y_res - 0.1, res_x + gate_length, y_res + SINK_RES_W + 0.1)
    d.via_stack("m1", "m4", sink_line[0], heads[1][1], sink_line[1], heads[1][3])
    d.label("m1", "VBN", (heads[0][0] + heads[0][2]) / 2, y_res + SINK_RES_W / 2)

    # enable decode: switch pair, inverter nmos and inverter pmos stacked, each with dummies
    logic_x = 4.0
    y_switch = y_row + follower_finger + 3.2
    y_inverter_n = y_switch + SWITCH_W + 2.16
    y_inverter_p = y_inverter_n + INVERTER_N_W + 2.82
    row_switch = d.mos_row(logic_x, y_switch, SWITCH_W, ["VSS", "VSS", "SINKG", "VSS", "VSS"], ["VSS", "PD", "ENB", "VSS"],
                        "ENB", "PD", ["SINKG"], "n", False, LENGTH)
    row_inverter_n = d.mos_row(logic_x, y_inverter_n, INVERTER_N_W, ["VSS", "VSS", "ENB", "ENB"], ["VSS", "EN", "ENB"],
                         "EN", None, ["ENB"], "n", False, LENGTH)
    row_inverter_p = d.mos_row(logic_x, y_inverter_p, INVERTER_P_W, ["VDD", "VDD", "ENB", "ENB"], ["VDD", "EN", "ENB"],
                         "EN", None, ["ENB"], "p", False, LENGTH)

    # the switch row's gate bars leave on opposite corners, so its source strips split up and down
    d.tap_strip(ring_left, ring_right, y_switch - 1.08, "p")
    d.tap_strip(ring_left, ring_right, y_switch + SWITCH_W + 1.08, "p")
    middle = y_switch + SWITCH_W / 2
    for index, tap in ((0, y_switch + SWITCH_W + 1.08), (1, y_switch + SWITCH_W + 1.08), (3, y_switch - 1.08), (4, y_switch - 1.08)):
        strip_to_tap(row_switch, index, middle, tap)
    for index in (0, 1):
        strip_to_tap(row_inverter_n, index, y_inverter_n + INVERTER_N_W / 2, y_inverter_n - 1.08)

    # nwell and its tap, fed from the supply strap
    ntap = y_inverter_p - 1.08
    d.tap_strip(row_inverter_p["left"] - 0.3, row_inverter_p["right"] + 0.3, ntap, "n")
    d.box("nwell", row_inverter_p["left"] - 0.6, ntap - 0.45, row_inverter_p["right"] + 0.6, y_inverter_p + INVERTER_P_W + 0.9)
    for index in (0, 1):
        strip_to_tap(row_inverter_p, index, y_inverter_p + INVERTER_P_W / 2, ntap)
    d.box("m1", vdd_strap[0], ntap - 0.17, row_inverter_p["left"] - 0.3, ntap + 0.17)
    d.via_stack("m1", "m3", vdd_strap[0], ntap - 0.35, vdd_strap[1], ntap + 0.35)

    # enb from the switch bar to both inverter rails
    enb_line = (row_switch["right"] + 0.6, row_switch["right"] + 1.2)
    middle, first, last = row_switch["bars"]["ENB"]
    bar_stack("m2", enb_line[0], enb_line[1], middle)
    d.box("m1", last, middle - 0.145, enb_line[0], middle + 0.145)
    top = row_inverter_p["rails"]["ENB"][1]
    d.box("m2", enb_line[0], middle, enb_line[1], top)
    for row in (row_inverter_n, row_inverter_p):
        low, high = row["rails"]["ENB"]
        d.box("m2", row["right"], low, enb_line[0], high)

    # switch rail to the sink capacitor's top plate
    low, high = row_switch["rails"]["SINKG"]
    stack = (enb_line[1] + 0.6, low, enb_line[1] + 1.3, high)
    d.box("m2", row_switch["right"], low, stack[0], high)
    d.via_stack("m2", "m4", *stack)
    d.box("m4", stack[0], low, sink_cap_x + 0.5, high)

    # en and pd up to the top edge
    en_line = (row_switch["left"] - 1.2, row_switch["left"] - 0.6)
    pd_line = (en_line[0] - 1.0, en_line[0] - 0.4)
    for row in (row_inverter_n, row_inverter_p):
        middle, first, last = row["bars"]["EN"]
        bar_stack("m2", en_line[0], en_line[1], middle)
        d.box("m1", en_line[1], middle - 0.145, first, middle + 0.145)
    d.box("m2", en_line[0], row_inverter_n["bars"]["EN"][0], en_line[1], ring_top - 0.4)
    middle, first, last = row_switch["bars"]["PD"]
    bar_stack("m2", pd_line[0], pd_line[1], middle)
    d.box("m1", pd_line[1], middle - 0.145, first, middle + 0.145)
    d.box("m2", pd_line[0], middle, pd_line[1], ring_top - 0.4)
    d.label("m2", "EN", sum(en_line) / 2, ring_top - 0.7)
    d.label("m2", "PD", sum(pd_line) / 2, ring_top - 0.7)

    d.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/petfold_ifbuf.gds")
