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
# Every pair is split into two-finger units. The input pair's model follows the tap's Vt
# flavour in the size table, so a standard-Vt pair is drawn without lvtn.
PAIR_MODELS = {
    ("p", "lvt"): "pfet_01v8_lvt", ("p", "svt"): "pfet_01v8",
    ("n", "lvt"): "nfet_01v8_lvt", ("n", "svt"): "nfet_01v8",
}
GRADED = {
    "ptail.pair": (None, 4),  # model by flavour
    "ptail.cross": ("pfet_01v8_lvt", 4),
    "ptail.rail_cross": ("nfet_01v8", 4),
    "ntail.pair": (None, 4),  # model by flavour
    "ntail.cross": ("nfet_01v8", 4),
    "ntail.rail_cross": ("pfet_01v8", 4),
    "ntail.equaliser": ("pfet_01v8", 2),  # halves at the two ends of the row
    "ptail.tail": ("pfet_01v8_hvt", 2),
    "ntail.tail": ("nfet_01v8", 2),
}
SWITCH_MODELS = {"n": "nfet_01v8_lvt", "p": "pfet_01v8_lvt"}
SWITCH_SPLIT = 1.0  # switch halves this wide or wider take two fingers
FIXED = {
    "ptail.reset_out": ("nfet_01v8", 0.42, 0.15, 1),
    "ptail.reset_int": ("nfet_01v8", 1, 0.5, 1),
    "ntail.reset_out": ("pfet_01v8", 0.5, 0.15, 1),
    "ntail.reset_int": ("pfet_01v8", 0.42, 0.15, 1),
    "nor.pull_up": ("pfet_01v8", 2, 0.15, 1),
    "nor.input": ("nfet_01v8", 0.52, 0.15, 1),
    "nor.feedback": ("nfet_01v8", 1, 0.15, 1),
    "nand.pull_down": ("nfet_01v8", 2, 0.15, 1),
    "nand.input": ("pfet_01v8_hvt", 0.5, 0.15, 1),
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
              "equaliser": comparator.equaliser, "tail": comparator.tail_switch}
    for role, (width, length) in graded.items():
        key = f"{tail}.{role}"
        if key in GRADED:
            model, fingers = GRADED[key]
            table[key] = (model or PAIR_MODELS[comparator.tail, comparator.vt], width, length, fingers)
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
SD_MIDDLE = 0.50  # middle strip of a symmetric row
ISLAND_GAP = 0.6
STRIPE = 0.26  # met1 over a contacted strip or gate stub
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
                    # can take contacts at the same level, and the tracks split at the axis can reach them.
                    end = k in (0, len(island) - 1)
                    middle = symmetric and k == len(island) // 2
                    width_here = SD_MIDDLE if middle else SD_END if end else SD_BARE if net.startswith("~") else SD_CONTACT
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
            track = track_y(top_bank[0], net, centre)
            drawing.box("met1", centre - STRIPE / 2, first - 0.085 - 0.06, centre + STRIPE / 2, track + 0.16)
            drawing.square("via1", centre, track, 0.15)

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
            track = track_y(bottom_bank[0], net, cx)
            drawing.box("met1", cx - STRIPE / 2, yc + 0.145, cx + STRIPE / 2, track - 0.16)
            drawing.square("via1", cx, track, 0.15)
        if self.contacts:
            # npc encloses each poly licon by 0.1 (licon.15); a licon on a lone 0.15 um gate is
            # 0.01 wider than the gate on each side, so the edge follows the licon there.
            left = min(min(x1, centre - 0.085) for _, centre, x1, _, _ in self.contacts)
            right = max(max(x2, centre + 0.085) for _, centre, _, x2, _ in self.contacts)
            drawing.box("npc", x0 + left - 0.1, npc_low, x0 + right + 0.1, npc_high)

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
    """Every pair is drawn ABBA, so both devices share one centroid. The outer units see more of
    the row's surroundings than the inner ones, so the cross-coupled rows put the other net's
    units outside (DP and OUTP) than the input pair and the rail row do (DM and OUTM), and the
    excess of one row cancels the other's."""
    fingers = size[3]
    if fingers % 4:
        raise ValueError(f"{size}: a matched pair needs a multiple of 4 fingers")
    return "ABBA" * (fingers // 4)


def shared_source(size, source, a, b, dummy):
    """Pair on one diffusion, with a dummy finger at each end and one between the halves. a and b
    are (gate, drain)."""
    pattern = units(size)
    island = [source, dummy, source]
    for number, unit in enumerate(pattern):
        if number == len(pattern) // 2:
            island += [dummy, source]
        gate, drain = a if unit == "A" else b
        island += [gate, drain, gate, source]
    return [island + [dummy, source]]


def split_source(size, a, b, dummy):
    """Interdigitated pair whose sources differ. a and b are (source, gate, drain); dummies are shorted.
    A dummy also sits between the two halves, so that every unit has a dummy on one side and a unit
    of the other device on the other."""
    pattern = units(size)
    islands = [[dummy, dummy, dummy]]
    for number, unit in enumerate(pattern):
        if number == len(pattern) // 2:
            islands.append([dummy, dummy, dummy])
        source, gate, drain = a if unit == "A" else b
        islands.append([source, gate, drain, gate, source])
    return islands + [[dummy, dummy, dummy]]


# COMPARATORS
# Nets by role. The two nets of a pair take mirrored columns over the rows, and in every bank
# each takes the other's track across the axis. Single nets have a column on each side.

PAIRS = [("OUTM", "OUTP"), ("DM", "DP"), ("QB", "Q"), ("INP", "INN"), ("HIN", "HREF")]
SINGLES = ["CLK", "TAIL", "SAMPLE", "SAMPLEB", "VDD", "VSS"]
INNER_PAIRS = [("OUTM", "OUTP"), ("DM", "DP")]
PARTNER = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
HOP_X = 0.55  # via2 of a hopper, either side of the axis
HOP_END = 0.30  # inner end of a hopper's met2
SPLIT_END = 0.30  # inner end of a single net's met2 where a jogger passes
SPLIT_X = 0.075  # inner end of a shared track, either side of the axis


def track_y(bank, net, x):
    return bank[net][1 if x > 0 else 0]


def bank_slots(pins, hops):
    """Tracks of one bank from the row upwards, each a list of the roles it carries, the pairs
    that cross over at the axis as (hopper, jogger), and the pairs drawn straight.

    The two members of a pair exchange tracks at the axis, so each one's wiring is the other's
    mirror. A pair whose members stay on their own columns' sides shares one track, split at the
    axis. A pair that must cross takes two tracks, with a single net split at the axis (or else a
    spacer) between them: the jogger changes track in met2 at the axis and the hopper passes over
    it in met3. Where either member could hop, they take turns from bank to bank, counted in hops.
    Two crossings can sit next to each other only as a low-bar and high-bar couple, so every
    second one is followed by a spacer. A row that is not mirrored (the planted fault) can leave
    a pair with no hopper, and that pair takes two whole tracks."""
    roles = {net for net, _ in pins}
    crossings, shared, straight = [], [], []
    for a, b in PAIRS:
        if a not in roles and b not in roles:
            continue
        if any(x > 0 for net, x in pins if net == a) or any(x < 0 for net, x in pins if net == b):
            inner = {role: min((abs(x) for net, x in pins if net == role), default=HOP_X) for role in (a, b)}
            jogger = min(inner, key=inner.get)
            if abs(inner[a] - inner[b]) < 1e-6:
                jogger = (a, b)[hops.get(a, 0) % 2]
                hops[a] = hops.get(a, 0) + 1
            hopper = b if jogger == a else a
            if inner[hopper] < HOP_END + 0.155:
                straight.append((a, b))
            else:
                crossings.append((hopper, jogger))
        else:
            if min(abs(x) for net, x in pins if net in (a, b)) < SPLIT_X + 0.16:
                raise ValueError(f"{a} and {b} cannot share a track at the axis")
            shared.append([a, b])
    singles = [role for role in SINGLES if role in roles]
    splittable = [role for role in singles if min(abs(x) for net, x in pins if net == role) >= SPLIT_END + 0.16]
    split = splittable[:len(crossings)]
    others = shared + [[role] for pair in straight for role in pair] + [[role] for role in singles if role not in split]
    slots = []
    for number, (hopper, jogger) in enumerate(crossings):
        if number and number % 2 == 0:
            slots.append(others.pop(0) if others else [])
        slots += [[hopper], [split[number]] if number < len(split) else [], [jogger]]
    return slots + others, crossings, straight, split


def bank_tracks(slots, straight, y):
    """Left and right track heights of every role in a bank whose first slot is at y."""
    slot = {role: y + TRACK_PITCH / 2 + i * TRACK_PITCH for i, roles in enumerate(slots) for role in roles}
    tracks = {}
    for role, track in slot.items():
        partner = PARTNER.get(role)
        crossed = partner in slot and not any(role in pair for pair in straight)
        tracks[role] = (track, slot[partner] if crossed else track)
    return tracks


def switches(table, tail, kind):
    """Transmission gate halves for both latch inputs, the hold nodes in the middle of two fingers."""
    size, gate = (f"{tail}.switch_n", "SAMPLE") if kind == "n" else (f"{tail}.switch_p", "SAMPLEB")
    if table[size][3] == 1:
        return Row(table, size, [["INP", gate, "HIN"], ["HREF", gate, "INN"]])
    return Row(table, size, [["INP", gate, "HIN", gate, "INP"], ["INN", gate, "HREF", gate, "INN"]])


def ptail_items(table, width):
    # M7 to M10 share the rail cross-coupled NMOS row, two at each end.
    rail_cross = shared_source(table["ptail.rail_cross"], "VSS", ("OUTP", "OUTM"), ("OUTM", "OUTP"), "VSS")
    cross = split_source(table["ptail.cross"], ("DP", "OUTM", "OUTP"), ("DM", "OUTP", "OUTM"), "VDD")
    return [
        TapStrip("VSS", "p", width),
        switches(table, "ptail", "n"),
        TapStrip("VSS", "p", width),
        Row(table, "nor.feedback", [["Q", "QB", "VSS", "Q", "QB"]], symmetric=True),
        Row(table, "nor.input", [["Q", "OUTM", "VSS", "OUTP", "QB"]], flipped=True, symmetric=True),
        Row(table, "ptail.rail_cross", [("ptail.reset_int", ["DM", "CLK", "VSS"]), ("ptail.reset_out", ["OUTM", "CLK", "VSS"])]
            + rail_cross + [("ptail.reset_out", ["VSS", "CLK", "OUTP"]), ("ptail.reset_int", ["VSS", "CLK", "DP"])]),
        TapStrip("VSS", "p", width),
        "nwell",
        TapStrip("VDD", "n", width),
        Row(table, "nor.pull_up", [["Q", "QB", "~PQ", "OUTM", "VDD", "OUTP", "~PQB", "Q", "QB"]], symmetric=True),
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
    cross = split_source(table["ntail.cross"], ("DP", "OUTM", "OUTP"), ("DM", "OUTP", "OUTM"), "VSS")
    equalisers = [("ntail.equaliser", ["DP", "CLK", "DM"]), ("ntail.equaliser", ["OUTP", "CLK", "OUTM"])]
    return [
        TapStrip("VSS", "p", width),
        switches(table, "ntail", "n"),
        TapStrip("VSS", "p", width),
        Row(table, "ntail.tail", [["VSS", "CLK", "TAIL", "CLK", "VSS"]]),
        Row(table, "ntail.pair", shared_source(table["ntail.pair"], "TAIL", ("HIN", "DM"), ("HREF", "DP"), "TAIL")),
        TapStrip("VSS", "p", width),  # keeps the 24 um cross-coupled pair within 15 um of a tie (LU.2)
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
        Row(table, "nand.feedback", [["Q", "QB", "VDD", "Q", "QB"]], symmetric=True),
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
        self.placed, self.banks, self.wells, self.hops = [], [], [], {}
        self.bottom = y
        well_start = None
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
                self.banks.append(({item.net: (centre, centre)}, [], [], []))
                y = centre + item.above + ITEM_GAP
                continue
            y, x0 = snap(y), snap(-item.width / 2)
            pins = [[(net, x0 + x) for net, x in item.pins_bottom()], [(net, x0 + x) for net, x in item.pins_top()]]
            (low_slots, low_crossings, low_straight, low_split), (high_slots, high_crossings, high_straight, high_split) = (bank_slots(bank_pins, self.hops) for bank_pins in pins)
            low = bank_tracks(low_slots, low_straight, y)
            origin = snap(y + len(low_slots) * TRACK_PITCH + item.below)
            base = origin + item.above
            high = bank_tracks(high_slots, high_straight, base)
            top = base + len(high_slots) * TRACK_PITCH
            # A flipped row is drawn upright and mirrored about its own middle.
            mirror = snap(y + top) if item.flipped else None
            self.placed.append((item, origin, (low, y), (high, top), mirror))
            for bank, bank_pins, crossings, split in ((low, pins[0], low_crossings, low_split), (high, pins[1], high_crossings, high_split)):
                if mirror is not None:
                    bank = {role: tuple(round(mirror - track, 3) for track in tracks) for role, tracks in bank.items()}
                self.banks.append((bank, bank_pins, crossings, split))
            y = top + ITEM_GAP
        self.top = y - ITEM_GAP

    def latch_span(self):
        """Heights that the latch nets' columns cover, with room for a strap's width."""
        ys = [track for bank, *_ in self.banks for role, tracks in bank.items()
              if any(role in pair for pair in INNER_PAIRS) for track in tracks]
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

def draw_bank(drawing, comparator, bank, pins, crossings, split, column_x, spans, single_owner):
    """met2 of one bank, with the via2 to every column that it reaches."""
    bars = {}
    for number, (hopper, jogger) in enumerate(sorted(crossings, key=lambda pair: min(bank[pair[0]]))):
        bars[hopper] = "low" if number % 2 == 0 else "high"
        bars[jogger] = None
    for role in bank:
        net = comparator.net(role)
        if role in SINGLES:
            # A net that two roles share, such as a clock, keeps the columns of the first.
            owner = single_owner.setdefault(net, role)
            columns = [column_x[owner, "left"], column_x[owner, "right"]]
            y = bank[role][0]
            if role in split:
                drawing.box("met2", columns[0] - 0.2, y - TRACK / 2, -SPLIT_END, y + TRACK / 2)
                drawing.box("met2", SPLIT_END, y - TRACK / 2, columns[1] + 0.2, y + TRACK / 2)
            else:
                drawing.box("met2", columns[0] - 0.2, y - TRACK / 2, columns[1] + 0.2, y + TRACK / 2)
            for x_col in columns:
                drawing.square("via2", x_col, y, 0.2)
                spans.setdefault((x_col, net), []).append(y)
            continue

        # Each side of a pair member spans its own pins and the mirror of the partner's.
        partner, x_col = PARTNER[role], column_x[role]
        sides = {}
        for sign in (-1, 1):
            xs = [x for n, x in pins if n == role and x * sign > 0] + [-x for n, x in pins if n == partner and x * sign < 0]
            if x_col * sign > 0:
                xs.append(x_col)
            if xs:
                sides[sign] = (track_y(bank, role, sign), [abs(x) for x in xs])
        if len(sides) == 2 and sides[-1][0] == sides[1][0]:
            y = sides[1][0]
            drawing.box("met2", -max(sides[-1][1]) - 0.2, y - TRACK / 2, max(sides[1][1]) + 0.2, y + TRACK / 2)
            sides = {}
        for sign, (y, xs) in sides.items():
            outer = max(xs) + 0.2
            if role not in bars:
                inner = max(min(xs) - 0.2, SPLIT_X)
            elif bars[role] is None:
                inner = -0.15
            else:
                inner = HOP_END
            drawing.box("met2", sign * inner, y - TRACK / 2, sign * outer, y + TRACK / 2)
        y = track_y(bank, role, x_col)
        drawing.square("via2", x_col, y, 0.2)
        spans.setdefault((x_col, net), []).append(y)

        # crossover at the axis
        if role in bars:
            y_left, y_right = bank[role]
            low, high = sorted((y_left, y_right))
            if bars[role] is None:
                drawing.box("met2", -0.15, low - TRACK / 2, 0.15, high + TRACK / 2)
                continue
            for sign, y in ((-1, y_left), (1, y_right)):
                drawing.square("via2", sign * HOP_X, y, 0.2)
            bar = low if bars[role] == "low" else high
            leg = -HOP_X if (y_left == high) == (bars[role] == "low") else HOP_X
            drawing.box("met3", -HOP_X - COLUMN / 2, bar - COLUMN / 2, HOP_X + COLUMN / 2, bar + COLUMN / 2)
            drawing.box("met3", leg - COLUMN / 2, low - COLUMN / 2, leg + COLUMN / 2, high + COLUMN / 2)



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
    """Rows of caps beside one comparator as (net, count, side, sign), sign -1 for the left of the
    axis. The hold capacitors share the first row, one each side, then come the tap's squares."""
    rows = [[(comparator.net("HIN"), 1, HOLD_SIDE, -1), (comparator.net("HREF"), 1, HOLD_SIDE, 1)]]
    count = TAP_CAPS if tap else 0
    while count > 0:
        rows.append([(tap, min(CAP_COLUMNS, count), CAP_SIDE, 1)])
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
        for row in rows:
            # Each strap crosses the comparator below or above the latch nets' columns, and its
            # cap moves up until its side reaches that height.
            side = max(cap[2] for cap in row)
            low_end, high_end = base + 1.0, base + side - 1.0
            strap = min(max(base + side / 2, low_end), high_end)
            if busy[0] < strap < busy[1]:
                if low_end <= busy[0]:
                    strap = busy[0]
                else:
                    base = max(base, busy[1] + 1.0 - side)
                    strap = max(base + 1.0, busy[1])
            placed += [(net, count, side, base, snap(strap), sign) for net, count, side, sign in row]
            base += side + 2.0
        grid.append((comparator, tap, placed))
        y = max(comparator.top, base) + 1.0

    for comparator in comparators:
        comparator.draw(drawing)

    # straps on met4, one a row of caps, at the row's centre
    straps = {}
    for comparator, tap, placed in grid:
        for net, count, side, base, strap, sign in placed:
            straps.setdefault(net, strap)

    # tracks and columns
    spans, single_owner = {}, {}
    for comparator in comparators:
        for bank, pins, crossings, split in comparator.banks:
            draw_bank(drawing, comparator, bank, pins, crossings, split, column_x, spans, single_owner)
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
        ladder_x = -(cap_x + HOLD_SIDE + 1.0) - 2.0 - parallel * (res_width + 1.0)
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
        for net, count, side, base, y, sign in placed:
            near = sign * cap_x
            for k in range(count):
                x = near + sign * k * pitch
                capacitor(drawing, min(x, x + sign * side), base, side)
            drawing.box("met4", near + sign * 0.2, y - 1.0, near + sign * ((count - 1) * pitch + side - 0.2), y + 1.0)
            if y != straps[net]:
                continue
            start = heads[tap][1][0] - 0.8 if net == tap else strap_column[net] - sign * 0.5
            drawing.box("met4", start, y - 0.5, near + sign * 0.5, y + 0.5)
            drawing.square("via3", strap_column[net], y, 0.2)
            if net == tap:
                drawing.label("met4", tap, column_x["VSS", "left"] - 1.0, y)
        # join the rows of the tap's squares at their left edge
        tap_rows = [base for net, _, _, base, *_ in placed if net == tap]
        if tap_rows:
            drawing.box("met4", cap_x + 0.2, tap_rows[0] + 0.2, cap_x + 2.2, tap_rows[-1] + CAP_SIDE - 0.2)

    # One bottom plate under the right-hand caps and one under each comparator's left-hand cap,
    # each joined to its VSSA column.
    first, last = grid[0][2][0], grid[-1][2][-1]
    right = max((count - 1) * pitch + side for *_, placed in grid for _, count, side, *_ in placed)
    drawing.box("met3", column_x["VSS", "right"] - COLUMN / 2, first[3] - 1.0, cap_x + right + 1.0, last[3] + last[2] + 1.0)
    for *_, placed in grid:
        for net, count, side, base, y, sign in placed:
            if sign < 0:
                drawing.box("met3", -(cap_x + (count - 1) * pitch + side + 1.0), base - 1.0,
                            column_x["VSS", "left"] + COLUMN / 2, base + side + 1.0)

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
