"""Draws petfold_biasn from SKY130 layers: python3 layout/biasn.py [out.gds]"""

import sys

from draw import Drawing, Tracks, shared_drains

# device sizes, as in cells/petfold_biasn.spice
UNIT_W, UNIT_L = 10, 2
COPIES = 8
RES_W, RES_L = 1.41, 24
MIRROR_W, MIRROR_NF, MIRROR_L = 40, 4, 2
OUTPUT_W, OUTPUT_NF, OUTPUT_L = 560, 56, 2
DIODE_W, DIODE_NF = 7.5, 4

# single transistors: name, width, length, low threshold, near strip, gate, far strip
LOWER = [
    # start-up
    ("xsuinj", 0.42, 1, False, "pg", "det", "VSS"),
    ("xsudet", 0.5, 4, True, "det", "ng", "VSS"),
    ("xsuoff", 0.42, 0.15, False, "det", "PD", "VSS"),

    # power-down, output gate and clamp
    ("xpdn", 0.42, 0.15, False, "ng", "PD", "VSS"),
    ("xclamp", 0.42, 0.15, False, "VBN", "off", "VSS"),
    ("xtgn", 2, 0.15, True, "VBN", "on", "dn"),

    # mode decoding
    ("xinvpn", 0.42, 0.15, False, "pdb", "PD", "VSS"),
    ("xinven", 0.42, 0.15, False, "enb", "EN", "VSS"),
    ("xnorna", 0.42, 0.15, False, "on", "PD", "VSS"),
    ("xnornb", 0.42, 0.15, False, "on", "enb", "VSS"),
    ("xinvon", 0.42, 0.15, False, "off", "on", "VSS"),
]
UPPER = [
    ("xtgp", 2, 0.35, True, "dn", "off", "VBN"),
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
NETS = ["VSS", "sense", "ng", "pg", "dn", "VBN", "det", "PD", "EN", "enb", "pdb", "on", "off", "nor",
        "su1", "su2", "VDD"]
PORTS = ["VDD", "VSS", "EN", "PD", "VBN"]

d = Drawing("petfold_biasn")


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
    output_finger = OUTPUT_W / OUTPUT_NF
    diode_finger = DIODE_W / DIODE_NF

    # heights: nmos below the lines, pmos above them in the well
    tap_low = 0.17
    y_n = tap_low + 1.08
    res_x, res_y = 1.0, 1.5
    res_pitch = RES_W + 0.6
    res_length = RES_L + 2 * 2.08
    low_top = res_y + 2 * res_pitch + RES_W + 1.07 + 0.62 + max(item[2] for item in LOWER)
    lines = Tracks(d, NETS, max(low_top, y_n + UNIT_W + 0.62) + 0.4)
    up_bottom = lines.top + 0.4
    tap_one = up_bottom + 0.62 + max(item[2] for item in UPPER) + 1.08
    y_p1 = tap_one + 1.08
    tap_two = y_p1 + output_finger + 1.08
    y_p2 = tap_two + 1.08
    tap_three = y_p2 + output_finger + 1.08

    # loop nmos: four copies, the unit diode, four copies, then the output diode
    strips, gates = shared_drains("pg", "ng", "sense", COPIES // 4)
    copies_left = d.row(31.0, y_n, UNIT_W, strips, gates, "ng", "none", ["pg", "sense"], "n", True, UNIT_L)
    unit = d.row(copies_left["right"] + 1.0, y_n, UNIT_W, ["VSS", "VSS", "ng", "ng"], ["VSS", "ng", "ng"],
                 "ng", "none", ["ng", "VSS"], "n", True, UNIT_L)
    copies_right = d.row(unit["right"] + 1.0, y_n, UNIT_W, strips, gates, "ng", "none", ["pg", "sense"], "n", True, UNIT_L)
    strips, gates = shared_drains("dn", "dn", "VSS", DIODE_NF // 2)
    diode = d.row(copies_right["right"] + 1.5, y_n, diode_finger, strips, gates, "dn", "none", ["dn", "VSS"], "n", True)

    # their gate bars joined over the row, each rail up to its line
    bar_y = unit["bars"]["ng"][0]
    d.box("m1", copies_left["bars"]["ng"][1] - 0.145, bar_y - 0.145, copies_right["bars"]["ng"][2] + 0.145, bar_y + 0.145)
    for row, x in ((copies_left, copies_left["left"] + 2.0), (copies_right, copies_right["left"] + 2.5)):
        lines.m3("pg", x, middle(row, "pg"), "m2")
        lines.m3("sense", x + 2.0, middle(row, "sense"), "m2")
    x = unit["left"] + 2.7
    lines.m3("ng", x, middle(unit, "ng"), "m2")
    d.landing("m1", x, bar_y)
    lines.m3("VSS", x + 2.0, middle(unit, "VSS"), "m2")
    x = (diode["bars"]["dn"][1] + diode["bars"]["dn"][2]) / 2
    lines.m3("dn", x, middle(diode, "dn"), "m2")
    d.landing("m1", x, diode["bars"]["dn"][0])
    to_tap(unit, y_n, UNIT_W, tap_low, "left")
    to_tap(diode, y_n, diode_finger, tap_low, "left")
    d.tap_strip(0.5, diode["right"] + 1.0, tap_low, "p")

    # loop resistor between two dummies, on the west side, away from the lo buffer
    bars = [d.resistor(res_x, res_y + k * res_pitch, RES_W, RES_L, False) for k in range(3)]
    d.resistor_implants(res_x, res_y, res_x + res_length, res_y + 2 * res_pitch + RES_W)
    for heads in (bars[0], bars[2]):
        d.box("m1", heads[0][0], heads[0][1], heads[1][2], heads[1][3])
    d.box("m1", bars[0][0][0], tap_low, bars[0][0][2], bars[2][0][3])
    head = bars[1][1]
    lines.m3("sense", (head[0] + head[2]) / 2, (head[1] + head[3]) / 2, "m1")

    singles(lines, LOWER, 1.5, low_top, "n", "up")
    singles(lines, UPPER, 30.0, up_bottom, "p", "down")

    # output copy in two rows, the lower one with the loop mirror (ABBA) between two parts of it
    outer = 5
    strips, gates = shared_drains("dn", "pg", "VDD", outer)
    output_width = len(gates) * (OUTPUT_L + 0.33) + 0.29
    mirror_strips, mirror_gates = ["VDD", "VDD"], ["VDD"]
    for k in range(MIRROR_NF):
        mirror_strips += ["ng" if k % 4 in (0, 3) else "pg", "VDD"]
        mirror_gates += ["pg", "pg"]
    mirror_strips, mirror_gates = mirror_strips + ["VDD"], mirror_gates + ["VDD"]
    mirror_width = len(mirror_gates) * (MIRROR_L + 0.33) + 0.29
    strips_two, gates_two = shared_drains("dn", "pg", "VDD", OUTPUT_NF // 2 - 2 * outer)
    width_two = len(gates_two) * (OUTPUT_L + 0.33) + 0.29
    left = 1.0 + (width_two - 2 * output_width - mirror_width - 2.0) / 2
    part_left = d.row(left, y_p1, output_finger, strips, gates, "none", "pg", ["VDD", "dn"], "p", True, OUTPUT_L)
    mirror = d.row(part_left["right"] + 1.0, y_p1, mirror_finger, mirror_strips, mirror_gates, "none", "pg",
                   ["ng", "VDD", "pg"], "p", True, MIRROR_L)
    part_right = d.row(mirror["right"] + 1.0, y_p1, output_finger, strips, gates, "none", "pg", ["VDD", "dn"], "p", True, OUTPUT_L)
    part_two = d.row(1.0, y_p2, output_finger, strips_two, gates_two, "none", "pg", ["VDD", "dn"], "p", True, OUTPUT_L)
    right = part_two["right"] + 1.0

    # the lower row's gate bars joined on metal 2, then every rail and bar to its line
    bar_y = mirror["bars"]["pg"][0]
    for row in (part_left, mirror, part_right):
        _, first, last = row["bars"]["pg"]
        d.via_stack("m1", "m2", first - 0.145, bar_y - 0.2, last + 0.145, bar_y + 0.2)
    d.box("m2", part_left["bars"]["pg"][1] - 0.145, bar_y - 0.145, part_right["bars"]["pg"][2] + 0.145, bar_y + 0.145)
    lines.m3("pg", 20.0, bar_y, "m2")
    for row, x in ((part_left, 10.0), (part_right, part_right["left"] + 4.0)):
        lines.m3("dn", x, middle(row, "dn"), "m2")
    for net, x in (("ng", 38.0), ("pg", 40.0), ("VDD", 42.0)):
        lines.m3(net, x, middle(mirror, net), "m2")
    lines.m3("pg", 78.0, part_two["bars"]["pg"][0], "m1")
    lines.m3("dn", 82.0, middle(part_two, "dn"), "m2")
    for row in (part_left, mirror, part_right):
        to_tap(row, y_p1, mirror_finger, tap_one, "left")
        to_tap(row, y_p1, mirror_finger, tap_two, "right")
    to_tap(part_two, y_p2, output_finger, tap_two, "left")
    to_tap(part_two, y_p2, output_finger, tap_three, "right")

    # n-well with its taps
    for y in (tap_one, tap_two, tap_three):
        d.tap_strip(0.5, right - 0.5, y, "n")
    d.box("nwell", 0.0, up_bottom - 0.4, right, tap_three + 0.6)

    lines.draw(PORTS, 0.0, right)
    d.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/petfold_biasn.gds")
