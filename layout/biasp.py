"""Draws petfold_biasp from SKY130 layers: python3 layout/biasp.py [out.gds]"""

import sys

from draw import Drawing, Tracks, shared_drains

# device sizes, as in cells/petfold_biasp.spice
UNIT_W, UNIT_L = 11, 2
COPIES = 4
RES_W, RES_L = 1.41, 37
MIRROR_W, MIRROR_NF, MIRROR_L = 20, 2, 2
SINK_W, SINK_NF, SINK_L = 140, 14, 2
DIODE_W, DIODE_NF = 12, 4
FEED_W, FEED_L = 11, 4
CASCODE_W, CASCODE_NF, CASCODE_L = 10, 2, 1
LIFT_W, LIFT_L = 1.41, 140

# single transistors: name, width, length, low threshold, near strip, gate, far strip
LOWER = [
    # start-up
    ("xsuinj", 0.42, 1, False, "pg", "det", "VSS"),
    ("xsudet", 0.5, 4, True, "det", "ng", "VSS"),
    ("xsuoff", 0.42, 0.15, False, "det", "PD", "VSS"),

    # power-down and output gate
    ("xpdn", 0.42, 0.15, False, "ng", "PD", "VSS"),
    ("xtgn", 2, 0.15, True, "VBP", "on", "dp"),

    # mode decoding
    ("xinvpn", 0.42, 0.15, False, "pdb", "PD", "VSS"),
    ("xinven", 0.42, 0.15, False, "enb", "EN", "VSS"),
    ("xnorna", 0.42, 0.15, False, "on", "PD", "VSS"),
    ("xnornb", 0.42, 0.15, False, "on", "enb", "VSS"),
    ("xinvon", 0.42, 0.15, False, "off", "on", "VSS"),
]
UPPER = [
    ("xtgp", 2, 0.35, True, "dp", "off", "VBP"),
    ("xclamp", 0.84, 0.15, False, "VBP", "on", "VDD"),
    ("xpdp", 0.84, 0.15, False, "pg", "pdb", "VDD"),
    ("xsuen", 0.42, 0.15, False, "su1", "PD", "VDD"),
    ("xsul1", 0.42, 8, False, "su2", "ng", "su1"),
    ("xsul2", 0.42, 8, False, "det", "ng", "su2"),
    ("xinvpp", 0.84, 0.15, False, "pdb", "PD", "VDD"),
    ("xinvep", 0.84, 0.15, False, "enb", "EN", "VDD"),
    ("xnorpa", 1.68, 0.15, False, "nor", "PD", "VDD"),
    ("xnorpb", 1.68, 0.15, False, "on", "enb", "nor"),
    ("xinvop", 0.84, 0.15, False, "off", "on", "VDD"),
]
NETS = ["VSS", "lift", "sense", "ng", "pg", "rep", "dp", "casc", "VBP", "det", "PD", "EN", "enb", "pdb", "on",
        "off", "nor", "su1", "su2", "VDD"]
PORTS = ["VDD", "VSS", "EN", "PD", "VBP"]

d = Drawing("petfold_biasp")


def middle(row, net):
    low, high = row["rails"][net]
    return (low + high) / 2


def to_tap(row, y0, width, tap, end):
    """Metal 1 from an end strip of a row to a tap strip."""
    x = row["strips"][0 if end == "left" else -1]
    d.box("m1", x - 0.13, min(tap, y0 + width - 1.0), x + 0.13, max(tap, y0 + 1.0))


def singles(lines, devices, x, y, kind, channel):
    """Single transistors side by side, each pin wired to its line."""
    for name, width, length, lvt, near, gate, far in devices:
        bottom = y if channel == "down" else y - 0.62 - length
        pins = d.column(x, bottom, width, length, kind, lvt, channel)
        for net, pin in ((near, "near"), (gate, "gate"), (far, "far")):
            lines.m1(net, *pins[pin])
        x += width + 1.4


