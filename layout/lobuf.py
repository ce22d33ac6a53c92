"""Draws petfold_lobuf from SKY130 layers: python3 layout/lobuf.py [out.gds]"""

import math
import sys

from draw import LAYERS, Drawing, snap

# thick-oxide and native markers of nfet_03v3_nvt
LAYERS.update({"hvi": (75, 20), "lvid": (81, 60)})

# device sizes, as in cells/petfold_lobuf.spice
LENGTH = 0.15
PAIR_FINGER, PAIR_NF = 2.0, 2
TAIL_FINGER, TAIL_NF = 8.5, 2
TAIL_SWITCH_FINGER, TAIL_SWITCH_NF = 2.0, 2
CHAIN_N = 1.5
STAGE2_P = 8.25
HEAD_W = 33
PULL_DOWN_W = 0.42
STAGE5_P, STAGE5_NF = 4.5, 1
STAGE6_P, STAGE6_NF = 4.5, 2
STAGE3_P, STAGE3_NF = 6.0, 4
LOGIC_N, LOGIC_P = 0.42, 0.84
INPUT_CAP = 10
STAGE2_N_CAP = 5
STAGE2_P_CAP = 6
COUPLING_CAP = 6
DECOUPLING_CAP = 11
GATE_RES_W, GATE_RES_L = 0.69, 40
TIE_RES_W, TIE_RES_L = 0.35, 60
LOAD_RES_W, LOAD_RES_L = 0.69, 9.5
STAGE2_RES_W, STAGE2_RES_L = 0.35, 40
LINE_RES_W, LINE_RES_L = 0.35, 14.5
# the long bias resistors are drawn as series pieces of this length
SEGMENT = 20

# vlodc replica and its start-up
COPY_N_W, COPY_N_NF, COPY_N_L = 8, 2, 0.15
COPY_P_W, COPY_P_NF, COPY_P_L = 10, 2, 0.15
CASCODE_W, CASCODE_NF, CASCODE_L = 48, 12, 0.15
MIRROR_W, MIRROR_NF, MIRROR_L = 32, 8, 0.5
SWITCH_W, SWITCH_NF, SWITCH_L = 16, 4, 0.15
TARGET_W, TARGET_NF, TARGET_L = 13.5, 3, 0.8
LIFT_RES_W, LIFT_RES_L = 1.41, 1.5
PULL_UP_L, DETECT_L, INJECT_L = 4, 1, 0.5

HEAD = 2.08
GAP = 2.0
BREAK = 1.2


class Half:
    """Draws one half of the mirrored paths: the P side as given, the N side reflected about x = 0."""

    def __init__(self, drawing, sign):
        self.d, self.sign = drawing, sign

    def span(self, x1, x2):
        return sorted((self.sign * x1, self.sign * x2))

    def box(self, layer, x1, y1, x2, y2):
        left, right = self.span(x1, x2)
        self.d.box(layer, left, y1, right, y2)

    def cut_array(self, layer, x1, y1, x2, y2, size, space):
        left, right = self.span(x1, x2)
        self.d.cut_array(layer, left, y1, right, y2, size, space)

    def via_stack(self, lower, upper, x1, y1, x2, y2):
        left, right = self.span(x1, x2)
        self.d.via_stack(lower, upper, left, y1, right, y2)

    def tap_box(self, x1, y1, x2, y2, kind):
        left, right = self.span(x1, x2)
        self.d.tap_box(left, y1, right, y2, kind)

    def label(self, metal, name, x, y):
        self.d.label(metal, name, self.sign * x, y)

    def mim(self, x1, y1, size):
        left, _ = self.span(x1, x1 + size)
        self.d.mim(left, y1, size)

    def resistor(self, x, y, width, length):
        """A vertical res_high_po from its lower left corner; returns the lower and upper heads."""
        left, _ = self.span(x, x + width)
        heads = self.d.resistor(left, y, width, length, True)
        if self.sign > 0:
            return heads
        return [(-head[2], head[1], -head[0], head[3]) for head in heads]


def cuts(pen, layer, x1, y1, x2, y2, size, space):
    """Cuts of one size centred in a rectangle, as many as fit, each on the 5 nm grid at an exact pitch."""
    pitch = size + space
    columns = max(1, math.floor((x2 - x1 + space) / pitch + 1e-6))
    rows = max(1, math.floor((y2 - y1 + space) / pitch + 1e-6))
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            pen.box(layer, x, y, x + size, y + size)


