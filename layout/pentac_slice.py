import itertools
import math
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "spice"))
import gen_ladder  # noqa: E402
import sizes  # noqa: E402

# SIZES
# W and L of every graded device come from spice/sizes.py. The drawing adds each one's model
# and finger count, and the fixed devices of the latch cells as (model, total W, L, fingers).
# Every pair is split into two-finger units.
GRADED = {
    "ptail.pair": ("pfet_01v8_lvt", 4),
    "ptail.cross": ("pfet_01v8_lvt", 4),
    "ptail.rail_cross": ("nfet_01v8", 4),
    "ntail.pair": ("nfet_01v8_lvt", 4),
    "ntail.cross": ("nfet_01v8", 4),
    "ntail.rail_cross": ("pfet_01v8", 4),
    "ntail.equaliser": ("pfet_01v8", 2),  # halves at the two ends of the row
}
SWITCH_MODELS = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
SWITCH_SPLIT = 1.0  # switch halves this wide or wider take two fingers
FIXED = {
    "ptail.tail": ("pfet_01v8_hvt", 4, 0.15, 2),
    "ptail.reset_out": ("nfet_01v8", 0.42, 0.15, 1),
    "ptail.reset_int": ("nfet_01v8", 1, 0.5, 1),
    "ntail.tail": ("nfet_01v8", 3, 0.15, 2),
    "ntail.reset_out": ("pfet_01v8", 0.5, 0.15, 1),
    "ntail.reset_int": ("pfet_01v8", 0.42, 0.15, 1),
    "nor.pull_up": ("pfet_01v8", 1, 0.15, 1),
    "nor.input": ("nfet_01v8", 0.42, 0.3, 1),
    "nor.feedback": ("nfet_01v8", 1, 0.15, 1),
    "nand.pull_down": ("nfet_01v8", 1, 0.15, 1),
    "nand.input": ("pfet_01v8", 0.42, 0.3, 1),
    "nand.feedback": ("pfet_01v8", 1, 0.15, 1),
}
LADDER_UNIT = (gen_ladder.UNIT_W, gen_ladder.UNIT_L, 1)  # res_high_po W, L, units in parallel
HOLD_SIDE = 10.0  # MIM hold capacitor on each latch input, behind its transmission gate
TAP_CAPS = 1  # 1 pF MIM squares on each tap of the slice
CAP_SIDE = 22.36
CAP_COLUMNS = 3


def device_sizes(tap):
    """The size table of one comparator: its graded devices at that tap, then the fixed ones."""
    comparator = sizes.comparator(tap)
    tail = f"{comparator.tail}tail"
    table = dict(FIXED)
    graded = {"pair": comparator.pair, "cross": comparator.cross, "rail_cross": comparator.rail_cross,
              "equaliser": comparator.equaliser}
    for role, (width, length) in graded.items():
        key = f"{tail}.{role}"
        if key in GRADED:
            model, fingers = GRADED[key]
            table[key] = (model, width, length, fingers)
        elif width:
            raise ValueError(f"tap {tap}: the {tail} latch has no {role} to draw")
    for kind, width, length in (("n", comparator.switch_nmos, sizes.SWITCH_LENGTH_NMOS),
                                ("p", comparator.switch_pmos, sizes.SWITCH_LENGTH_PMOS)):
        table[f"{tail}.switch_{kind}"] = (SWITCH_MODELS[kind], width, length, 1 if width < SWITCH_SPLIT else 2)
    return table


# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5)}

# RULES USED
GRID = 0.005
SD_CONTACT = 0.28  # source or drain strip between two gates, one licon column
SD_END = 0.34
SD_BARE = 0.28  # series node between two gates, no contact
ISLAND_GAP = 0.6
STRIPE = 0.29  # met1 over a contacted strip or gate stub
TRACK = 0.30
TRACK_PITCH = 0.46
COLUMN = 0.34
COLUMN_PITCH = 1.20
LATCH_COLUMN_PITCH = 2.0  # wider than the rules need, to cut the coupling between the latch nets
GATE_LEVELS = (-0.50, -1.05)  # gate contact centres below the diffusion
ITEM_GAP = 0.40