def draw(path):
    mirror_finger = MIRROR_W / MIRROR_NF
    sink_finger = SINK_W / SINK_NF
    diode_finger = DIODE_W / DIODE_NF
    cascode_finger = CASCODE_W / CASCODE_NF

    # heights: lift resistor along the bottom, nmos above it, then the lines, then pmos in the well
    tap_low = 0.17
    res_x, res_y = 1.0, 1.5
    res_pitch = RES_W + 0.6
    tap_mid = res_y + LIFT_W + 1.09
    y_n = tap_mid + 1.08
    group_top = res_y + 3 * res_pitch + RES_W
    low_top = group_top + 1.07 + 0.62 + max(item[2] for item in LOWER)
    lines = Tracks(d, NETS, max(low_top, y_n + SINK_W / SINK_NF + 0.62) + 0.4)
    up_bottom = lines.top + 0.4
    y_p = lines.top + 1.0
    tap_high = y_p + UNIT_W + 1.08

    # lift resistor, its head at the east end up to its line
    lift = d.resistor(res_x, res_y, LIFT_W, LIFT_L, False)
    right = lift[1][2] + 1.0
    d.resistor_implants(res_x, res_y, lift[1][2] + 0.03, res_y + LIFT_W)
    d.box("m1", lift[0][0], tap_low, lift[0][2], lift[0][3])
    lines.m3("lift", (lift[1][0] + lift[1][2]) / 2, (lift[1][1] + lift[1][3]) / 2, "m1")

    # loop resistor between two dummies, on the west side, away from the lo buffer
    bars = [d.resistor(res_x, res_y + k * res_pitch, RES_W, RES_L, False) for k in (1, 2, 3)]
    d.resistor_implants(res_x, res_y, res_x + RES_L + 2 * 2.08, group_top)
    for heads in (bars[0], bars[2]):
        d.box("m1", heads[0][0], heads[0][1], heads[1][2], heads[1][3])
    d.box("m1", bars[0][0][0], bars[0][0][1], bars[0][0][2], bars[2][0][3])
    lines.m3("VDD", (bars[1][0][0] + bars[1][0][2]) / 2, (bars[1][0][1] + bars[1][0][3]) / 2, "m1")
    head = bars[1][1]
    lines.m3("sense", (head[0] + head[2]) / 2, (head[1] + head[3]) / 2, "m1")

    # loop mirror ABBA, the sink, then the cascode pair
    mirror = d.row(45.0, y_n, mirror_finger, ["pg", "pg", "VSS", "ng", "VSS", "pg", "pg"], ["pg"] + ["ng"] * 4 + ["pg"],
                   "ng", "none", ["pg", "VSS", "ng"], "n", True, MIRROR_L)
    strips, gates = shared_drains("rep", "ng", "VSS", SINK_NF // 2)
    sink = d.row(mirror["right"] + 1.0, y_n, sink_finger, strips, gates, "ng", "none", ["rep", "VSS"], "n", True, SINK_L)
    cascode = d.row(sink["right"] + 1.5, y_n, cascode_finger, ["rep", "rep", "dp", "rep", "rep"], ["rep", "casc", "casc", "rep"],
                    "casc", "none", ["dp", "rep"], "n", True, CASCODE_L)
    reference = d.row(cascode["right"] + 1.0, y_n, cascode_finger, ["lift", "lift", "casc", "lift", "lift"],
                      ["lift", "casc", "casc", "lift"], "casc", "none", ["casc", "lift"], "n", True, CASCODE_L)

    # their gate bars joined, each rail up to its line
    bar_y = mirror["bars"]["ng"][0]
    d.box("m1", mirror["bars"]["ng"][1] - 0.145, bar_y - 0.145, sink["bars"]["ng"][2] + 0.145, bar_y + 0.145)
    lines.m3("pg", 47.0, middle(mirror, "pg"), "m2")
    lines.m3("VSS", 49.0, middle(mirror, "VSS"), "m2")
    lines.m3("ng", 51.0, middle(mirror, "ng"), "m2")
    d.landing("m1", 51.0, bar_y)
    lines.m3("rep", 64.0, middle(sink, "rep"), "m2")
    lines.m3("VSS", 66.0, middle(sink, "VSS"), "m2")
    to_tap(sink, y_n, sink_finger, tap_mid, "left")
    bar_y = cascode["bars"]["casc"][0]
    d.box("m1", cascode["bars"]["casc"][1] - 0.145, bar_y - 0.145, reference["bars"]["casc"][2] + 0.145, bar_y + 0.145)
    lines.m3("dp", cascode["left"] + 0.45, middle(cascode, "dp"), "m2")
    lines.m3("rep", cascode["right"] - 0.45, middle(cascode, "rep"), "m2")
    x = reference["left"] + 0.55
    lines.m3("casc", x, middle(reference, "casc"), "m2")
    d.landing("m1", x, bar_y)
    lines.m3("lift", reference["right"] - 1.5, middle(reference, "lift"), "m2")

    # substrate taps, the lower one joined to the upper one at the east end
    d.tap_strip(0.5, right - 0.5, tap_low, "p")
    d.tap_strip(mirror["left"] - 1.5, right - 0.5, tap_mid, "p")
    d.box("m1", right - 0.8, tap_low, right - 0.5, tap_mid)

    singles(lines, LOWER, 1.5, low_top, "n", "up")
    singles(lines, UPPER, 30.0, up_bottom, "p", "down")

    # loop pmos: two copies, the unit diode, two copies, then the output diode and the cascode feeds
    strips, gates = shared_drains("ng", "pg", "sense", COPIES // 4)
    copies_left = d.row(58.5, y_p, UNIT_W, strips, gates, "none", "pg", ["ng", "sense"], "p", True, UNIT_L)
    unit = d.row(copies_left["right"] + 1.0, y_p, UNIT_W, ["VDD", "VDD", "pg", "pg"], ["VDD", "pg", "pg"],
                 "none", "pg", ["pg", "VDD"], "p", True, UNIT_L)
    copies_right = d.row(unit["right"] + 1.0, y_p, UNIT_W, strips, gates, "none", "pg", ["ng", "sense"], "p", True, UNIT_L)
    strips, gates = shared_drains("rep", "dp", "VDD", DIODE_NF // 2)
    diode = d.row(copies_right["right"] + 1.5, y_p, diode_finger, strips, gates, "none", "dp", ["rep", "VDD"], "p", False)
    feed = d.row(diode["right"] + 1.5, y_p, FEED_W, ["dp", "dp", "VDD", "casc", "casc"], ["dp", "pg", "pg", "casc"],
                 "none", "pg", ["dp", "VDD", "casc"], "p", True, FEED_L)

    bar_y = unit["bars"]["pg"][0]
    d.box("m1", copies_left["bars"]["pg"][1] - 0.145, bar_y - 0.145, copies_right["bars"]["pg"][2] + 0.145, bar_y + 0.145)
    for row in (copies_left, copies_right):
        lines.m3("ng", row["left"] + 1.5, middle(row, "ng"), "m2")
        lines.m3("sense", row["left"] + 3.5, middle(row, "sense"), "m2")
    x = unit["left"] + 2.0
    lines.m3("pg", x, middle(unit, "pg"), "m2")
    d.landing("m1", x, bar_y)
    lines.m3("VDD", x + 2.0, middle(unit, "VDD"), "m2")
    x = (diode["bars"]["dp"][1] + diode["bars"]["dp"][2]) / 2
    lines.m3("dp", x, diode["bars"]["dp"][0], "m1")
    lines.m3("rep", diode["right"] - 0.5, middle(diode, "rep"), "m2")
    for net, x in (("dp", 1.8), ("VDD", 4.8), ("casc", 7.8)):
        lines.m3(net, feed["left"] + x, middle(feed, net), "m2")
    lines.m3("pg", feed["bars"]["pg"][2] - 0.5, feed["bars"]["pg"][0], "m1")
    to_tap(unit, y_p, UNIT_W, tap_high, "left")
    to_tap(diode, y_p, diode_finger, tap_high, "left")

    # n-well with its tap
    d.tap_strip(29.0, feed["right"] + 0.6, tap_high, "n")
    d.box("nwell", 28.5, lines.top + 0.1, feed["right"] + 1.0, tap_high + 0.6)

    lines.draw(PORTS, 0.0, right)
    d.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/petfold_biasp.gds")