def tap(pen, x1, x2, y, kind):
    """A tap strip 0.34 high contacted up to metal 1."""
    y1, y2 = y - 0.17, y + 0.17
    pen.box("tap", x1, y1, x2, y2)
    pen.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(pen, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    pen.box("li", x1, y1, x2, y2)
    cuts(pen, "mcon", x1 + 0.12, y1 + 0.1, x2 - 0.12, y2 - 0.1, 0.17, 0.19)
    pen.box("m1", x1, y1, x2, y2)


def strip(pen, x, y1, y2):
    """Contacts of one source or drain strip, up to metal 1, over the diffusion from y1 to y2."""
    licons = max(1, math.floor((y2 - y1 - 0.24 + 0.17) / 0.34))
    bottom = (y1 + y2 - licons * 0.34 + 0.17) / 2
    top = bottom + licons * 0.34 - 0.17
    cuts(pen, "licon", x - 0.085, bottom, x + 0.085, top, 0.17, 0.17)
    pen.box("li", x - 0.085, min(bottom - 0.08, y1), x + 0.085, max(top + 0.08, y2))
    cuts(pen, "mcon", x - 0.085, bottom, x + 0.085, top, 0.17, 0.19)
    pen.box("m1", x - 0.13, min(bottom - 0.06, y1 + 0.05), x + 0.13, max(top + 0.06, y2 - 0.05))


def device(pen, x0, y, width, kind, fingers, length=LENGTH, lvt=False, spread=None):
    """Fingers side by side with vertical gates from the strip centred at x0; spread moves the strips
    after the given gates further on. Returns the strip x and gate x lists."""
    strips, gates = [x0], []
    for i in range(fingers):
        gates.append(strips[-1] + 0.165)
        strips.append(strips[-1] + length + 0.33 + (spread or {}).get(i, 0))
    pen.box("diff", x0 - 0.145, y, strips[-1] + 0.145, y + width)
    pen.box("nsdm" if kind == "n" else "psdm", x0 - 0.27, y - 0.125, strips[-1] + 0.27, y + width + 0.125)
    if lvt:
        pen.box("lvtn", x0 - 0.325, y - 0.18, strips[-1] + 0.325, y + width + 0.18)
    for x in strips:
        strip(pen, x, y, y + width)
    for x in gates:
        pen.box("poly", x, y - 0.13, x + length, y + width + 0.13)
    return strips, gates


def gate_bar(pen, gates, length, edge, track, reach=None):
    """Contacts the listed gates on a horizontal bar at height track, the poly drawn from edge (a diffusion
    edge) to the bar; the local interconnect of the bar runs on to x = reach where given."""
    centres = [x + length / 2 for x in gates]
    for x in gates:
        pen.box("poly", x, min(edge, track), x + length, max(edge, track))
    pen.box("poly", centres[0] - 0.165, track - 0.135, centres[-1] + 0.165, track + 0.135)
    for c in centres:
        pen.box("licon", c - 0.085, track - 0.085, c + 0.085, track + 0.085)
    low, high = centres[0] - 0.165, centres[-1] + 0.165
    if reach is not None:
        low, high = min(low, reach - 0.085), max(high, reach + 0.085)
    pen.box("li", low, track - 0.085, high, track + 0.085)


def pad(pen, x, y, upper="m1"):
    """An mcon from local interconnect to metal 1 at (x, y), carried on up to metal 2 or 3."""
    pen.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    pen.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    pen.box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if upper != "m1":
        pen.via_stack("m1", upper, x - 0.25, y - 0.25, x + 0.25, y + 0.25)



def inverter(pen, x0, fingers, width_p, y_nt, y_pb, x_in, tracks):
    """One chain stage, nmos below and pmos above with shared gates contacted on the middle track;
    the input arrives on metal 1 at x_in. Returns the strip x list."""
    strips, gates = device(pen, x0, y_nt - CHAIN_N, CHAIN_N, "n", fingers, lvt=True)
    device(pen, x0, y_pb, width_p, "p", fingers)
    gate_bar(pen, gates, LENGTH, y_nt, tracks[1], reach=x_in)
    gate_bar(pen, gates, LENGTH, y_pb, tracks[1])
    pad(pen, x_in, tracks[1])
    for x in strips[1::2]:
        pen.box("m1", x - 0.13, y_nt - CHAIN_N + 0.05, x + 0.13, y_pb + width_p - 0.05)
    return strips


def rails_to_taps(pen, strips, y_low, y_high, tap_low, tap_high):
    """Source strips joined to the p-tap below (from y_low) or the n-tap above (from y_high)."""
    for x in strips:
        if tap_low is not None:
            pen.box("li", x - 0.085, tap_low, x + 0.085, y_low + 0.2)
            pen.box("m1", x - 0.13, tap_low, x + 0.13, y_low + 0.2)
        if tap_high is not None:
            pen.box("li", x - 0.085, y_high - 0.2, x + 0.085, tap_high)
            pen.box("m1", x - 0.13, y_high - 0.2, x + 0.13, tap_high)


def chain(pen, y_tap, inner):
    """The split-bias stage, both pre-drivers and the last stage of one side, from the outer end to
    x = inner. Returns the places where the chain meets its wiring."""
    y_nb = y_tap + 0.6
    y_nt = y_nb + CHAIN_N
    y_pb = y_nt + GAP
    tracks = [y_nt + 0.485, y_nt + 0.985, y_nt + 1.485]
    y_ntap = y_pb + max(STAGE2_P, STAGE3_P, STAGE5_P, STAGE6_P) + 0.6

    # widths of the stages from the axis outward
    pitch = LENGTH + 0.33
    span3 = STAGE3_NF * pitch
    span6 = STAGE6_NF * pitch
    span5 = STAGE5_NF * pitch
    s3 = inner - 0.145 - span3
    s6 = s3 - BREAK - 0.29 - span6
    s5 = s6 - BREAK - 0.29 - span5
    spread = 0.3
    s2 = s5 - BREAK - 0.29 - 3 * pitch - spread

    # split-bias stage: head switch and pull-down on ONB, then the split pair; each side draws half
    # of the head switch in two fingers
    assert HEAD_W == 2 * 2 * STAGE2_P
    head_strips, head_gates = device(pen, s2, y_pb, STAGE2_P, "p", 3, spread={1: spread})
    pull_strips, pull_gates = device(pen, s2, y_nt - PULL_DOWN_W, PULL_DOWN_W, "n", 1)
    pair_strips, pair_gates = device(pen, head_strips[2], y_nt - CHAIN_N, CHAIN_N, "n", 1, lvt=True)
    pen.box("nsdm", pull_strips[0] - 0.27, y_nt - CHAIN_N - 0.125, pair_strips[1] + 0.27, y_nt + 0.125)
    x_pad = s2 - 0.75
    gate_bar(pen, pull_gates, LENGTH, y_nt, tracks[1])
    gate_bar(pen, head_gates[:2], LENGTH, y_pb, tracks[1], reach=x_pad)
    gate_bar(pen, pair_gates, LENGTH, y_nt, tracks[0], reach=x_pad)
    gate_bar(pen, head_gates[2:], LENGTH, y_pb, tracks[2], reach=x_pad)
    for y in tracks:
        pad(pen, x_pad, y)
        pen.box("m1", x_pad - 0.16, y - 0.145, x_pad + 0.16, y + 0.145)
        pen.box("via1", x_pad - 0.075, y - 0.075, x_pad + 0.075, y + 0.075)
        pen.box("m2", x_pad - 0.16, y - 0.13, x_pad + 0.16, y + 0.13)
    b2 = head_strips[3]
    pen.box("m1", pull_strips[0] - 0.13, y_nt - PULL_DOWN_W + 0.05, pull_strips[0] + 0.13, tracks[0] + 0.13)
    pen.box("m1", pull_strips[0] - 0.13, tracks[0] - 0.13, b2 + 0.13, tracks[0] + 0.13)
    pen.box("m1", b2 - 0.13, y_nt - CHAIN_N + 0.05, b2 + 0.13, y_pb + STAGE2_P - 0.05)
    for x in (head_strips[0], head_strips[2]):
        pen.box("via1", x - 0.075, y_pb + 0.475, x + 0.075, y_pb + 0.625)
    # both halves of the head switch feed one node, so its rail runs on to the axis
    pen.box("m2", head_strips[0] - 0.2, y_pb + 0.42, 0, y_pb + 0.68)
    rails_to_taps(pen, [pull_strips[1]], y_nt - PULL_DOWN_W, None, y_tap, None)
    rails_to_taps(pen, [pair_strips[0]], y_nt - CHAIN_N, None, y_tap, None)
    rails_to_taps(pen, [head_strips[1]], None, y_pb + STAGE2_P, None, y_ntap)

    # pre-drivers and last stage, each fed on metal 1 from the drains of the one before
    stages = [(s5, STAGE5_NF, STAGE5_P), (s6, STAGE6_NF, STAGE6_P), (s3, STAGE3_NF, STAGE3_P)]
    previous = [b2]
    for x0, fingers, width in stages:
        x_in = x0 - 0.145 - BREAK / 2
        pen.box("m1", previous[0] - 0.13, tracks[1] - 0.15, x_in + 0.15, tracks[2] + 0.15)
        strips = inverter(pen, x0, fingers, width, y_nt, y_pb, x_in, tracks)
        rails_to_taps(pen, strips[0::2], y_nt - CHAIN_N, y_pb + width, y_tap, y_ntap)
        previous = strips[1::2]
    pen.box("npc", x_pad - 0.2, tracks[0] - 0.185, inner, tracks[2] + 0.185)
    x_out = inner + 0.1
    pen.box("m1", previous[0] - 0.13, tracks[1] - 0.15, x_out + 0.25, tracks[2] + 0.15)
    pen.via_stack("m1", "m3", x_out - 0.25, tracks[2] - 0.35, x_out + 0.25, tracks[2] + 0.15)
    return {"left": x_pad - 0.3, "tracks": tracks, "out": x_out, "ntap": y_ntap, "nwell": y_pb - 0.9,
            "top": y_ntap + 0.17}



def stack_at(pen, lower, upper, x, y):
    """A via stack centred at (x, y); from metal 2 its landing is narrow enough for lines 0.5 apart."""
    if lower == "m2":
        pen.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        pen.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        pen.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if upper == "m4":
            pen.via_stack("m3", "m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        return
    pen.via_stack(lower, upper, x - 0.25, y - 0.25, x + 0.25, y + 0.25)



def via1_pad(pen, x, y):
    """An mcon pad carried up to metal 2 by one via, small enough for tracks 0.5 apart."""
    pad(pen, x, y)
    pen.box("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    pen.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    pen.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def pair_band(pen, y_tap):
    """Tail switch, tail source and one device of the input pair, from the axis outward."""
    pitch = LENGTH + 0.33
    y_switch = y_tap + 0.6
    y_tail = y_switch + TAIL_SWITCH_FINGER + 1.5
    y_pair = y_tail + TAIL_FINGER + 0.6
    tracks = {"on": y_switch + TAIL_SWITCH_FINGER + 0.485, "vbn": y_tail - 0.485, "gp": y_pair + PAIR_FINGER + 0.485}

    # both shared devices are symmetric in themselves, so the N side redraws the same shapes
    switch_strips, switch_gates = device(pen, -pitch, y_switch, TAIL_SWITCH_FINGER, "n", TAIL_SWITCH_NF)
    tail_strips, tail_gates = device(pen, -pitch, y_tail, TAIL_FINGER, "n", TAIL_NF, lvt=True)
    x_end = pitch + 0.145 + 0.5
    x_bias = x_end + 0.475
    gate_bar(pen, switch_gates, LENGTH, y_switch + TAIL_SWITCH_FINGER, tracks["on"], reach=-x_end)
    gate_bar(pen, tail_gates, LENGTH, y_tail, tracks["vbn"], reach=-x_bias)
    gate_bar(pen, tail_gates, LENGTH, y_tail, tracks["vbn"], reach=x_bias)
    rails_to_taps(pen, [0], y_switch, None, y_tap, None)
    pen.box("npc", -x_bias - 0.2, tracks["on"] - 0.185, 0, tracks["vbn"] + 0.185)
    for x in (-pitch, pitch):
        pen.box("m1", x - 0.13, y_switch + 0.05, x + 0.13, y_tail + TAIL_FINGER - 0.05)
    y_bridge = (y_switch + TAIL_SWITCH_FINGER + y_tail) / 2
    pen.box("m1", -pitch - 0.13, y_bridge - 0.15, 0, y_bridge + 0.15)
    pen.box("m1", -0.13, y_tail + 0.05, 0.13, y_pair + 0.35)
    pen.box("nsdm", -pitch - 0.27, y_tail + TAIL_FINGER, 0, y_pair)
    pen.box("lvtn", -0.805, y_tail + TAIL_FINGER, 0, y_pair)

    # one pair device, its tail strip beside the axis
    x_inner = -0.135 - 0.145
    pair_strips, pair_gates = device(pen, x_inner - PAIR_NF * pitch, y_pair, PAIR_FINGER, "n", PAIR_NF, lvt=True)
    x_gate = pair_strips[0] - 0.145 - 0.5
    pen.box("nsdm", x_inner, y_pair - 0.125, 0, y_pair + PAIR_FINGER + 0.125)
    gate_bar(pen, pair_gates, LENGTH, y_pair + PAIR_FINGER, tracks["gp"], reach=x_gate)
    pen.box("npc", pair_gates[0] - 0.11, tracks["gp"] - 0.185, pair_gates[-1] + LENGTH + 0.11, tracks["gp"] + 0.185)
    pen.box("m1", x_inner - 0.13, y_pair + 0.05, 0.0, y_pair + 0.35)
    rail = (y_pair + 0.1, y_pair + 0.85), (y_pair + 1.15, y_pair + 1.9)
    pen.box("m2", pair_strips[0] - 0.13, rail[0][0], 0.0, rail[0][1])
    for x in pair_strips[0::2]:
        pen.cut_array("via1", x - 0.075, rail[0][0] + 0.055, x + 0.075, rail[0][1] - 0.055, 0.15, 0.17)
    pen.cut_array("via1", pair_strips[1] - 0.075, rail[1][0] + 0.055, pair_strips[1] + 0.075, rail[1][1] - 0.055, 0.15, 0.17)
    return {"on": (-x_end, tracks["on"]), "vbn": (-x_bias, tracks["vbn"]), "gp": (x_gate, tracks["gp"]),
            "dp": (pair_strips[1] - 0.13, rail[1]), "top": tracks["gp"] + 0.3, "tail_top": y_tail + TAIL_FINGER,
            "switch": (y_switch, y_switch + TAIL_SWITCH_FINGER), "tail": (y_tail, y_tail + TAIL_FINGER)}



def implants(pen, x1, y1, x2, y2):
    """Implants over a group of high-resistance poly bodies, at least as wide as the rpm rule."""
    grow = max(0.29, (1.3 - min(x2 - x1, y2 - y1)) / 2)
    pen.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    pen.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    pen.box("rpm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)


def bank(pen, x_inner, levels):
    """The bias resistors of one side in one vertical bank, top-aligned at the near lines, whose
    heights are levels (dp, a2n, vbn, a2p, vbp); the far lines (cm, gp, vdd) run at the bottom."""
    # the joints below are placed for two pieces of each split-bias and gate resistor and three of the tie
    assert STAGE2_RES_L == 2 * SEGMENT and GATE_RES_L == 2 * SEGMENT and TIE_RES_L == 3 * SEGMENT
    pieces = [("a2n", STAGE2_RES_W, SEGMENT, "j0"), ("vbn", STAGE2_RES_W, SEGMENT, "j0"),
              ("a2p", STAGE2_RES_W, SEGMENT, "j1"), ("vbp", STAGE2_RES_W, SEGMENT, "j1"),
              ("dp", LOAD_RES_W, LOAD_RES_L, "vdd"),
              ("dp", TIE_RES_W, SEGMENT, "j2"), ("j3", TIE_RES_W, SEGMENT, "j2"), ("j3", TIE_RES_W, SEGMENT, "cm"),
              ("j4", GATE_RES_W, SEGMENT, "cm"), ("j4", GATE_RES_W, SEGMENT, "gp")]
    y_top = levels["vbp"] + 0.2
    y_bottom = y_top - SEGMENT - 2 * HEAD
    far = {"cm": y_bottom + 0.45, "gp": y_bottom + 0.95, "vdd": y_bottom + 1.45}
    heads, x = {}, x_inner
    for near, width, length, other in pieces:
        x -= width
        low, high = pen.resistor(x, y_top - length - 2 * HEAD, width, length)
        pen.box("m1", high[0], levels["dp"] - 0.2, high[2], high[3])
        heads.setdefault(near, []).append(high)
        heads.setdefault(other, []).append(low)
        x -= 0.6
    implants(pen, x + 0.6, y_bottom, x_inner, y_top)

    # series joints and the load's supply wire
    for net in ("j0", "j1", "j2", "j3", "j4"):
        first, second = heads[net]
        pen.box("m1", min(first[0], second[0]), max(first[1], second[1]), max(first[2], second[2]), min(first[3], second[3]))
    supply = heads["vdd"][0]
    pen.box("m1", supply[0], y_bottom + 0.03, supply[2], supply[3])
    heads["vdd"] = [(supply[0], y_bottom + 0.03, supply[2], supply[1])]

    # a via on each head under the line of its net
    for net, y in list(levels.items()) + list(far.items()):
        for head in heads.get(net, []):
            centre = (head[0] + head[2]) / 2
            pen.box("via1", centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
    return {"outer": x + 0.6, "bottom": y_bottom, "top": y_top, "far": far, "heads": heads}



def input_cap(pen, x_inner, far, y_far):
    """Input capacitor of one side outside the bank: bottom plate to gp on the far line, top plate out to
    the edge."""
    y_in = y_far - 0.5
    pen.mim(x_inner - INPUT_CAP, y_in, INPUT_CAP)
    tab = x_inner + 0.8
    pen.box("m3", x_inner, far["gp"] - 0.25, tab + 0.25, far["gp"] + 0.25)
    stack_at(pen, "m2", "m3", tab, far["gp"])
    edge = x_inner - INPUT_CAP - 0.3
    pen.box("m4", edge, y_in + 3.5, x_inner - INPUT_CAP + 1.0, y_in + 6.5)
    return {"edge": edge, "lo": (edge, y_in + 5.0), "gp": tab}


def split_caps(pen, x_right, y_top):
    """Split-bias capacitors of one side on one bottom plate, which is the pair output: the N capacitor
    below, the P capacitor above, both ending at x_right and the plate ending at y_top. Returns the
    plate and both top plates."""
    y_p = y_top - 0.3 - STAGE2_P_CAP
    y_n = y_p - 0.84 - STAGE2_N_CAP
    y_bottom = y_n - 0.3
    pen.mim(x_right - STAGE2_N_CAP, y_n, STAGE2_N_CAP)
    pen.mim(x_right - STAGE2_P_CAP, y_p, STAGE2_P_CAP)
    left = x_right - max(STAGE2_N_CAP, STAGE2_P_CAP) - 0.3
    top = y_p + STAGE2_P_CAP + 0.3
    pen.box("m3", left, y_bottom, x_right + 0.3, top)
    return {"left": left, "right": x_right + 0.3, "bottom": y_bottom, "top": top,
            "a2n": (x_right - STAGE2_N_CAP + 0.2, y_n + 0.2, x_right - 0.2, y_n + STAGE2_N_CAP - 0.2),
            "a2p": (x_right - STAGE2_P_CAP + 0.2, y_p + 0.2, x_right - 0.2, y_p + STAGE2_P_CAP - 0.2)}



def logic(d, x0, y_tap):
    """Enable decode, ON = EN and not PD, as one row of gates between a p-tap and an n-tap.
    EN and PD arrive on metal 2 at the left end; returns the places of ON and ONB."""
    y_nb = y_tap + 0.6
    y_nt = y_nb + LOGIC_N
    y_pb = y_nt + GAP
    tracks = [y_nt + 0.485, y_nt + 0.985, y_nt + 1.485]
    y_ntap = y_pb + LOGIC_P + 0.6
    pitch = LENGTH + 0.33

    # inverter on EN
    x_pad = x0 - 0.75
    n0, g0 = device(d, x0, y_nb, LOGIC_N, "n", 1)
    p0, _ = device(d, x0, y_pb, LOGIC_P, "p", 1)
    gate_bar(d, g0, LENGTH, y_nt, tracks[1], reach=x_pad)
    gate_bar(d, g0, LENGTH, y_pb, tracks[1])
    d.box("m1", n0[1] - 0.13, y_nb + 0.05, n0[1] + 0.13, y_pb + LOGIC_P - 0.05)

    # nor of enb and PD: parallel nmos, series pmos
    x1 = n0[1] + 0.29 + BREAK
    n1, g1 = device(d, x1, y_nb, LOGIC_N, "n", 2)
    p1, _ = device(d, x1, y_pb, LOGIC_P, "p", 2)
    gate_bar(d, g1[:1], LENGTH, y_nt, tracks[2], reach=n0[1])
    gate_bar(d, g1[:1], LENGTH, y_pb, tracks[2])
    pad(d, n0[1], tracks[2])
    gate_bar(d, g1[1:], LENGTH, y_nt, tracks[0], reach=x_pad)
    gate_bar(d, g1[1:], LENGTH, y_pb, tracks[0])
    for y in tracks[:2]:
        via1_pad(d, x_pad, y)
    d.box("m1", n1[0] - 0.13, y_nb + 0.05, n1[0] + 0.13, tracks[0] + 0.38)
    d.box("m1", n1[2] - 0.13, y_nb + 0.05, n1[2] + 0.13, y_pb + LOGIC_P - 0.05)
    d.box("m1", n1[0] - 0.13, tracks[0] + 0.12, n1[2] + 0.13, tracks[0] + 0.38)

    # inverter on ON
    x2 = n1[2] + 0.29 + BREAK
    n2, g2 = device(d, x2, y_nb, LOGIC_N, "n", 1)
    p2, _ = device(d, x2, y_pb, LOGIC_P, "p", 1)
    gate_bar(d, g2, LENGTH, y_nt, tracks[1], reach=n1[2])
    gate_bar(d, g2, LENGTH, y_pb, tracks[1])
    pad(d, n1[2], tracks[1])
    d.box("m1", n2[1] - 0.13, y_nb + 0.05, n2[1] + 0.13, y_pb + LOGIC_P - 0.05)

    rails_to_taps(d, [n0[0], n1[1], n2[0]], y_nb, None, y_tap, None)
    rails_to_taps(d, [p0[0], p1[0], p2[0]], None, y_pb + LOGIC_P, None, y_ntap)
    d.box("npc", x_pad - 0.2, tracks[0] - 0.185, n2[1], tracks[2] + 0.185)
    return {"en": (x_pad, tracks[1]), "pd": (x_pad, tracks[0]), "on": n1[2], "onb": n2[1], "tracks": tracks,
            "ntap": y_ntap, "nwell": y_pb - 0.9, "right": n2[1] + 0.145, "left": x_pad - 0.3, "p": (y_pb, y_pb + LOGIC_P)}


def start_up(d, x0, y_tap):
    """Replica start-up: weak pull-up and ONB switch on det, the vlodc detector and the injector.
    Returns the places of ONB, vlodc and top."""
    y_nb = y_tap + 0.6
    y_nt = y_nb + LOGIC_N
    y_pb = y_nt + GAP
    tracks = [y_nt + 0.485, y_nt + 0.985, y_nt + 1.485]
    y_ntap = y_pb + LOGIC_P + 0.6

    x_pad = x0 - 0.75
    pull, pull_gate = device(d, x0, y_pb, LOGIC_N, "p", 1, length=PULL_UP_L)
    det = pull[1]
    off, off_gate = device(d, det - LENGTH - 0.33, y_nb, LOGIC_N, "n", 1)
    gate_bar(d, pull_gate, PULL_UP_L, y_pb, tracks[1], reach=x_pad)
    gate_bar(d, off_gate, LENGTH, y_nt, tracks[1])
    x_detect = det + 0.89
    detect, detect_gate = device(d, x_detect, y_nb, LOGIC_N, "n", 1, length=DETECT_L, lvt=True)
    gate_bar(d, detect_gate, DETECT_L, y_nt, tracks[0], reach=x_pad)
    x_inject = detect[1] + 0.89
    inject, inject_gate = device(d, x_inject, y_nb, LOGIC_N, "n", 1, length=INJECT_L)
    gate_bar(d, inject_gate, INJECT_L, y_nt, tracks[1], reach=detect[0])
    pad(d, detect[0], tracks[1])
    for y in tracks[:2]:
        via1_pad(d, x_pad, y)
    d.box("m1", det - 0.13, y_nb + 0.05, det + 0.13, y_pb + LOGIC_N - 0.05)
    d.box("m1", det - 0.13, tracks[1] - 0.15, detect[0] + 0.13, tracks[2] + 0.15)
    d.box("m1", detect[0] - 0.13, y_nb + 0.05, detect[0] + 0.13, tracks[2] + 0.15)
    d.box("m1", inject[1] - 0.13, y_nb + 0.05, inject[1] + 0.13, tracks[2] + 0.15)
    d.box("m1", inject[1] - 0.13, tracks[2] - 0.25, inject[1] + 0.7, tracks[2] + 0.25)

    d.box("nsdm", off[0] - 0.27, y_nb - 0.125, inject[1] + 0.27, y_nt + 0.125)
    rails_to_taps(d, [off[0], detect[1], inject[0]], y_nb, None, y_tap, None)
    rails_to_taps(d, [pull[0]], None, y_pb + LOGIC_N, None, y_ntap)
    # npc reaches 0.1 um past the injector's gate contact (licon.15), the last poly contact of the row
    d.box("npc", x_pad - 0.2, tracks[0] - 0.185, inject_gate[-1] + INJECT_L / 2 + 0.185, tracks[2] + 0.185)
    return {"onb": (x_pad, tracks[1]), "vlodc": (x_pad, tracks[0]), "top": (inject[1] + 0.45, tracks[2]),
            "ntap": y_ntap, "nwell": y_pb - 0.9, "right": inject[1] + 1.0, "left": x_pad - 0.3}


def unit_row(nets, fingers):
    """Strips and gates of one device for mos_row: source and drain alternate, a shorted dummy at each end."""
    source, drain, gate = nets
    inner = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return [inner[0]] + inner + [inner[-1]], [inner[0]] + [gate] * fingers + [inner[-1]]


def mirror_row(fingers):
    """Diode and output of the replica mirror, one finger of each in turn between supply strips."""
    inner = ["VDD" if k % 2 == 0 else ("top" if k % 4 == 1 else "cas") for k in range(2 * fingers + 1)]
    return [inner[0]] + inner + [inner[-1]], ["VDD"] + ["top"] * (2 * fingers) + [inner[-1]]



def row_x(left, fingers, length):
    """Centre x of a mos_row whose diffusion starts at left; fingers counts both dummies."""
    return left + 0.145 + fingers * (length + 0.33) / 2


def replica(d, y_top, x_left, reach):
    """The vlodc replica, drawn downward from y_top so that it grows away from the rest. Rows: the
    pmos copies and mirror in an n-well, the nmos copy, cascode and switches, then the native target.
    Returns the metal 3 columns that reach up to y_top, by net."""
    gap = 1.5
    width_p, width_m = COPY_P_W / COPY_P_NF, MIRROR_W / MIRROR_NF
    width_n, width_c, width_s = COPY_N_W / COPY_N_NF, CASCODE_W / CASCODE_NF, SWITCH_W / SWITCH_NF
    width_t = TARGET_W / TARGET_NF

    # pmos row under its n-tap, gate bars above
    y_ntap = y_top - 0.4
    top_a = y_ntap - 1.08
    strips, gates = unit_row(("VDD", "sum", "VBP"), COPY_P_NF)
    copy_p = d.mos_row(row_x(x_left, len(gates), COPY_P_L), top_a - width_p, width_p, strips, gates, "VBP", "-",
                       ["VDD", "sum"], "p", False, COPY_P_L)
    strips, gates = mirror_row(MIRROR_NF)
    mirror = d.mos_row(row_x(copy_p["right"] + gap, len(gates), MIRROR_L), top_a - width_m, width_m, strips, gates,
                       "top", "-", ["VDD", "top", "cas"], "p", True, MIRROR_L)
    bottom_a = top_a - max(width_p, width_m)

    # nmos row, gate bars above
    top_b = bottom_a - 2.0
    strips, gates = unit_row(("VSS", "sum", "VBN"), COPY_N_NF)
    copy_n = d.mos_row(row_x(x_left, len(gates), COPY_N_L), top_b - width_n, width_n, strips, gates, "VBN", "-",
                       ["VSS", "sum"], "n", True, COPY_N_L)
    strips, gates = unit_row(("sum", "top", "cas"), CASCODE_NF)
    cascode = d.mos_row(row_x(copy_n["right"] + gap, len(gates), CASCODE_L), top_b - width_c, width_c, strips, gates,
                        "cas", "-", ["sum", "top"], "n", True, CASCODE_L)
    strips, gates = unit_row(("target", "VLODC", "VLODC"), SWITCH_NF)
    switch = d.mos_row(row_x(cascode["right"] + gap, len(gates), SWITCH_L), top_b - width_s, width_s, strips, gates,
                       "VLODC", "-", ["target", "VLODC"], "n", True, SWITCH_L)
    bottom_b = top_b - max(width_n, width_c, width_s)
    y_ptap = bottom_b - 1.08

    # native target inside its thick-oxide and native markers
    top_c = y_ptap - 1.3
    strips, gates = unit_row(("VSS", "target", "target"), TARGET_NF)
    target = d.mos_row(row_x(switch["left"], len(gates), TARGET_L), top_c - width_t, width_t, strips, gates,
                       "target", "-", ["VSS", "target"], "n", True, TARGET_L)
    bottom_c = top_c - width_t
    for layer in ("hvi", "lvid"):
        d.box(layer, target["left"] - 0.5, bottom_c - 0.72, target["right"] + 0.5, top_c + 0.72)
    y_ptap_low = bottom_c - 1.3

    # wells and taps, the taps reaching the supply columns at both sides
    right = max(mirror["right"], switch["right"], target["right"] + 0.5)
    ntap_x, ptap_x = reach
    d.box("nwell", min(x_left - 0.6, -ntap_x - 0.2), bottom_a - 0.4, max(right + 0.6, ntap_x + 0.2), y_ntap + 0.5)
    tap(d, min(x_left - 0.4, -ntap_x), max(right + 0.4, ntap_x), y_ntap, "n")
    tap(d, min(x_left - 0.4, -ptap_x), max(right + 0.4, ptap_x), y_ptap, "p")
    tap(d, min(x_left - 0.4, -ptap_x), max(right + 0.4, ptap_x), y_ptap_low, "p")
    return {"rows": (copy_p, mirror, copy_n, cascode, switch, target), "ntap": y_ntap,
            "ptap": (y_ptap, y_ptap_low), "right": right + 0.6, "tops": (top_a, top_b, top_c)}



def bar_stack(d, bar, x, upper="m3"):
    """Carries a mos_row gate bar along metal 1 to x and up from there."""
    y, first, last = bar
    d.box("m1", min(x, first) - 0.145, y - 0.145, max(x, last) + 0.145, y + 0.145)
    d.via_stack("m1", upper, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def rail_stack(d, rail, x):
    d.via_stack("m2", "m3", x - 0.25, rail[0], x + 0.25, rail[1])


def column(d, x, y1, y2):
    d.box("m3", x - 0.25, min(y1, y2) - 0.25, x + 0.25, max(y1, y2) + 0.25)


def replica_wiring(d, rep, start, band, zone, y_cdec):
    """Metal 3 columns of the replica nets, the lift resistor under the rows and the lines above them."""
    copy_p, mirror, copy_n, cascode, switch, target = rep["rows"]
    x_left = copy_p["left"]
    y_ntap = rep["ntap"]
    y_ptap, y_ptap_low = rep["ptap"]

    # bias gates out to the lines above the replica
    x_vbp, x_vbn = x_left - 1.6, x_left - 0.8
    bar_stack(d, copy_p["bars"]["VBP"], x_vbp)
    column(d, x_vbp, copy_p["bars"]["VBP"][0], band["vbp"])
    bar_stack(d, copy_n["bars"]["VBN"], x_vbn)
    column(d, x_vbn, copy_n["bars"]["VBN"][0], band["vbn"])

    # supplies of the copies
    x_supply = x_left + 0.4
    rail_stack(d, copy_p["rails"]["VDD"], x_supply)
    column(d, x_supply, copy_p["rails"]["VDD"][0] + 0.25, y_ntap)
    d.via_stack("m1", "m3", x_supply - 0.25, y_ntap - 0.25, x_supply + 0.25, y_ntap + 0.25)
    rail_stack(d, copy_n["rails"]["VSS"], x_supply)
    column(d, x_supply, copy_n["rails"]["VSS"][1] - 0.25, y_ptap)
    d.via_stack("m1", "m3", x_supply - 0.25, y_ptap - 0.25, x_supply + 0.25, y_ptap + 0.25)

    # sum: both copies and the cascode source, joined between the rows
    x_sum, x_sum2 = x_left + 1.2, cascode["left"] + 0.5
    y_join = rep["tops"][1] + 1.3
    rail_stack(d, copy_p["rails"]["sum"], x_sum)
    rail_stack(d, copy_n["rails"]["sum"], x_sum)
    column(d, x_sum, copy_p["rails"]["sum"][1] - 0.25, copy_n["rails"]["sum"][0] + 0.25)
    rail_stack(d, cascode["rails"]["sum"], x_sum2)
    column(d, x_sum2, y_join, cascode["rails"]["sum"][0] + 0.25)
    for x in (x_sum, x_sum2):
        stack_at(d, "m2", "m3", x, y_join)
    d.box("m2", x_sum - 0.25, y_join - 0.25, x_sum2 + 0.25, y_join + 0.25)

    # top: mirror diode and gates, cascode drain, start-up injector
    x_top = max(mirror["bars"]["top"][1], cascode["left"] + 0.5)
    bar_stack(d, mirror["bars"]["top"], x_top)
    rail_stack(d, mirror["rails"]["top"], x_top)
    rail_stack(d, cascode["rails"]["top"], x_top)
    column(d, x_top, cascode["rails"]["top"][0] + 0.25, band["top"])
    stack_at(d, "m2", "m3", x_top, band["top"])
    x_inject, y_inject = start["top"]
    d.via_stack("m1", "m3", x_inject - 0.25, y_inject - 0.25, x_inject + 0.25, y_inject + 0.25)
    column(d, x_inject, y_inject, band["top"])
    stack_at(d, "m2", "m3", x_inject, band["top"])
    d.box("m2", x_top - 0.25, band["top"] - 0.13, x_inject + 0.25, band["top"] + 0.13)

    # mirror supply
    x_mirror_supply = x_top + 1.6
    rail_stack(d, mirror["rails"]["VDD"], x_mirror_supply)
    column(d, x_mirror_supply, mirror["rails"]["VDD"][0] + 0.25, y_ntap)
    d.via_stack("m1", "m3", x_mirror_supply - 0.25, y_ntap - 0.25, x_mirror_supply + 0.25, y_ntap + 0.25)

    # target: switch source, native diode
    x_target = switch["left"] - 0.75
    d.box("m2", x_target - 0.25, switch["rails"]["target"][0], switch["left"], switch["rails"]["target"][1])
    rail_stack(d, switch["rails"]["target"], x_target)
    bar_stack(d, target["bars"]["target"], x_target)
    rail = target["rails"]["target"]
    d.box("m2", x_target - 0.25, rail[0], target["left"], rail[1])
    rail_stack(d, rail, x_target)
    column(d, x_target, switch["rails"]["target"][0] + 0.25, rail[0] + 0.25)
    x_native_supply = target["left"] + 0.4
    rail_stack(d, target["rails"]["VSS"], x_native_supply)
    column(d, x_native_supply, target["rails"]["VSS"][1] - 0.25, y_ptap_low)
    d.via_stack("m1", "m3", x_native_supply - 0.25, y_ptap_low - 0.25, x_native_supply + 0.25, y_ptap_low + 0.25)

    # lift resistor under the rows, cas at its left head and vlodc at its right
    x_cas = x_top + 0.8
    y_lift = y_ptap_low - 0.17 - 1.0 - LIFT_RES_W
    heads = d.resistor(x_cas - 1.04, y_lift, LIFT_RES_W, LIFT_RES_L, False)
    implants(d, x_cas - 1.04, y_lift, x_cas - 1.04 + LIFT_RES_L + 2 * HEAD, y_lift + LIFT_RES_W)
    y_heads = y_lift + LIFT_RES_W / 2
    rail_stack(d, mirror["rails"]["cas"], x_cas)
    bar_stack(d, cascode["bars"]["cas"], x_cas)
    column(d, x_cas, mirror["rails"]["cas"][1] - 0.25, y_heads)
    d.via_stack("m1", "m3", x_cas - 0.25, y_heads - 0.25, x_cas + 0.25, y_heads + 0.25)

    # vlodc: switch drain and gates, lift resistor, decoupling capacitor
    x_vlodc = switch["right"] + 0.5
    rail = switch["rails"]["VLODC"]
    d.box("m2", switch["right"], rail[0], x_vlodc + 0.25, rail[1])
    rail_stack(d, rail, x_vlodc)
    bar_stack(d, switch["bars"]["VLODC"], x_vlodc)
    x_head = (heads[1][0] + heads[1][2]) / 2
    d.via_stack("m1", "m2", x_head - 0.25, y_heads - 0.25, x_head + 0.25, y_heads + 0.25)
    d.box("m2", min(x_head, x_vlodc) - 0.25, y_heads - 0.25, max(x_head, x_vlodc) + 0.25, y_heads + 0.25)
    stack_at(d, "m2", "m3", x_vlodc, y_heads)
    y_up = band["top"] + 0.25
    column(d, x_vlodc, y_heads, y_up)
    d.via_stack("m3", "m4", x_vlodc - 0.25, y_up - 0.25, x_vlodc + 0.25, y_up + 0.25)
    d.box("m4", min(x_vlodc, 0) - 0.25, y_up - 0.25, max(x_vlodc, 0) + 0.25, y_up + 0.25)
    d.box("m4", -0.25, y_up - 0.25, 0.25, y_cdec + 1.0)

    # bias lines across the block above the replica
    for net, x in (("vbn", x_vbn), ("vbp", x_vbp)):
        d.box("m2", zone[net] - 0.25, band[net] - 0.13, -zone[net] + 0.25, band[net] + 0.13)
        stack_at(d, "m2", "m3", x, band[net])


def draw(path):
    d = Drawing("petfold_lobuf")
    halves = (Half(d, 1), Half(d, -1))

    # bands from the bottom: replica with the decode and start-up beside it, decoupling, pair with the
    # split-bias capacitors, chain, gate-line resistors, coupling capacitors
    y_replica = 0.0
    y_logic = 3.0
    y_cdec = 3.5
    y_pair = y_cdec + DECOUPLING_CAP + 1.5
    pair = [pair_band(half, y_pair) for half in halves][0]
    y_chain = pair["top"] + 0.7
    chain_places = [chain(half, y_chain, -1.0) for half in halves][0]
    t1, t2, t3 = chain_places["tracks"]
    levels = {"dp": t1 - 0.5, "a2n": t1, "vbn": t2, "a2p": t3, "vbp": t3 + 0.5}
    zone = {"vdd": -12.4, "vss": -13.1, "onb": -14.7, "gp": -13.9, "vbn": -15.5, "vbp": -16.3}
    x_bank = -17.0
    band = {"vbn": y_replica + 0.6, "vbp": y_replica + 1.1, "top": y_replica + 1.6}
    lines = {"onb": band["top"] + 0.7, "on": y_pair - 1.0, "vbn": y_pair - 0.55}

    # taps and wells shared by both sides
    x_vss = -zone["vss"] + 0.15
    for y in (y_pair, y_chain):
        tap(d, -x_vss, x_vss, y, "p")
    tap(d, zone["vdd"] - 0.25, -zone["vdd"] + 0.25, chain_places["ntap"], "n")
    d.box("nwell", zone["vdd"] - 0.45, chain_places["nwell"], -zone["vdd"] + 0.45, chain_places["ntap"] + 0.55)
    d.label("m1", "VDD", 0, chain_places["ntap"])
    d.label("m1", "VSS", 0, y_chain)

    # decode below the left bank, replica start-up below the right one, each between its taps
    logic_places = logic(d, -22.65, y_logic)
    start = start_up(d, 18.65, y_logic)
    x_ntap = -zone["vss"] + 0.5
    tap(d, logic_places["left"] + 0.1, -x_vss + 0.3, y_logic, "p")
    tap(d, logic_places["left"] + 0.1, -x_ntap, logic_places["ntap"], "n")
    d.box("nwell", logic_places["left"] - 0.1, logic_places["nwell"], -x_ntap + 0.2, logic_places["ntap"] + 0.55)
    tap(d, x_vss - 0.3, start["right"] + 0.2, y_logic, "p")
    tap(d, x_ntap, start["right"] + 0.2, start["ntap"], "n")
    d.box("nwell", x_ntap - 0.2, start["nwell"], start["right"] + 0.4, start["ntap"] + 0.55)

    # replica below everything else
    x_replica = -9.5
    rep = replica(d, y_replica, x_replica, (-zone["vdd"] + 0.25, x_vss))

    # each side: bank, capacitors, gate-line resistor and coupling capacitor, wiring to the zone columns
    x_lo = 0
    for half in halves:
        res = bank(half, x_bank, levels)
        caps = input_cap(half, res["outer"] - 3.6, res["far"], res["bottom"])
        x_lo = caps["edge"]
        half.label("m4", "LOP" if half.sign > 0 else "LON", *caps["lo"])

        # near lines: from the chain pads, the zone columns or the pair output line to the bank heads
        pads_x = chain_places["left"] + 0.3
        x_dp_head = max(head[2] for head in res["heads"]["dp"]) - 0.16
        for net, origin in (("dp", x_dp_head), ("a2n", pads_x), ("vbn", zone["vbn"]), ("a2p", pads_x), ("vbp", zone["vbp"])):
            y = levels[net]
            end = min(head[0] for head in res["heads"][net])
            half.box("m2", end - 0.25, y - 0.13, origin + 0.16, y + 0.13)
        stack_at(half, "m2", "m3", zone["vbn"], levels["vbn"])
        stack_at(half, "m2", "m3", zone["vbp"], levels["vbp"])

        # far lines: cm across the axis, gp to the input capacitor and its column, vdd to its column
        far = res["far"]
        half.box("m2", caps["gp"] - 0.25, far["gp"] - 0.13, zone["gp"] + 0.25, far["gp"] + 0.13)
        stack_at(half, "m2", "m3", zone["gp"], far["gp"])
        cm_heads = res["heads"]["cm"]
        half.box("m2", min(head[0] for head in cm_heads), far["cm"] - 0.13, 0, far["cm"] + 0.13)
        supply = res["heads"]["vdd"][0]
        half.box("m2", supply[0], far["vdd"] - 0.13, zone["vdd"] + 0.25, far["vdd"] + 0.13)
        stack_at(half, "m2", "m3", zone["vdd"], far["vdd"])

        # zone columns
        half.box("m3", zone["gp"] - 0.25, far["gp"] - 0.25, zone["gp"] + 0.25, pair["gp"][1] + 0.25)
        half.box("m3", zone["vbn"] - 0.25, band["vbn"] - 0.25, zone["vbn"] + 0.25, levels["vbn"] + 0.25)
        half.box("m3", zone["vbp"] - 0.25, band["vbp"] - 0.25, zone["vbp"] + 0.25, levels["vbp"] + 0.25)
        half.box("m3", zone["vdd"] - 0.25, rep["ntap"] - 0.25, zone["vdd"] + 0.25, chain_places["ntap"] + 0.25)
        # only the left column reaches down to the replica, which grows to the right under the other
        bottom = rep["ptap"][1] if half.sign > 0 else y_logic
        half.box("m1", zone["vss"] - 0.15, bottom - 0.17, zone["vss"] + 0.15, y_chain + 0.17)
        for y in (chain_places["ntap"], rep["ntap"]):
            stack_at(half, "m1", "m3", zone["vdd"], y)
        stack_at(half, "m2", "m3", zone["vbn"], band["vbn"])
        stack_at(half, "m2", "m3", zone["vbp"], band["vbp"])

        # decode and start-up n-taps cross the vss column on metal 2
        y_ntap = logic_places["ntap"]
        half.via_stack("m1", "m2", -x_ntap - 0.5, y_ntap - 0.17, -x_ntap, y_ntap + 0.17)
        half.box("m2", -x_ntap - 0.5, y_ntap - 0.13, zone["vdd"] + 0.25, y_ntap + 0.13)
        stack_at(half, "m2", "m3", zone["vdd"], y_ntap)

        # decoupling capacitor to the pair band's tap, clear of the split-bias capacitors
        x_tab = zone["vdd"] + 2.15
        half.box("m3", x_tab, y_cdec + DECOUPLING_CAP - 0.5, -DECOUPLING_CAP / 2, y_cdec + DECOUPLING_CAP)
        half.box("m3", x_tab, y_cdec + DECOUPLING_CAP - 0.5, x_tab + 0.5, y_pair + 0.25)
        half.via_stack("m1", "m3", x_tab, y_pair - 0.25, x_tab + 0.5, y_pair + 0.25)

        # pair: gp out to its column, tail bias down to its line and out to the vbn column, and the
        # switch gate down to the enable line on both sides so that dp and dn see the same wiring
        x_gp, y_gp = pair["gp"]
        via1_pad(half, x_gp, y_gp)
        half.box("m2", zone["gp"] - 0.25, y_gp - 0.13, x_gp + 0.16, y_gp + 0.13)
        stack_at(half, "m2", "m3", zone["gp"], y_gp)
        x_vbn, y_vbn = pair["vbn"]
        via1_pad(half, x_vbn, y_vbn)
        half.box("m2", x_vbn - 0.13, lines["vbn"] - 0.13, x_vbn + 0.13, y_vbn)
        half.box("m2", zone["vbn"] - 0.25, lines["vbn"] - 0.13, x_vbn + 0.13, lines["vbn"] + 0.13)
        stack_at(half, "m2", "m3", zone["vbn"], lines["vbn"])
        x_switch, y_switch = pair["on"]
        via1_pad(half, x_switch, y_switch)
        half.box("m2", x_switch - 0.13, lines["on"] - 0.13, x_switch + 0.13, y_switch)
        half.box("m2", -9.0, lines["on"] - 0.13, x_switch + 0.13, lines["on"] + 0.13)

        # split-bias capacitors over the pair band, their common bottom plate fed straight from the
        # pair drains
        x_dp, rail = pair["dp"]
        x_up = x_gp + 0.04
        plate = split_caps(half, -2.4, rail[1] - 0.3)
        half.box("m2", x_up - 0.25, rail[0], x_dp + 0.26, rail[1])
        half.via_stack("m2", "m3", x_up - 0.25, rail[0], x_up + 0.25, rail[1])
        half.box("m3", plate["right"], rail[0], x_up + 0.25, rail[1])

        # dp out to the load and tie resistors, between their bodies up to the near line
        y_dp = plate["top"] - 1.6
        x_dp_line = (res["heads"]["dp"][0][0] + res["heads"]["dp"][1][2]) / 2
        half.box("m3", plate["left"] - 0.9, y_dp - 0.25, plate["left"], y_dp + 0.25)
        stack_at(half, "m2", "m3", plate["left"] - 0.65, y_dp)
        half.box("m2", x_dp_line - 0.13, y_dp - 0.13, plate["left"] - 0.65, y_dp + 0.13)
        half.box("m2", x_dp_line - 0.13, y_dp - 0.13, x_dp_line + 0.13, levels["dp"])

        # split-bias gates: each top plate out to the left on metal 4 and up to its pad on the chain
        n_plate, p_plate = plate["a2n"], plate["a2p"]
        x_n, x_p = pads_x, pads_x + 0.9
        y_n = (n_plate[1] + n_plate[3]) / 2
        y_p = (p_plate[1] + p_plate[3]) / 2
        half.box("m4", x_n - 0.2, y_n - 0.2, n_plate[0] + 0.5, y_n + 0.2)
        half.box("m4", x_n - 0.2, y_n - 0.2, x_n + 0.2, t1)
        stack_at(half, "m2", "m4", x_n, t1)
        half.box("m4", x_p - 0.2, y_p - 0.2, p_plate[0] + 0.5, y_p + 0.2)
        half.box("m4", x_p - 0.2, y_p - 0.2, x_p + 0.2, t3 + 0.2)
        half.box("m4", x_n, t3 - 0.2, x_p + 0.2, t3 + 0.2)
        stack_at(half, "m2", "m4", x_n, t3)

        # onb: line below the decoupling capacitor, column between gp and vbn up to the chain pad
        stack_at(half, "m2", "m3", zone["onb"], lines["onb"])
        column(half, zone["onb"], lines["onb"], t2)
        stack_at(half, "m2", "m3", zone["onb"], t2)
        half.box("m2", zone["onb"] - 0.185, t2 - 0.13, pads_x, t2 + 0.13)

        # gate line: resistor from vlodc, coupling capacitor above, line out through the top edge
        y_rb = chain_places["top"] + 0.9
        y_cc = y_rb + 2.6
        x_rb = -2.5 - LINE_RES_L - 2 * HEAD
        heads = d.resistor(x_rb if half.sign > 0 else -x_rb - LINE_RES_L - 2 * HEAD, y_rb, LINE_RES_W, LINE_RES_L, False)
        if half.sign < 0:
            heads = [(-head[2], head[1], -head[0], head[3]) for head in reversed(heads)]
        implants(half, x_rb, y_rb, x_rb + LINE_RES_L + 2 * HEAD, y_rb + LINE_RES_W)
        line_head, bias_head = heads[1], heads[0]
        x_line = (line_head[0] + line_head[2]) / 2
        half.via_stack("m1", "m3", x_line - 0.25, y_rb - 0.1, x_line + 0.25, y_rb + 0.45)
        half.box("m3", x_line - 0.25, y_rb - 0.1, x_line + 0.25, y_cc)
        x_cc = -0.9 - COUPLING_CAP
        half.mim(x_cc, y_cc, COUPLING_CAP)
        x_tab = x_cc + COUPLING_CAP / 2
        y_edge = y_cc + COUPLING_CAP + 1.3
        half.box("m3", x_tab - 0.5, y_cc + COUPLING_CAP, x_tab + 0.5, y_edge)
        half.label("m3", "LOGP" if half.sign > 0 else "LOGN", x_tab, y_edge - 0.3)
        x_bias = (bias_head[0] + bias_head[2]) / 2
        y_vl = y_rb + 1.0
        half.box("m2", x_bias - 0.16, y_vl - 0.13, 0, y_vl + 0.13)
        half.box("m2", x_bias - 0.16, y_rb + 0.03, x_bias + 0.16, y_vl)
        half.box("via1", x_bias - 0.075, y_rb + 0.1, x_bias + 0.075, y_rb + 0.25)

        # last stage output up to the coupling capacitor's top plate
        x_out = chain_places["out"]
        half.box("m3", x_out - 0.25, t3 - 0.35, x_out + 0.25, y_cc - 1.5)
        half.via_stack("m3", "m4", x_out - 0.25, y_cc - 2.0, x_out + 0.25, y_cc - 1.5)
        half.box("m4", x_out - 0.25, y_cc - 2.0, x_out + 0.25, y_cc + 1.5)
        half.box("m4", x_cc + 3.0, y_cc + 0.5, x_out + 0.25, y_cc + 1.5)

    # vlodc: replica switch to the decoupling capacitor, then up the axis to both gate-line resistors
    d.mim(-DECOUPLING_CAP / 2, y_cdec, DECOUPLING_CAP)
    y_axis = y_cdec + DECOUPLING_CAP + 1.5
    d.box("m4", -0.25, y_cdec + DECOUPLING_CAP - 1.0, 0.25, y_axis + 0.5)
    d.via_stack("m3", "m4", -0.25, y_axis, 0.25, y_axis + 0.5)
    d.box("m3", -0.25, y_axis, 0.25, y_vl + 0.25)
    d.via_stack("m2", "m3", -0.25, y_vl - 0.25, 0.25, y_vl + 0.25)

    # vlodc to the start-up from a tab on the decoupling capacitor's top plate
    x_sl, y_sl = start["vlodc"]
    x_drop = DECOUPLING_CAP / 2 + 2.0
    d.box("m4", DECOUPLING_CAP / 2 - 1.0, y_sl - 0.25, x_drop + 0.25, y_sl + 0.25)
    stack_at(d, "m2", "m4", x_drop, y_sl)
    d.box("m2", x_drop, y_sl - 0.13, x_sl + 0.16, y_sl + 0.13)

    # ONB from the decode to both chains and the start-up, ON to the tail switch
    t_logic = logic_places["tracks"]
    x_onb = logic_places["onb"]
    d.via_stack("m1", "m3", x_onb - 0.25, t_logic[2] - 0.25, x_onb + 0.25, t_logic[2] + 0.25)
    column(d, x_onb, lines["onb"], t_logic[2])
    stack_at(d, "m2", "m3", x_onb, lines["onb"])
    x_son, y_son = start["onb"]
    d.box("m2", x_onb - 0.25, lines["onb"] - 0.13, x_son + 0.25, lines["onb"] + 0.13)
    stack_at(d, "m2", "m3", x_son, lines["onb"])
    column(d, x_son, lines["onb"], y_son)
    d.box("m2", x_son - 0.185, y_son - 0.14, x_son + 0.185, y_son + 0.14)
    d.box("via2", x_son - 0.1, y_son - 0.1, x_son + 0.1, y_son + 0.1)
    x_on = logic_places["on"]
    d.via_stack("m1", "m3", x_on - 0.25, t_logic[2] - 0.25, x_on + 0.25, t_logic[2] + 0.25)
    d.box("m1", x_on - 0.25, t_logic[1] - 0.15, x_on + 0.25, t_logic[2])
    column(d, x_on, t_logic[2], lines["on"])
    stack_at(d, "m2", "m3", x_on, lines["on"])
    d.box("m2", x_on - 0.25, lines["on"] - 0.13, -9.0, lines["on"] + 0.13)

    # static pins out to the left edge
    for name in ("en", "pd"):
        x, y = logic_places[name]
        d.box("m2", x_lo, y - 0.13, x + 0.16, y + 0.13)
        d.label("m2", name.upper(), x_lo + 0.3, y)
    d.label("m3", "VBN", zone["vbn"], y_pair - 2.0)
    d.label("m3", "VBP", zone["vbp"], y_pair - 2.0)

    replica_wiring(d, rep, start, band, zone, y_cdec)
    d.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/petfold_lobuf.gds")
