"""Drawing from SKY130 layers with klayout.db, shared by the block scripts in layout/."""

import math

import klayout.db as db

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
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One top cell drawn from layers, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def write(self, path):
        self.layout.write(path)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, metal, name, x, y):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.DText(name, snap(x), snap(y)))

    def cut_array(self, layer, x1, y1, x2, y2, size, space):
        """Cuts of one size centred in a rectangle, as many as fit."""
        columns = max(1, math.floor((x2 - x1 + space) / (size + space) + 1e-6))
        rows = max(1, math.floor((y2 - y1 + space) / (size + space) + 1e-6))
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = snap(left + column * (size + space)), snap(bottom + row * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def via_stack(self, lower, upper, x1, y1, x2, y2):
        """Cuts from one metal up to another over a rectangle that every metal between covers."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.box(metal, x1, y1, x2, y2)
        for metal in levels[1:]:
            cut = CUTS[metal]
            size, space, below, above = CUT_RULES[cut]
            margin = max(below, above)
            self.cut_array(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)

    def tap_box(self, x1, y1, x2, y2, kind):
        """A tap contacted up to metal 1 over a rectangle at least 0.34 across."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.cut_array("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
        self.box("li", x1, y1, x2, y2)
        self.cut_array("mcon", x1 + 0.12, y1 + 0.1, x2 - 0.12, y2 - 0.1, 0.17, 0.19)
        self.box("m1", x1, y1, x2, y2)

    def tap_strip(self, x1, x2, y, kind):
        self.tap_box(x1, y - 0.17, x2, y + 0.17, kind)

    def mos_row(self, xc, y0, width, strips, gates, top_gate, bottom_gate, rails, kind, lvt, length=0.15):
        """Fingers side by side with vertical gates; strips are the diffusion nets between and around them.

        Gates of top_gate meet in a contacted poly bar above the row and those of bottom_gate in one below.
        The first and last fingers are dummies, tied through a pad below the row to their outer strip.
        rails are the nets of the metal 2 rails across the fingers, from the bottom up. lvt adds the
        low-threshold implant, for nfet_01v8_lvt and pfet_01v8_lvt alike.
        Returns the y range of each rail, the centre y and first and last contact x of each gate bar's
        metal 1, and the row's x extent.
        """
        pitch = length + 0.33
        fingers = len(gates)
        x0 = xc - fingers * pitch / 2
        strip_x = [x0 + j * pitch for j in range(fingers + 1)]
        gate_x = [strip_x[i] + 0.165 for i in range(fingers)]
        left, right = strip_x[0] - 0.145, strip_x[-1] + 0.145
        self.box("diff", left, y0, right, y0 + width)
        self.box("nsdm" if kind == "n" else "psdm", left - 0.125, y0 - 0.785, right + 0.125, y0 + width + 0.785)
        if lvt:
            self.box("lvtn", left - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)

        # source and drain strips
        licons = math.floor((width - 0.24 + 0.17) / 0.34)
        licon_bottom = y0 + (width - licons * 0.34 + 0.17) / 2
        licon_top = licon_bottom + licons * 0.34 - 0.17
        for j, x in enumerate(strip_x):
            self.cut_array("licon", x - 0.085, licon_bottom, x + 0.085, licon_top, 0.17, 0.17)
            li_bottom = y0 - 0.655 if j in (0, fingers) else licon_bottom - 0.08
            self.box("li", x - 0.085, li_bottom, x + 0.085, licon_top + 0.08)
            self.cut_array("mcon", x - 0.085, licon_bottom, x + 0.085, licon_top, 0.17, 0.19)
            self.box("m1", x - 0.13, y0 + 0.05, x + 0.13, y0 + width - 0.05)

        # rails
        count = len(rails)
        height = (width - 0.2 - (count - 1) * 0.3) / count
        rail_y = {}
        for k, net in enumerate(rails):
            bottom = y0 + 0.1 + k * (height + 0.3)
            rail_y[net] = (bottom, bottom + height)
            self.box("m2", left, bottom, right, bottom + height)
            for j, x in enumerate(strip_x):
                if strips[j] == net:
                    self.cut_array("via1", x - 0.075, bottom + 0.055, x + 0.075, bottom + height - 0.055, 0.15, 0.17)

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
                self.box("poly", gate_x[i], y0 - 0.13 if side == "top" else y0 + width + 0.13, gate_x[i] + length, outer)
                centre = gate_x[i] + length / 2
                self.box("licon", centre - 0.085, contact[0], centre + 0.085, contact[1])
                self.box("mcon", centre - 0.085, contact[0], centre + 0.085, contact[1])
            first, last = gate_x[chosen[0]] + length / 2, gate_x[chosen[-1]] + length / 2
            self.box("poly", first - 0.165, inner, last + 0.165, outer)
            self.box("npc", first - 0.185, contact[0] - 0.1, last + 0.185, contact[1] + 0.1)
            self.box("li", first - 0.165, contact[0], last + 0.165, contact[1])
            middle = (contact[0] + contact[1]) / 2
            self.box("m1", first - 0.145, middle - 0.145, last + 0.145, middle + 0.145)
            bars[net] = (middle, first, last)
        for i in range(1, fingers - 1):
            if gates[i] not in (top_gate, bottom_gate):
                raise ValueError(f"finger {i} has gate {gates[i]}, which has no bar")

        # dummies, gate pad under the outer strip
        for i, outer_strip in ((0, 0), (fingers - 1, fingers)):
            x = strip_x[outer_strip]
            self.box("poly", gate_x[i], y0 - 0.62, gate_x[i] + length, y0 + width + 0.13)
            self.box("poly", min(x - 0.165, gate_x[i]), y0 - 0.62, max(x + 0.165, gate_x[i] + length), y0 - 0.35)
            self.box("licon", x - 0.085, y0 - 0.57, x + 0.085, y0 - 0.40)
            self.box("npc", x - 0.185, y0 - 0.67, x + 0.185, y0 - 0.30)
        return {"rails": rail_y, "bars": bars, "left": left, "right": right, "strips": strip_x}

    def resistor(self, x, y, width, length, vertical):
        """A res_high_po body of width by length with its two heads; returns the heads' metal 1 boxes."""
        head = 2.08
        total = length + 2 * head

        def area(layer, along1, across1, along2, across2):
            if vertical:
                self.box(layer, x + across1, y + along1, x + across2, y + along2)
            else:
                self.box(layer, x + along1, y + across1, x + along2, y + across2)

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
                self.cut_array("mcon", x + 0.06, y + li_start + 0.06, x + width - 0.06, y + li_end - 0.06, 0.17, 0.19)
                heads.append((x + 0.03, y + li_start + 0.03, x + width - 0.03, y + li_end - 0.03))
            else:
                self.cut_array("mcon", x + li_start + 0.06, y + 0.06, x + li_end - 0.06, y + width - 0.06, 0.17, 0.19)
                heads.append((x + li_start + 0.03, y + 0.03, x + li_end - 0.03, y + width - 0.03))
            self.box("m1", *heads[-1])
        return heads

    def resistor_implants(self, x1, y1, x2, y2):
        """Implants around a group of high-resistance poly bodies (poly extent given)."""
        self.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
        self.box("rpm", x1 - 0.29, y1 - 0.2, x2 + 0.29, y2 + 0.2)

    def mim(self, x1, y1, size):
        """A cap_mim_m3_1 of size by size from its corner: top plate on metal 4, bottom plate on metal 3."""
        self.box("capm", x1, y1, x1 + size, y1 + size)
        self.box("m3", x1 - 0.3, y1 - 0.3, x1 + size + 0.3, y1 + size + 0.3)
        self.box("m4", x1 + 0.2, y1 + 0.2, x1 + size - 0.2, y1 + size - 0.2)
        self.cut_array("via3", x1 + 0.4, y1 + 0.4, x1 + size - 0.4, y1 + size - 0.4, 0.2, 0.8)

    def row(self, left, y0, width, strips, gates, top_gate, bottom_gate, rails, kind, lvt, length=0.15):
        """mos_row placed by the left edge of its diffusion, with its rails 0.1 longer than the diffusion at
        each end so that the end vias keep their enclosure."""
        centre = left + 0.145 + len(gates) * (length + 0.33) / 2
        result = self.mos_row(centre, y0, width, strips, gates, top_gate, bottom_gate, rails, kind, lvt, length)
        for low, high in result["rails"].values():
            self.box("m2", result["left"] - 0.1, low, result["right"] + 0.1, high)
        return result

    def landing(self, lower, x, y):
        """Cuts from a metal up to metal 3 on a 0.5 um square centred at (x, y)."""
        self.via_stack(lower, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def column(self, x, y, width, length, kind, lvt, channel):
        """One transistor whose gate crosses a vertical diffusion, contacted on a poly pad at its left.

        x and y are the lower left corner of the diffusion. channel ("up" or "down") is the side
        that the wires leave towards: the near strip leaves straight, the far strip through a metal
        1 tab to the right of the diffusion and the gate from its pad. Returns the start of the
        metal 1 wire of each pin as "near", "far" and "gate".
        """
        right = x + width
        lower = y + 0.145
        gate = lower + 0.165 + length / 2
        upper = lower + 0.33 + length
        top = upper + 0.145
        self.box("diff", x, y, right, top)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, right + 0.125, top + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, right + 0.18, top + 0.18)

        # strips
        licons = max(1, math.floor((width - 0.24 + 0.17) / 0.34))
        first = x + (width - licons * 0.34 + 0.17) / 2
        last = first + licons * 0.34 - 0.17
        for strip in (lower, upper):
            self.cut_array("licon", first, strip - 0.085, last, strip + 0.085, 0.17, 0.17)
            self.box("li", first - 0.08, strip - 0.085, last + 0.08, strip + 0.085)
            self.cut_array("mcon", first, strip - 0.085, last, strip + 0.085, 0.17, 0.19)
            self.box("m1", x + 0.05, strip - 0.13, right - 0.05, strip + 0.13)

        # gate and its pad
        self.box("poly", x - 0.35, gate - length / 2, right + 0.13, gate + length / 2)
        self.box("poly", x - 0.62, gate - 0.165, x - 0.35, gate + 0.165)
        self.box("licon", x - 0.57, gate - 0.085, x - 0.40, gate + 0.085)
        self.box("npc", x - 0.67, gate - 0.185, x - 0.30, gate + 0.185)
        self.box("li", x - 0.57, gate - 0.165, x - 0.40, gate + 0.165)
        self.box("mcon", x - 0.57, gate - 0.085, x - 0.40, gate + 0.085)
        self.box("m1", x - 0.63, gate - 0.145, x - 0.34, gate + 0.145)

        near, far = (upper, lower) if channel == "up" else (lower, upper)
        self.box("m1", right - 0.05, far - 0.13, right + 0.43, far + 0.13)
        return {"near": (x + width / 2, near), "far": (right + 0.3, far), "gate": (x - 0.485, gate)}


def shared_drains(drain, gate, source, count):
    """Strips and gates of count drain strips, each between two fingers, with a shorted dummy at each end."""
    strips = [source, source] + [drain, source] * count + [source]
    return strips, [source] + [gate] * (2 * count) + [source]


class Tracks:
    """Metal 2 lines across a block, one for each net, on which vertical wires from both sides end."""

    def __init__(self, drawing, nets, y, pitch=0.7):
        self.drawing = drawing
        self.y = {net: y + 0.35 + k * pitch for k, net in enumerate(nets)}
        self.reach = {}
        self.top = y + len(nets) * pitch

    def _reach(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def m1(self, net, x, y):
        """A metal 1 wire from (x, y) up or down to the line of net."""
        line = self.y[net]
        self.drawing.box("m1", x - 0.13, min(y, line - 0.2), x + 0.13, max(y, line + 0.2))
        self.drawing.via_stack("m1", "m2", x - 0.13, line - 0.2, x + 0.13, line + 0.2)
        self._reach(net, x)

    def m3(self, net, x, y, start=None):
        """A metal 3 wire from (x, y) to the line of net, landed at (x, y) from the metal start if given."""
        line = self.y[net]
        if start:
            self.drawing.landing(start, x, y)
        self.drawing.box("m3", x - 0.15, min(y, line), x + 0.15, max(y, line))
        self.drawing.via_stack("m2", "m3", x - 0.25, line - 0.25, x + 0.25, line + 0.25)
        self._reach(net, x)

    def draw(self, ports=(), left=None, right=None):
        """The lines, each from its first to its last wire; ports run from left to right and are labelled."""
        for net, line in self.y.items():
            low, high = self.reach[net]
            if net in ports:
                low, high = min(low, left + 0.25), max(high, right - 0.25)
                self.drawing.label("m2", net, low, line)
            self.drawing.box("m2", low - 0.25, line - 0.2, high + 0.25, line + 0.2)