def snap(value):
    return round(math.floor(value / GRID + 0.5) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.mirror = None  # y of the axis a flipped row is drawn about, doubled
        self.index = {key: self.layout.layer(*spec) for key, spec in (LAYERS | {f"{k}.label": v for k, v in LABELS.items()}).items()}

    def box(self, layer, x1, y1, x2, y2):
        if self.mirror is not None:
            y1, y2 = self.mirror - y1, self.mirror - y2
        self.top.shapes(self.index[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer + ".label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def via_array(drawing, layer, x1, y1, x2, y2, side, space):
    """Fill a box with cuts, centred."""
    pitch = side + space
    columns = max(1, int((x2 - x1 - side) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - side) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2)
    y0 = snap((y1 + y2) / 2 - (rows - 1) * pitch / 2)
    for i in range(columns):
        for j in range(rows):
            drawing.square(layer, x0 + i * pitch, y0 + j * pitch, side)


def via_stack(drawing, x, y, lowest, highest, size=0.6):
    """Vias from metal `lowest` up to metal `highest` (1 to 4), with landing pads."""
    cuts = {1: ("via1", 0.15, 0.17), 2: ("via2", 0.20, 0.20), 3: ("via3", 0.20, 0.20)}
    pads = {1: "met1", 2: "met2", 3: "met3", 4: "met4"}
    for level in range(lowest, highest + 1):
        drawing.square(pads[level], x, y, size)
    for level in range(lowest, highest):
        name, side, space = cuts[level]
        via_array(drawing, name, x - size / 2 + 0.1, y - size / 2 + 0.1, x + size / 2 - 0.1, y + size / 2 - 0.1, side, space)


# TRANSISTOR ROW

class Row:
    """A row of fingers, poly vertical. Islands alternate diffusion nets and gate nets. An island
    given as (key, nets) takes another device of the same model, at its own W and L. A flipped
    row has its gate bank above; a symmetric row gives mirrored gates contacts at equal heights."""

    def __init__(self, table, size, islands, flipped=False, symmetric=False):
        model, width, length, fingers = table[size]
        self.model, self.flipped, self.symmetric = model, flipped, symmetric
        self.islands, self.heights, self.lengths = [], [], []
        for island in islands:
            key, nets = island if isinstance(island, tuple) else (size, island)
            other, width, other_length, fingers = table[key]
            if other != model:
                raise ValueError(f"{key} cannot share a row with {size}")
            self.islands.append(nets)
            self.heights.append(round(width / fingers, 4))
            self.lengths.append(other_length)
        self.finger = max(self.heights)
        self.kind = "p" if model.startswith("pfet") else "n"
        self.vt = {"_lvt": "lvtn", "_hvt": "hvtp"}.get(model[-4:])
        self.strips, self.gates, self.width = [], [], 0.0
        x = 0.0
        for number, island in enumerate(self.islands):
            if number:
                x += ISLAND_GAP
            for k, net in enumerate(island):
                if k % 2 == 0:
                    # The middle strip of a symmetric row is widened so that the two gates beside it
                    # can take contacts at the same level.
                    end = k in (0, len(island) - 1) or (symmetric and k == len(island) // 2)
                    width_here = SD_END if end else SD_BARE if net.startswith("~") else SD_CONTACT
                    self.strips.append((net, x, x + width_here, self.heights[number]))
                    x += width_here
                else:
                    self.gates.append([net, x, x + self.lengths[number], number])
                    x += self.lengths[number]
        self.width = x
        self._contacts()
        # A dummy gate is tied in li1 to the strip of its own net at the end of its island, so it
        # needs no track; the end strip is taken so that mirrored rows stay mirrored.
        self.ties = {}
        for index, (net, centre, x1, x2, level) in enumerate(self.contacts):
            beside = [strip for strip in self.strips if strip[0] == net and (abs(strip[2] - x1) < 1e-6 or abs(strip[1] - x2) < 1e-6)]
            if beside:
                self.ties[index] = max(beside, key=lambda strip: abs(strip[1] + strip[2] - self.width))
        low = min((level for *_, level in self.contacts), default=GATE_LEVELS[0])
        self.below = -low + 0.45  # room under the diffusion down to the gate bank
        self.above = self.finger + 0.45

    def _contacts(self):
        """Gate contacts: two gates of one net around a drain share a bar, lone gates alternate levels."""
        self.contacts = []  # (net, x centre, x1, x2, level)
        k, last_single_level = 0, None
        while k < len(self.gates):
            net, x1, x2, island = self.gates[k]
            pair = k + 1 < len(self.gates) and self.gates[k + 1][0] == net and self.gates[k + 1][3] == island
            if pair:
                far = self.gates[k + 1][2]
                self.contacts.append((net, (x1 + far) / 2, x1, far, GATE_LEVELS[0]))
                last_single_level, k = None, k + 2
                continue
            neighbour = k > 0 and self.gates[k - 1][3] == island and self.gates[k - 1][2] + SD_CONTACT + 1e-6 >= x1
            level = GATE_LEVELS[1] if neighbour and last_single_level == GATE_LEVELS[0] else GATE_LEVELS[0]
            if self.symmetric:
                level = GATE_LEVELS[min(k, len(self.gates) - 1 - k) % 2]
            self.contacts.append((net, (x1 + x2) / 2, x1, x2, level))
            last_single_level, k = level, k + 1

    def pins_top(self):
        return [(net, (a + b) / 2) for net, a, b, _ in self.strips if not net.startswith("~")]

    def stripes(self, origin, low, high):
        """Length of met1 each net takes from its gate contacts and strips to its tracks."""
        lengths = {}
        for index, (net, centre, x1, x2, level) in enumerate(self.contacts):
            if index not in self.ties:
                lengths[net] = lengths.get(net, 0.0) + origin + level - low[net]
        for net, a, b, height in self.strips:
            if not net.startswith("~"):
                lengths[net] = lengths.get(net, 0.0) + high[net] - origin - height
        return lengths

    def pins_bottom(self):
        return [(net, x) for index, (net, x, *_) in enumerate(self.contacts) if index not in self.ties]

    def draw(self, drawing, x0, y0, top_bank, bottom_bank):
        w = self.finger
        # diffusion by island
        start = 0
        for island, height in zip(self.islands, self.heights):
            count = (len(island) + 1) // 2
            strips = self.strips[start:start + count]
            start += count
            drawing.box("diff", x0 + strips[0][1], y0, x0 + strips[-1][2], y0 + height)
        implant = "psdm" if self.kind == "p" else "nsdm"
        drawing.box(implant, x0 - 0.125, y0 - 0.125, x0 + self.width + 0.125, y0 + w + 0.125)
        if self.vt:
            drawing.box(self.vt, x0 - 0.18, y0 - 0.18, x0 + self.width + 0.18, y0 + w + 0.18)

        # source and drain strips
        for net, a, b, height in self.strips:
            if net.startswith("~"):
                continue
            centre = x0 + (a + b) / 2
            licons = max(1, int((height - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
            first = snap(y0 + height / 2 - (licons - 1) * 0.17)
            ys = [first + i * 0.34 for i in range(licons)]
            for y in ys:
                drawing.square("licon", centre, y, 0.17)
            li_low, li_high = ys[0] - 0.085 - 0.08, ys[-1] + 0.085 + 0.08
            drawing.box("li", centre - 0.085, li_low, centre + 0.085, li_high)
            # The latch nets are strapped in met1 only at the top of the strip, which keeps the
            # coupling across wide fingers low; li1 carries their current down the finger.
            mcons = max(1, int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1)
            if net in PARTNER:
                mcons = min(2, mcons)
                first = snap(li_high - 0.085 - (mcons - 1) * 0.36)
            else:
                first = snap((li_low + li_high) / 2 - (mcons - 1) * 0.18)
            for i in range(mcons):
                drawing.square("mcon", centre, first + i * 0.36, 0.17)
            drawing.box("met1", centre - STRIPE / 2, first - 0.085 - 0.06, centre + STRIPE / 2, top_bank[0][net] + 0.16)
            drawing.square("via1", centre, top_bank[0][net], 0.15)

        # gates
        for net, x1, x2, island in self.gates:
            drawing.box("poly", x0 + x1, y0 + self.heights[island] + 0.13, x0 + x2, y0 + self._level(x1))
        npc_low, npc_high = None, None
        for index, (net, centre, x1, x2, level) in enumerate(self.contacts):
            yc = y0 + level
            cx = x0 + centre
            drawing.box("poly", min(cx - 0.135, x0 + x1), yc - 0.165, max(cx + 0.135, x0 + x2), yc + 0.165)
            drawing.square("licon", cx, yc, 0.17)
            drawing.box("li", cx - 0.085, yc - 0.2, cx + 0.085, yc + 0.2)
            npc_low = min(npc_low if npc_low is not None else yc, yc - 0.185)
            npc_high = max(npc_high if npc_high is not None else yc, yc + 0.185)
            if index in self.ties:
                _, a, b, height = self.ties[index]
                sx = x0 + (a + b) / 2
                drawing.box("li", sx - 0.085, yc - 0.2, sx + 0.085, y0 + height / 2)
                drawing.box("li", min(sx, cx) - 0.085, yc - 0.2, max(sx, cx) + 0.085, yc + 0.2)
                continue
            drawing.square("mcon", cx, yc, 0.17)
            drawing.box("met1", cx - STRIPE / 2, yc + 0.145, cx + STRIPE / 2, bottom_bank[0][net] - 0.16)
            drawing.square("via1", cx, bottom_bank[0][net], 0.15)
        if self.contacts:
            drawing.box("npc", x0 + min(c[2] for c in self.contacts) - 0.1, npc_low,
                        x0 + max(c[3] for c in self.contacts) + 0.1, npc_high)

    def _level(self, x1):
        for net, centre, a, b, level in self.contacts:
            if a - 1e-6 <= x1 <= b + 1e-6:
                return level
        raise ValueError("gate without contact")


class TapStrip:
    """Well or substrate tie across the block, with its own met2 rail."""

    def __init__(self, net, kind, width):
        self.net, self.kind, self.width = net, kind, width
        self.below, self.above = 0.5, 0.5

    def pins_top(self):
        return []

    def pins_bottom(self):
        return []

    def draw(self, drawing, x0, y0):
        x1, x2 = x0, x0 + self.width
        drawing.box("tap", x1, y0 - 0.205, x2, y0 + 0.205)
        drawing.box("nsdm" if self.kind == "n" else "psdm", x1 - 0.125, y0 - 0.33, x2 + 0.125, y0 + 0.33)
        via_array(drawing, "licon", x1 + 0.12, y0 - 0.085, x2 - 0.12, y0 + 0.085, 0.17, 0.17)
        drawing.box("li", x1 + 0.04, y0 - 0.085, x2 - 0.04, y0 + 0.085)
        via_array(drawing, "mcon", x1 + 0.1, y0 - 0.085, x2 - 0.1, y0 + 0.085, 0.17, 0.19)
        drawing.box("met1", x1, y0 - 0.145, x2, y0 + 0.145)
        via_array(drawing, "via1", x1 + 0.1, y0 - 0.075, x2 - 0.1, y0 + 0.075, 0.15, 0.85)


# PAIR PATTERNS

def units(size):
    """Every pair is drawn ABBA, so both devices share one centroid."""
    fingers = size[3]
    if fingers % 4:
        raise ValueError(f"{size}: a matched pair needs a multiple of 4 fingers")
    return "ABBA" * (fingers // 4)


def shared_source(size, source, a, b, dummy):
    """Pair on one diffusion, with a dummy finger at each end. a and b are (gate, drain)."""
    island = [source, dummy, source]
    for unit in units(size):
        gate, drain = a if unit == "A" else b
        island += [gate, drain, gate, source]
    return [island + [dummy, source]]


def split_source(size, a, b, dummy):
    """Interdigitated pair whose sources differ. a and b are (source, gate, drain); end dummies are shorted."""
    islands = [[dummy, dummy, dummy]]
    for unit in units(size):
        source, gate, drain = a if unit == "A" else b
        islands.append([source, gate, drain, gate, source])
    return islands + [[dummy, dummy, dummy]]


# COMPARATORS
# Nets by role. The two nets of a pair take mirrored columns over the rows and tracks of equal
# length, and sit in mirrored places in every bank. Single nets have a column on each side.

PAIRS = [("OUTM", "OUTP"), ("DM", "DP"), ("QB", "Q"), ("INP", "INN"), ("HIN", "HREF")]
SINGLES = ["CLK", "TAIL", "SAMPLE", "SAMPLEB", "VDD", "VSS"]
INNER_PAIRS = [("OUTM", "OUTP"), ("DM", "DP")]
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}


def bank_order(roles, swap=0):
    """Pairs from the outside in, alternating which member goes below, singles in the middle."""
    below, above = [], []
    for i, (a, b) in enumerate(pair for pair in PAIRS if pair[0] in roles or pair[1] in roles):
        first, second = (a, b) if (i + swap) % 2 == 0 else (b, a)
        below.append(first)
        above.insert(0, second)
    middle = [role for role in SINGLES if role in roles] or [None]
    return [role for role in below + middle + above if role is None or role in roles]


def switches(table, tail, kind):
    """Transmission gate halves for both latch inputs, the hold nodes in the middle of two fingers."""
    size, gate = (f"{tail}.switch_n", "SAMPLE") if kind == "n" else (f"{tail}.switch_p", "SAMPLEB")
    if table[size][3] == 1:
        return Row(table, size, [["INP", gate, "HIN"], ["HREF", gate, "INN"]])
    return Row(table, size, [["INP", gate, "HIN", gate, "INP"], ["INN", gate, "HREF", gate, "INN"]])


def ptail_items(table, width):
    # M7 to M10 share the rail cross-coupled NMOS row, two at each end.
    rail_cross = shared_source(table["ptail.rail_cross"], "VSS", ("OUTP", "OUTM"), ("OUTM", "OUTP"), "VSS")
    cross = split_source(table["ptail.cross"], ("DM", "OUTP", "OUTM"), ("DP", "OUTM", "OUTP"), "VDD")
    return [
        TapStrip("VSS", "p", width),
        switches(table, "ptail", "n"),
        TapStrip("VSS", "p", width),
        Row(table, "nor.feedback", [["QB", "Q", "VSS", "QB", "Q"]]),
        Row(table, "nor.input", [["QB", "OUTP", "VSS", "OUTM", "Q"]], flipped=True, symmetric=True),
        Row(table, "ptail.rail_cross", [("ptail.reset_int", ["DM", "CLK", "VSS"]), ("ptail.reset_out", ["OUTM", "CLK", "VSS"])]
            + rail_cross + [("ptail.reset_out", ["VSS", "CLK", "OUTP"]), ("ptail.reset_int", ["VSS", "CLK", "DP"])]),
        TapStrip("VSS", "p", width),
        "nwell",
        TapStrip("VDD", "n", width),
        Row(table, "nor.pull_up", [["QB", "Q", "~PQB", "OUTP", "VDD", "OUTM", "~PQ", "QB", "Q"]], symmetric=True),
        Row(table, "ptail.cross", cross),
        Row(table, "ptail.pair", shared_source(table["ptail.pair"], "TAIL", ("HIN", "DM"), ("HREF", "DP"), "TAIL"), flipped=True),
        TapStrip("VDD", "n", width),
        Row(table, "ptail.tail", [["VDD", "CLK", "TAIL", "CLK", "VDD"]]),
        switches(table, "ptail", "p"),
        TapStrip("VDD", "n", width),
        "end",
    ]


def ntail_items(table, width):
    # M7 to M12 share the rail cross-coupled PMOS row. Each equaliser is split into two halves,
    # one at each end, so the row stays mirrored with the nets of each pair exchanged.
    rail_cross = shared_source(table["ntail.rail_cross"], "VDD", ("OUTP", "OUTM"), ("OUTM", "OUTP"), "VDD")
    cross = split_source(table["ntail.cross"], ("DM", "OUTP", "OUTM"), ("DP", "OUTM", "OUTP"), "VSS")
    equalisers = [("ntail.equaliser", ["DP", "CLK", "DM"]), ("ntail.equaliser", ["OUTP", "CLK", "OUTM"])]
    return [
        TapStrip("VSS", "p", width),
        switches(table, "ntail", "n"),
        TapStrip("VSS", "p", width),
        Row(table, "ntail.tail", [["VSS", "CLK", "TAIL", "CLK", "VSS"]]),
        Row(table, "ntail.pair", shared_source(table["ntail.pair"], "TAIL", ("HIN", "DM"), ("HREF", "DP"), "TAIL")),
        Row(table, "ntail.cross", cross),
        Row(table, "nand.pull_down", [["Q", "QB", "~NQ", "OUTM", "VSS", "OUTP", "~NQB", "Q", "QB"]], symmetric=True),
        TapStrip("VSS", "p", width),
        "nwell",
        TapStrip("VDD", "n", width),
        Row(table, "ntail.rail_cross", equalisers
            + [("ntail.reset_int", ["DM", "CLK", "VDD"]), ("ntail.reset_out", ["OUTM", "CLK", "VDD"])] + rail_cross
            + [("ntail.reset_out", ["VDD", "CLK", "OUTP"]), ("ntail.reset_int", ["VDD", "CLK", "DP"])] + equalisers[::-1],
            flipped=True),
        Row(table, "nand.input", [["Q", "OUTM", "VDD", "OUTP", "QB"]], symmetric=True),
        Row(table, "nand.feedback", [["Q", "QB", "VDD", "Q", "QB"]]),
        switches(table, "ntail", "p"),
        TapStrip("VDD", "n", width),
        "end",
    ]


def comparator_items(tap, width):
    table = device_sizes(tap)
    return (ptail_items if sizes.comparator(tap).tail == "p" else ntail_items)(table, width)


class Comparator:
    """One latch and its SR latch, stacked as rows and ties, with tracks to the side columns."""

    def __init__(self, items, nets):
        self.items, self.nets = items, nets

    def net(self, role):
        if role.startswith("~"):
            return role
        return self.nets.get(role, f"{self.nets['prefix']}_{role}")

    def place(self, y):
        """Give every item its height and every bank its tracks, from y upwards."""
        self.placed, self.tracks, self.wells = [], [], []
        self.bottom = y
        well_start, rows = None, []
        for item in self.items:
            if item == "nwell":
                well_start = y
                continue
            if item == "end":
                self.wells.append((well_start, y - ITEM_GAP / 2))
                continue
            if isinstance(item, TapStrip):
                centre = snap(y + item.below)
                self.placed.append((item, centre, None, None, None))
                self.tracks.append([item.net, centre, [-item.width / 2 + 0.1, item.width / 2 - 0.1], []])
                y = centre + item.above + ITEM_GAP
                continue
            # Each bank can put either member of every pair outside; the banks' heights do not change.
            y, choices = snap(y), []
            for swap_low in (0, 1):
                for swap_high in (0, 1):
                    low_nets = bank_order({net for net, _ in item.pins_bottom()}, swap_low)
                    high_nets = bank_order({net for net, _ in item.pins_top()}, swap_high)
                    low = {net: y + TRACK_PITCH / 2 + i * TRACK_PITCH for i, net in enumerate(low_nets) if net}
                    origin = snap(y + len(low_nets) * TRACK_PITCH + item.below)
                    base = origin + item.above
                    high = {net: base + TRACK_PITCH / 2 + i * TRACK_PITCH for i, net in enumerate(high_nets) if net}
                    lengths = item.stripes(origin, low, high)
                    excess = [lengths.get(a, 0.0) - lengths.get(b, 0.0) for a, b in PAIRS]
                    choices.append((excess, low, high, origin, y, base + len(high_nets) * TRACK_PITCH))
            rows.append((item, choices))
            self.placed.append(None)
            y = choices[0][-1] + ITEM_GAP
        self.top = y - ITEM_GAP

        # The choices that leave the latch pairs' stripe lengths most nearly equal, then the rest.
        best, best_cost = None, None
        for picks in itertools.product(range(4), repeat=len(rows)):
            totals = [sum(rows[r][1][pick][0][p] for r, pick in enumerate(picks)) for p in range(len(PAIRS))]
            cost = sum(abs(total) * (1.0 if PAIRS[p] in INNER_PAIRS else 0.01) for p, total in enumerate(totals))
            if best_cost is None or cost < best_cost - 1e-9:
                best, best_cost = picks, cost
        slots = iter(index for index, entry in enumerate(self.placed) if entry is None)
        for (item, choices), pick in zip(rows, best):
            _, low, high, origin, bottom, top = choices[pick]
            x0 = snap(-item.width / 2)
            # A flipped row is drawn upright and mirrored about its own middle.
            mirror = snap(bottom + top) if item.flipped else None
            self.placed[next(slots)] = (item, origin, (low, bottom), (high, top), mirror)
            for bank, pins in ((low, item.pins_bottom()), (high, item.pins_top())):
                for net, track_y in bank.items():
                    # A pair's tracks also span the mirror of the partner's pins, so both come out equal.
                    mirrored = [-(x0 + x) for n, x in pins if n == PARTNER.get(net)]
                    real_y = round(mirror - track_y, 3) if mirror is not None else track_y
                    self.tracks.append([net, real_y, [x0 + x for n, x in pins if n == net], mirrored])
        # tracks carry roles until here; name them now
        for track in self.tracks:
            track[0] = (track[0], self.net(track[0]))

    def latch_span(self):
        """Heights that the latch nets' columns cover, with room for a strap's width."""
        ys = [y for (role, _), y, *_ in self.tracks if role in PARTNER and any(role in pair for pair in INNER_PAIRS)]
        return min(ys) - 1.5, max(ys) + 1.5

    def draw(self, drawing):
        for item, origin, low, high, mirror in self.placed:
            if isinstance(item, TapStrip):
                item.draw(drawing, -item.width / 2, origin)
                continue
            drawing.mirror = mirror
            item.draw(drawing, snap(-item.width / 2), origin, high, low)
            drawing.mirror = None
        for start, end in self.wells:
            rows = [item for item, origin, *_ in self.placed if start <= origin <= end]
            half = max(item.width for item in rows) / 2
            drawing.box("nwell", -half - 0.6, start - 0.2, half + 0.6, end)


# LADDER AND CAPACITORS

def resistor(drawing, x, y, width, length):
    """res_high_po with slotted end contacts. (x, y) is the bottom left of the poly; returns head centres."""
    head = 2.08
    total = length + 2 * head
    drawing.box("poly", x, y, x + width, y + total)
    drawing.box("polyres", x, y + head, x + width, y + head + length)
    drawing.box("npc", x - 0.095, y - 0.095, x + width + 0.095, y + total + 0.095)
    slots = int((width - 0.57 - 0.19) / 0.71 + 1e-6) + 1
    first = x + width / 2 - (slots - 1) * 0.71 / 2
    heads = []
    for bottom in (y + 0.08, y + head + length):
        for i in range(slots):
            drawing.box("licon", first + i * 0.71 - 0.095, bottom, first + i * 0.71 + 0.095, bottom + 2.0)
        drawing.box("li", x, bottom - 0.08, x + width, bottom + 2.08)
        via_array(drawing, "mcon", x + 0.1, bottom, x + width - 0.1, bottom + 2.0, 0.17, 0.19)
        drawing.box("met1", x + 0.02, bottom - 0.03, x + width - 0.02, bottom + 2.03)
        heads.append((x + width / 2, bottom + 1.0))
    return heads


def capacitor(drawing, x, y, side):
    """MIM square, top plate on met4. The met3 bottom plate is drawn by the caller."""
    drawing.box("capm", x, y, x + side, y + side)
    drawing.box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    via_array(drawing, "via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.2)


# ASSEMBLY

CELLS = ["pentac_slice", "pentac_cmp_tap1", "pentac_cmp_tap31"]


def cell_plan(name):
    """Comparators of a cell as (tap, net prefix, INN, Q, QB), and whether it holds the ladder."""
    if name == "pentac_slice":
        return [(12, "X12", "TAP12", "Q12", "QB12"), (13, "X13", "TAP13", "Q13", "QB13")], True
    match = re.fullmatch(r"pentac_cmp_tap(\d+)", name)
    if not match:
        raise ValueError(f"no layout for {name}")
    return [(int(match[1]), "X", "VREF", "Q", "QB")], False


def cap_rows(comparator, tap):
    """Rows of the cap grid beside one comparator, each one net: the hold capacitors, then the
    tap's squares."""
    rows = [(comparator.net("HIN"), 1, HOLD_SIDE), (comparator.net("HREF"), 1, HOLD_SIDE)]
    count = TAP_CAPS if tap else 0
    while count > 0:
        rows.append((tap, min(CAP_COLUMNS, count), CAP_SIDE))
        count -= CAP_COLUMNS
    return rows


def build(name):
    plan, ladder = cell_plan(name)
    drawing = Drawing(name)
    width = 0.0
    for tap, *_ in plan:
        width = max([width] + [item.width for item in comparator_items(tap, 0) if not isinstance(item, (str, TapStrip))])
    width = snap(width + 1.0)
    comparators, taps = [], []
    for tap, prefix, inn, q, qb in plan:
        clock = "CKB" if sizes.comparator(tap).tail == "p" else "CK"
        comparators.append(Comparator(comparator_items(tap, width), {
            "prefix": prefix, "INP": "VIN", "INN": inn, "CLK": clock, "Q": q, "QB": qb,
            "VDD": "VDDA", "VSS": "VSSA", "SAMPLE": "SMP", "SAMPLEB": "SMPB"}))
        taps.append(inn if ladder else None)
    inner = tuple(prefix for _, prefix, *_ in plan)

    # columns over and beside the rows
    column_x, offset = {}, 0.0
    for a, b in PAIRS:
        offset += LATCH_COLUMN_PITCH if (a, b) in INNER_PAIRS else COLUMN_PITCH
        column_x[a], column_x[b] = -offset, offset
    edge = max(width / 2, offset) + 1.2
    for i, role in enumerate(SINGLES):
        column_x[role, "left"] = -(edge + i * COLUMN_PITCH)
        column_x[role, "right"] = edge + i * COLUMN_PITCH

    # Each comparator has its own rows of caps beside it, one net a row.
    pitch = CAP_SIDE + 2.0
    cap_x = column_x["VSS", "right"] + 1.6
    grid, y = [], 0.0
    for comparator, tap in zip(comparators, taps):
        comparator.place(y)
        rows, base = cap_rows(comparator, tap), comparator.bottom
        busy = comparator.latch_span()
        placed = []
        for net, count, side in rows:
            # Each strap crosses the comparator below or above the latch nets' columns, and its
            # cap moves up until its side reaches that height.
            low_end, high_end = base + 1.0, base + side - 1.0
            strap = min(max(base + side / 2, low_end), high_end)
            if busy[0] < strap < busy[1]:
                if low_end <= busy[0]:
                    strap = busy[0]
                else:
                    base = max(base, busy[1] + 1.0 - side)
                    strap = max(base + 1.0, busy[1])
            placed.append((net, count, side, base, snap(strap)))
            base += side + 2.0
        grid.append((comparator, tap, placed))
        y = max(comparator.top, base) + 1.0

    for comparator in comparators:
        comparator.draw(drawing)

    # straps on met4, one a row of caps, at the row's centre
    straps = {}
    for comparator, tap, placed in grid:
        for net, count, side, base, strap in placed:
            straps.setdefault(net, strap)

    # tracks and columns
    spans, single_owner = {}, {}
    for comparator in comparators:
        for (role, net), y, xs, mirrored in comparator.tracks:
            if role in SINGLES:
                # A net that two roles share, such as a clock, keeps the columns of the first.
                owner = single_owner.setdefault(net, role)
                columns = [column_x[owner, "left"], column_x[owner, "right"]]
                ends = columns
            else:
                columns = [column_x[role]]
                ends = columns + xs + mirrored
            drawing.box("met2", min(ends) - 0.2, y - TRACK / 2, max(ends) + 0.2, y + TRACK / 2)
            for x_col in columns:
                drawing.square("via2", x_col, y, 0.2)
                spans.setdefault((x_col, net), []).append(y)
    strap_column = {}
    for comparator, tap, placed in grid:
        for role in ("INN", "HIN", "HREF"):
            net = comparator.net(role)
            if net in straps:
                strap_column[net] = column_x[role]
                spans.setdefault((column_x[role], net), []).append(straps[net])
    # The columns of an inner pair cover the same heights.
    for comparator in comparators:
        for a, b in (("OUTM", "OUTP"), ("DM", "DP"), ("HIN", "HREF")):
            keys = [(column_x[role], comparator.net(role)) for role in (a, b)]
            if all(key in spans for key in keys):
                both = spans[keys[0]] + spans[keys[1]]
                for key in keys:
                    spans[key] = both
    column_of = {}
    for (x_col, net), ys in spans.items():
        drawing.box("met3", x_col - COLUMN / 2, min(ys) - 0.4, x_col + COLUMN / 2, max(ys) + 0.4)
        column_of.setdefault(net, (x_col, min(ys), max(ys)))

    # ladder left of the columns, each unit's top head at its tap's strap
    heads = {}
    if ladder:
        res_width, res_length, parallel = LADDER_UNIT
        ladder_x = column_x["VSS", "left"] - 2.0 - parallel * (res_width + 1.0)
        for tap in taps:
            bottom = straps[tap] - 1.0 - 0.08 - 2.08 - res_length
            units = [resistor(drawing, ladder_x + i * (res_width + 1.0), bottom, res_width, res_length) for i in range(parallel)]
            (_, y_low), (_, y_high) = units[0]
            span = (ladder_x, ladder_x + parallel * (res_width + 1.0) - 1.0)
            for layer in ("rpm", "psdm"):
                drawing.box(layer, span[0] - 0.2, bottom - 0.2, span[1] + 0.2, bottom + res_length + 2 * 2.08 + 0.2)
            for y in (y_low, y_high):
                drawing.box("met1", span[0] + 0.02, y - 1.03, span[1] - 0.02, y + 1.03)
            heads[tap] = ((sum(span) / 2, y_low), (sum(span) / 2, y_high))
            via_stack(drawing, sum(span) / 2, y_high, 1, 4, size=1.6)
        for below, above in zip(taps, taps[1:]):
            drawing.box("met1", heads[below][1][0] - 1.5, heads[below][1][1], heads[below][1][0] + 1.5, heads[above][0][1])

    # caps, their plates and straps
    for comparator, tap, placed in grid:
        for net, count, side, base, y in placed:
            for k in range(count):
                capacitor(drawing, cap_x + k * pitch, base, side)
            drawing.box("met4", cap_x + 0.2, y - 1.0, cap_x + (count - 1) * pitch + side - 0.2, y + 1.0)
            if y != straps[net]:
                continue
            start = heads[tap][1][0] - 0.8 if net == tap else strap_column[net] - 0.5
            drawing.box("met4", start, y - 0.5, cap_x + 0.5, y + 0.5)
            drawing.square("via3", strap_column[net], y, 0.2)
            if net == tap:
                drawing.label("met4", tap, column_x["VSS", "left"] - 1.0, y)
        # join the rows of the tap's squares at their left edge
        tap_rows = [base for net, _, _, base, _ in placed if net == tap]
        if tap_rows:
            drawing.box("met4", cap_x + 0.2, tap_rows[0] + 0.2, cap_x + 2.2, tap_rows[-1] + CAP_SIDE - 0.2)

    # one bottom plate under the whole grid, joined to the VSSA column
    first, last = grid[0][2][0], grid[-1][2][-1]
    right = max((count - 1) * pitch + side for *_, placed in grid for _, count, side, *_ in placed)
    drawing.box("met3", column_x["VSS", "right"] - COLUMN / 2, first[3] - 1.0, cap_x + right + 1.0, last[3] + last[2] + 1.0)

    # ports: every net that leaves a comparator, on its column
    if ladder:
        drawing.label("met1", "TAP11", *heads[taps[0]][0])
    for net, (x_col, y1, y2) in column_of.items():
        if not net.startswith(inner + ("TAP",)):
            drawing.label("met3", net, x_col, (y1 + y2) / 2)
    return drawing


def main():
    # The cell is named by the file, so make can build each GDS on its own.
    outs = [Path(arg) for arg in sys.argv[1:]] or [Path("build/gds") / f"{cell}.gds" for cell in CELLS]
    for out in outs:
        out.parent.mkdir(parents=True, exist_ok=True)
        build(out.stem).layout.write(str(out))


if __name__ == "__main__":
    main()
