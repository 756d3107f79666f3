# Front-end core layout

import sys

import klayout.db as db

# Device sizes, um, as in the schematic
# LNTA xmn and xmp, replica xnr and xpr, reference xnref: fingers of LNTA_FINGER
LNTA_FINGER = 4.0
LNTA_LENGTH = 0.15
LNTA_N_FINGERS = 20
LNTA_P_FINGERS = 40
REPLICA_N_FINGERS = 4
REPLICA_P_FINGERS = 8
REFERENCE_N_FINGERS = 4

# xpa and xpb, lvt
MIRROR_FINGER = 4.0
MIRROR_LENGTH = 2.0
MIRROR_IN_FINGERS = 4
MIRROR_OUT_FINGERS = 16
# xpc, lvt
TAIL_SOURCE_FINGER = 4.0
TAIL_SOURCE_LENGTH = 4.0
TAIL_SOURCE_FINGERS = 2
# xntd and xnt, each
TAIL_FINGER = 4.0
TAIL_LENGTH = 2.0
TAIL_FINGERS = 4
# xn1 and xn2, each, lvt
PAIR_FINGER = 6.0
PAIR_LENGTH = 2.5
PAIR_FINGERS = 2
# xp1 and xp2, each, lvt
LOAD_FINGER = 5.0
LOAD_LENGTH = 3.0
LOAD_FINGERS = 2

# Finger orders
# Units of two fingers around a drain, A the diode and B its copy. The mirror is drawn in two
# rows of MIRROR_ORDER, one above the other.
TAIL_ORDER = "ABBA"
MIRROR_ORDER = "BBABB"
# Single fingers with the drains outside: A is xn1 or xp1, B is xn2 or xp2.
PAIR_ORDER = "ABBA"

# xsp and xsn, in units of two fingers
SWITCH_FINGER = 5.0
SWITCH_LENGTH = 0.15
SWITCH_FINGERS = 8

# MIM capacitors, w by l: xc1, xcp, xcsh, xcg, xco, xcb, xcc, xclp and xcln
SERIES_CAP = (70.0, 70.0)
PGATE_CAP = (32.0, 32.0)
PAD_CAP = (8.2, 8.2)
GATE_CAP = (5.25, 5.25)
OUTPUT_CAP = (3.0, 3.0)
BIAS_CAP = (32.0, 32.0)
COUPLING_CAP = (45.0, 45.0)
LO_CAP = (22.0, 22.0)

# res_high_po, w, total l and straight segments: xrf, xrsh, xro, xrbp, xrgp and xrgn, xrlo1, xrlo2
# The routing expects these segment counts: an odd count ends the resistor at its far end,
# an even one brings both ends back to the start.
FEEDBACK_RES = (2.0, 9.0, 1)
PAD_RES = (5.0, 0.51, 1)
OUTPUT_RES = (1.0, 3.0, 1)
PGATE_RES = (0.35, 21.0, 3)
LO_GATE_RES = (0.35, 21.0, 2)
LO_TOP_RES = (0.5, 120.0, 8)
LO_BOTTOM_RES = (0.5, 180.0, 12)

GRID = 5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "npc": (95, 20),
}
METALS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
# size, space, inset from the metal edge on every side
CUT_RULES = {"licon": (170, 170, 0), "mcon": (170, 190, 60), "via": (150, 170, 85),
             "via2": (200, 200, 85), "via3": (200, 200, 90)}


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID


def snap(value):
    return value // GRID * GRID


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def grow(rect, by):
    x1, y1, x2, y2 = rect
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def label(layer, x, y, text):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 5)).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def cuts(layer, x1, y1, x2, y2):
    size, space, _ = CUT_RULES[layer]
    pitch = size + space
    count_x = max(1, (x2 - x1 + space) // pitch)
    count_y = max(1, (y2 - y1 + space) // pitch)
    left = x1 + snap((x2 - x1 - (count_x * pitch - space)) // 2)
    bottom = y1 + snap((y2 - y1 - (count_y * pitch - space)) // 2)
    for i in range(count_x):
        for j in range(count_y):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, x, y, x + size, y + size)


def stack(rect, low, high):
    """Metal on every level from low to high over rect, with cuts between."""
    x1, y1, x2, y2 = rect
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        box(level, *rect)
    for level in levels[:-1]:
        cut = CUTS[level]
        inset = CUT_RULES[cut][2]
        cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def pad(x, y, low, high, width=400, height=400):
    """A via stack centred on (x, y)."""
    rect = (x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
    stack(rect, low, high)
    return rect


# Transistors

def interleave(pattern, drain, source, start_with_source=True):
    """Contact columns for fingers in the order of pattern, each drain column shared by the fingers beside it."""
    columns = []
    for i in range(len(pattern) + 1):
        if (i % 2 == 0) == start_with_source:
            columns.append(source)
            continue
        names = {drain[pattern[k]] for k in (i - 1, i) if 0 <= k < len(pattern)}
        if len(names) != 1:
            raise ValueError(f"the fingers beside column {i} of {pattern} have different drains")
        columns.append(names.pop())
    return columns


def doubled(order):
    """The finger pattern of units of two fingers."""
    return "".join(unit * 2 for unit in order)


def check_order(order, fingers_a, fingers_b, size=2):
    if order.count("A") * size != fingers_a or order.count("B") * size != fingers_b:
        raise ValueError(f"finger order {order} does not hold {fingers_a} and {fingers_b} fingers")


class Island:
    """One diffusion with gates across it. Bars join runs of gates above ("top") or below ("bottom")."""

    def __init__(self, x0, y0, width, length, columns, gates, kind, lvt=False, sides=None, bare=()):
        self.x0, self.y0, self.w, self.l = x0, y0, nm(width), nm(length)
        self.columns, self.gates, self.kind, self.bare = columns, gates, kind, set(bare)
        self.sides = sides or ["top"] * len(gates)
        count = len(gates)
        self.gate_x = [x0 + 290 + i * (self.l + 280) for i in range(count)]
        self.x1 = self.gate_x[-1] + self.l + 290
        self.y1 = y0 + self.w
        self.column_x = [x0 + 150] + [gx + self.l + 140 for gx in self.gate_x]
        self.draw(lvt)

    def bar_y(self, side):
        """Centre of the gate contacts on a side."""
        return self.y1 + 320 if side == "top" else self.y0 - 320

    def draw(self, lvt):
        diff = box("diff", self.x0, self.y0, self.x1, self.y1)
        box("nsdm" if self.kind == "n" else "psdm", *grow(diff, 125))
        if self.kind == "p":
            box("nwell", *grow(diff, 180))
        if lvt:
            box("lvtn", *grow(diff, 180))

        # gates and bars
        for gx, side in zip(self.gate_x, self.sides):
            low = self.y0 - (485 if side == "bottom" else 130)
            high = self.y1 + (485 if side == "top" else 130)
            box("poly", gx, low, gx + self.l, high)
        self.runs = []
        start = 0
        for i in range(1, len(self.gates) + 1):
            if i == len(self.gates) or (self.gates[i], self.sides[i]) != (self.gates[start], self.sides[start]):
                self.runs.append(self.bar(start, i - 1))
                start = i

        # source and drain contacts
        self.strip = {}
        for j, x in enumerate(self.column_x):
            self.strip[j] = self.contacts(x, j in self.bare)

    def bar(self, first, last):
        side = self.sides[first]
        left, right = self.gate_x[first], self.gate_x[last] + self.l
        if first == last:
            centres = [left + self.l // 2]
            if self.l < 330:
                spare = 330 - self.l
                if first == 0 and last == len(self.gates) - 1:
                    left, right = left - spare // 2, right + spare - spare // 2
                elif first == 0:
                    left -= spare
                elif last == len(self.gates) - 1:
                    right += spare
                else:
                    raise ValueError("a lone short gate needs a free side")
                centres = [(left + right) // 2]
        elif self.l >= 330:
            centres = [self.gate_x[k] + self.l // 2 for k in range(first, last + 1)]
        else:
            centres = [self.column_x[k] for k in range(first + 1, last + 1)]
        yc = self.bar_y(side)
        box("poly", left, yc - 165, right, yc + 165)
        for x in centres:
            box("licon", x - 85, yc - 85, x + 85, yc + 85)
        box("npc", centres[0] - 185, yc - 185, centres[-1] + 185, yc + 185)
        strap = box("li1", centres[0] - 165, yc - 85, centres[-1] + 165, yc + 85)
        return {"net": self.gates[first], "side": side, "centres": centres, "li": strap, "y": yc,
                "first": first, "last": last}

    def contacts(self, x, bare=False):
        region_low, region_high = self.y0 + 100, self.y1 - 100
        count = (region_high - region_low + 170) // 340
        first = region_low + snap((region_high - region_low - (count * 340 - 170)) // 2)
        for k in range(count):
            box("licon", x - 85, first + k * 340, x + 85, first + k * 340 + 170)
        li_low, li_high = first - 80, first + count * 340 - 170 + 80
        box("li1", x - 85, li_low, x + 85, li_high)
        if bare:
            return (li_low, li_high)
        count = (li_high - li_low + 190) // 360
        first = li_low + snap((li_high - li_low - (count * 360 - 190)) // 2)
        for k in range(count):
            box("mcon", x - 85, first + k * 360, x + 85, first + k * 360 + 170)
        low, high = first - 60, first + count * 360 - 190 + 60
        box("met1", x - 130, low, x + 130, high)
        return (low, high)

    def extend(self, column, y):
        """Carries a column's met1 strip out to y."""
        x = self.column_x[column]
        low, high = self.strip[column]
        box("met1", x - 130, min(low, y), x + 130, max(high, y))

    def reach(self, column, y):
        """Carries a bare column's li1 out to y, with two mcons just short of y for the metal there."""
        x = self.column_x[column]
        low, high = self.strip[column]
        step = 1 if y > high else -1
        box("li1", x - 85, min(low, y), x + 85, max(high, y))
        for k in range(2):
            near = y - step * (80 + k * 360)
            box("mcon", x - 85, near, x + 85, near - step * 170)

    def tie(self, column, run):
        """Joins a column to a gate bar, for a diode or a shorted dummy."""
        bar = self.runs[run]
        x, y = self.column_x[column], bar["y"]
        x1, y1, x2, y2 = bar["li"]
        box("li1", min(x1, x - 85), y1, max(x2, x + 85), y2)
        box("mcon", x - 85, y - 85, x + 85, y + 85)
        self.extend(column, y + 145 if bar["side"] == "top" else y - 145)
        box("met1", x - 130, y - 145, x + 130, y + 145)

    def pickup(self, x, run, high):
        """A stack from a gate bar's li1 up to the metal named high."""
        y = self.runs[run]["y"]
        box("mcon", x - 85, y - 85, x + 85, y + 85)
        box("met1", x - 145, y - 160, x + 145, y + 160)
        if high == "met1":
            return
        box("via", x - 75, y - 75, x + 75, y + 75)
        box("met2", x - 185, y - 185, x + 185, y + 185)
        if high == "met2":
            return
        box("via2", x - 100, y - 100, x + 100, y + 100)

    def via_to(self, column, y1, y2):
        """Via1 from a column's strip to met2 over y1..y2."""
        x = self.column_x[column]
        low, high = self.strip[column]
        cuts("via", x - 75, max(y1, low) + 85, x + 75, min(y2, high) - 85)


def tap_row(x1, y1, x2, kind, height=370):
    """A horizontal tap with its contacts and met1, kind "p" for the substrate, "n" for a well."""
    y2 = y1 + height
    tap = box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", *grow(tap, 125))
    if kind == "n":
        box("nwell", *grow(tap, 180))
    yc = (y1 + y2) // 2
    cuts("licon", x1 + 120, yc - 85, x2 - 120, yc + 85)
    count = (x2 - x1 - 240 + 170) // 340
    used = count * 340 - 170
    left = x1 + 120 + snap((x2 - x1 - 240 - used) // 2)
    box("li1", left - 80, yc - 85, left + used + 80, yc + 85)
    cuts("mcon", left - 80, yc - 85, left + used + 80, yc + 85)
    box("met1", left - 80 - 60, yc - 115, left + used + 80 + 60, yc + 115)
    return tap


def tap_column(x1, y1, y2, kind, width=370):
    """A vertical tap."""
    x2 = x1 + width
    tap = box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", *grow(tap, 125))
    if kind == "n":
        box("nwell", *grow(tap, 180))
    xc = (x1 + x2) // 2
    cuts("licon", xc - 85, y1 + 120, xc + 85, y2 - 120)
    count = (y2 - y1 - 240 + 170) // 340
    used = count * 340 - 170
    bottom = y1 + 120 + snap((y2 - y1 - 240 - used) // 2)
    box("li1", xc - 85, bottom - 80, xc + 85, bottom + used + 80)
    cuts("mcon", xc - 85, bottom - 80, xc + 85, bottom + used + 80)
    box("met1", xc - 115, bottom - 80 - 60, xc + 115, bottom + used + 80 + 60)
    return tap


# Resistors

def res_pitch(width):
    return max(1000, nm(width) + 650)


def resistor(x0, y0, width, length, segments, downward=False, pitch=None):
    """Straight vertical res_high_po segments from (x0, y0), joined in series on met1, going up
    (or down) from y0. Returns the met1 heads of the two ends, the first at the start of segment 0."""
    w, each = nm(width), nm(length / segments)
    pitch = pitch or res_pitch(width)

    def put(layer, x1, y1, x2, y2):
        if downward:
            y1, y2 = 2 * y0 - y2, 2 * y0 - y1
        return box(layer, x1, y1, x2, y2)

    heads = []
    for i in range(segments):
        x = x0 + i * pitch
        put("poly", x, y0 - 2080, x + w, y0 + each + 2080)
        put("polyres", x, y0, x + w, y0 + each)
        ends = []
        for low, high in ((y0 - 2000, y0), (y0 + each, y0 + each + 2000)):
            count = max(1, w // 710)
            span = count * 190 + (count - 1) * 520
            left = x + snap((w - span) // 2)
            for k in range(count):
                put("licon", left + k * 710, low, left + k * 710 + 190, high)
            li = put("li1", left - 80, low - 80, left + span + 80, high + 80)
            cuts("mcon", *li)
            ends.append(box("met1", li[0] - 30, li[1] + 20, li[2] + 30, li[3] - 20))
        heads.append(ends)
    right = x0 + (segments - 1) * pitch + w
    outline = (x0, y0 - each - 2080, right, y0 + 2080) if downward else (x0, y0 - 2080, right, y0 + each + 2080)
    rpm = grow(outline, 200)
    if rpm[2] - rpm[0] < 1270:
        extra = snap((1270 - (rpm[2] - rpm[0])) // 2 + GRID)
        rpm = (rpm[0] - extra, rpm[1], rpm[2] + extra, rpm[3])
    box("rpm", *rpm)
    box("psdm", *grow(outline, 110))
    box("npc", *grow(outline, 95))

    # series joints, alternately at the far and the near end
    for i in range(segments - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = heads[i][end], heads[i + 1][end]
        far = (end == 1) != downward
        if far:
            box("met1", a[0], a[3] - 500, b[2], a[3])
        else:
            box("met1", a[0], a[1], b[2], a[1] + 500)
    return heads[0][0], heads[-1][1 if (segments - 1) % 2 == 0 else 0]


# MIM capacitors

def mim(x0, y0, size):
    """cap_mim_m3_1 with CAPM at (x0, y0). Returns the met3 bottom plate and the met4 top plate."""
    w, l = nm(size[0]), nm(size[1])
    box("capm", x0, y0, x0 + w, y0 + l)
    bottom = box("met3", x0 - 140, y0 - 140, x0 + w + 140, y0 + l + 140)
    upper = box("met4", x0 + 75, y0 + 75, x0 + w - 75, y0 + l - 75)
    cuts("via3", x0 + 200, y0 + 200, x0 + w - 200, y0 + l - 200)
    return bottom, upper


# Floorplan

def width_of(fingers, length):
    return 580 + fingers * nm(length) + (fingers - 1) * 280


def island(x0, y0, finger, length, columns, gates, kind, lvt=False, sides=None, bare=()):
    return Island(x0, y0, finger, length, columns, gates, kind, lvt, sides, bare)


def hline(layer, x1, x2, y, width):
    return box(layer, x1, y - width // 2, x2, y - width // 2 + width)


def vline(layer, x, y1, y2, width):
    return box(layer, x - width // 2, y1, x - width // 2 + width, y2)


def amplifier(xc):
    """The LNTA rows with the reference and the replica inside them."""
    net = {}
    wn = nm(LNTA_FINGER)
    pitch = nm(LNTA_LENGTH) + 280

    # nfet row on one diffusion: half, reference and replica in ABBA, half
    half_n = LNTA_N_FINGERS // 2
    ref_units = REFERENCE_N_FINGERS // 2
    order = "R" * (ref_units // 2) + "P" * (REPLICA_N_FINGERS // 2) + "R" * (ref_units - ref_units // 2)
    pattern = "G" * half_n + doubled(order) + "G" * half_n
    columns = interleave(pattern, {"G": "out", "R": "nref", "P": "rep"}, "vss")
    gates = [{"G": "gate", "R": "nref", "P": "rep"}[name] for name in pattern]
    middle = len(pattern) // 2
    if columns[middle] != "vss":
        raise ValueError("the nfet row has no source column in its middle")
    n_x0 = xc - 150 - middle * pitch
    # Drains on li1 only: a met1 strip beside each source strip would load out with their side coupling.
    drains = [j for j, name in enumerate(columns) if name == "out"]
    n_row = island(n_x0, 0, LNTA_FINGER, LNTA_LENGTH, columns, gates, "n", sides=["bottom"] * len(gates),
                   bare=drains)

    # pfet row: half, replica, half, gates above
    half_p = LNTA_P_FINGERS // 2
    yp = wn + 2400
    rp_width = width_of(REPLICA_P_FINGERS, LNTA_LENGTH)
    rp_x0 = xc - rp_width // 2 // GRID * GRID
    # pbias leaves the replica bar through the gap on its right, down over a source column of the nfet row.
    pbias_column = next(j for j in range(middle, len(columns), 2) if n_row.column_x[j] >= rp_x0 + rp_width + 600)
    pbias_x = n_row.column_x[pbias_column]
    gap = pbias_x + 300 - (rp_x0 + rp_width)
    c_x0 = rp_x0 - gap - width_of(half_p, LNTA_LENGTH)
    d_x0 = rp_x0 + rp_width + gap
    half_columns = interleave("G" * half_p, {"G": "out"}, "vdd")
    half_drains = [j for j, name in enumerate(half_columns) if name == "out"]
    replica = interleave("P" * REPLICA_P_FINGERS, {"P": "rep"}, "vdd")
    p_c = island(c_x0, yp, LNTA_FINGER, LNTA_LENGTH, half_columns, ["pgate"] * half_p, "p", bare=half_drains)
    p_rep = island(rp_x0, yp, LNTA_FINGER, LNTA_LENGTH, replica, ["pbias"] * REPLICA_P_FINGERS, "p")
    p_d = island(d_x0, yp, LNTA_FINGER, LNTA_LENGTH, half_columns, ["pgate"] * half_p, "p", bare=half_drains)
    left, right = min(n_row.x0, c_x0), max(n_row.x1, p_d.x1)

    # substrate tap and vss bus under the nfet row
    tap_y = -1700
    tap_row(left, tap_y, right, "p")
    vss_bus = box("met1", left, tap_y - 400, right, tap_y + 900)
    for j, name in enumerate(n_row.columns):
        if name == "vss":
            n_row.extend(j, tap_y)

    # N-tap and vdd bus over the pfet row
    ntap_y = p_c.y1 + 1100
    tap_row(c_x0, ntap_y, p_d.x1, "n")
    box("nwell", c_x0 - 180, yp - 180, p_d.x1 + 180, ntap_y + 370 + 180)
    vdd_bus = box("met1", left, ntap_y - 200, right, ntap_y + 570)
    for part in (p_c, p_rep, p_d):
        for j, name in enumerate(part.columns):
            if name == "vdd":
                part.extend(j, ntap_y)

    # output bus between the rows
    out_low, out_high = wn + 400, yp - 400
    out_bus = box("met1", left, out_low, right, out_high)
    for j in drains:
        n_row.reach(j, out_low + 700)
    for part in (p_c, p_d):
        for j in half_drains:
            part.reach(j, out_high - 700)

    # gate straps on met3 over the bars
    gate_y = n_row.runs[0]["y"]
    pgate_y = p_c.runs[0]["y"]
    for j in drains:
        n_row.pickup(n_row.column_x[j], 0, "met3")
    for part in (p_c, p_d):
        for j in half_drains:
            part.pickup(part.column_x[j], 0, "met3")
    gate_strap = hline("met3", n_row.gate_x[0], n_row.gate_x[-1] + nm(LNTA_LENGTH), gate_y, 600)
    pgate_strap = hline("met3", p_c.gate_x[0], p_d.gate_x[-1] + nm(LNTA_LENGTH), pgate_y, 600)

    # reference and replica nfets: diodes, and lines down on met2
    net["bias_top"] = tap_y - 400
    strap_y = yp + wn // 2
    lines = []
    for k, run in enumerate(n_row.runs):
        if run["net"] not in ("nref", "rep"):
            continue
        for j in range(run["first"] + 1, run["last"] + 1):
            if n_row.columns[j] == run["net"]:
                n_row.tie(j, k)
                n_row.via_to(j, 0, wn)
                x = n_row.column_x[j]
                vline("met2", x, net["bias_top"], strap_y + 200 if run["net"] == "rep" else wn, 260)
                lines.append((run["net"], x))

    # replica pfet drains join on met2 over the rep lines
    rep_columns = [j for j, name in enumerate(replica) if name == "rep"]
    for j in rep_columns:
        p_rep.via_to(j, strap_y - 300, strap_y + 300)
    hline("met2", p_rep.column_x[rep_columns[0]] - 130, p_rep.column_x[rep_columns[-1]] + 130, strap_y, 600)

    # replica gate bar out to pbias
    x1, y1, x2, y2 = p_rep.runs[0]["li"]
    box("li1", x1, y1, pbias_x + 165, y2)
    p_rep.pickup(pbias_x, 0, "met2")
    # 150 nm wide, to pass between the gate pickups of the nfet drain columns beside it
    vline("met2", pbias_x, net["bias_top"], pgate_y, 150)
    lines.append(("pbias", pbias_x))

    # output on met2 right of the bias lines
    out_met2 = box("met2", pbias_x + 600, out_low, right, out_high)
    cuts("via", out_met2[0] + 85, out_low + 85, right - 85, out_high - 85)

    net.update(left=left, right=right, vss_bus=vss_bus, vdd_bus=vdd_bus, out_bus=out_bus,
               gate_strap=gate_strap, pgate_strap=pgate_strap, gate_y=gate_y, pgate_y=pgate_y,
               lines=lines, top=ntap_y + 570, tap_y=tap_y)
    return net


def bias(right, amp):
    """Servo, tail and mirror below the LNTA, right-aligned at right: nfets under the shared vss bus,
    a met2 channel, and two pfet rows about an N-tap."""
    gap = 1000
    check_order(TAIL_ORDER, TAIL_FINGERS, TAIL_FINGERS)
    check_order(MIRROR_ORDER * 2, MIRROR_IN_FINGERS, MIRROR_OUT_FINGERS)
    check_order(PAIR_ORDER, PAIR_FINGERS, PAIR_FINGERS, size=1)
    check_order(PAIR_ORDER, LOAD_FINGERS, LOAD_FINGERS, size=1)

    # nfet row, gates below and bottoms aligned: tail mirror, servo pair
    n_bottom = amp["tap_y"] - 630 - max(nm(TAIL_FINGER), nm(PAIR_FINGER))
    columns = interleave(PAIR_ORDER, {"A": "fold", "B": "pbias"}, "tail", start_with_source=False)
    gates = [{"A": "rep", "B": "nref"}[name] for name in PAIR_ORDER]
    x0 = right - width_of(len(PAIR_ORDER), PAIR_LENGTH)
    servo = island(x0, n_bottom, PAIR_FINGER, PAIR_LENGTH, columns, gates, "n", lvt=True,
                   sides=["bottom"] * len(gates))
    pattern = doubled(TAIL_ORDER)
    columns = interleave(pattern, {"A": "tref", "B": "tail"}, "vss")
    x0 = servo.x0 - gap - width_of(len(pattern), TAIL_LENGTH)
    tail = island(x0, n_bottom, TAIL_FINGER, TAIL_LENGTH, columns, ["tref"] * len(pattern), "n",
                  sides=["bottom"] * len(pattern))
    for j, name in enumerate(tail.columns):
        if name == "tref":
            tail.tie(j, 0)
        if name == "vss":
            tail.extend(j, amp["tap_y"])
    if tail.x0 < amp["left"]:
        tap_row(tail.x0, amp["tap_y"], amp["left"], "p")
    channel_top = min(run["y"] for part in (tail, servo) for run in part.runs) - 160 - 400

    # tracks, the LNTA's nets on top and most of the lower pfet row's at the bottom
    names = ["rep", "nref", "pbias", "fold", "tail", "tref", "ib"]
    track = {name: channel_top - 600 - k * 800 for k, name in enumerate(names)}
    reach = {name: [] for name in names}
    # Vertical lines in the channel, checked at the end for neighbours of other nets
    verticals = []

    def claim(layer, x, y1, y2, width, name):
        verticals.append((layer, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2), name))

    def down(part, column, name):
        part.extend(column, track[name] - 200)
        x = part.column_x[column]
        box("via", x - 75, track[name] - 75, x + 75, track[name] + 75)
        claim("met1", x, part.y0, track[name] - 200, 260, name)
        reach[name].append(x)

    def up(part, column, name):
        part.extend(column, track[name] + 200)
        x = part.column_x[column]
        box("via", x - 75, track[name] - 75, x + 75, track[name] + 75)
        claim("met1", x, part.y1, track[name] + 200, 260, name)
        reach[name].append(x)

    def gate_line(part, run, name):
        x = part.runs[run]["centres"][0]
        y = part.runs[run]["y"]
        part.pickup(x, run, "met1")
        vline("met1", x, track[name] - 200, y, 260)
        box("via", x - 75, track[name] - 75, x + 75, track[name] + 75)
        claim("met1", x, y, track[name] - 200, 290, name)
        reach[name].append(x)

    def rise(x, y, name):
        """A met3 line from a pad at (x, y) up to its track."""
        pad(x, y, "met1", "met3")
        vline("met3", x, y, track[name], 400)
        pad(x, track[name], "met2", "met3")
        claim("met3", x, y, track[name], 400, name)
        reach[name].append(x)

    for part in (tail, servo):
        for j, name in enumerate(part.columns):
            if name != "vss":
                down(part, j, name)
    for k, run in enumerate(servo.runs):
        gate_line(servo, k, run["net"])

    # upper pfet row, gates above and tops aligned: mirror half, servo load
    p_top = track[names[-1]] - 200 - 400 - 480
    columns = interleave(PAIR_ORDER, {"A": "fold", "B": "pbias"}, "vdd", start_with_source=False)
    w = nm(LOAD_FINGER)
    x0 = right - width_of(len(PAIR_ORDER), LOAD_LENGTH)
    load = island(x0, p_top - w, LOAD_FINGER, LOAD_LENGTH, columns, ["fold"] * len(PAIR_ORDER), "p", lvt=True)
    pattern = doubled(MIRROR_ORDER)
    mirror_columns = interleave(pattern, {"A": "ib", "B": "nref"}, "vdd")
    w = nm(MIRROR_FINGER)
    mirror_x0 = load.x0 - gap - width_of(len(pattern), MIRROR_LENGTH)
    upper = island(mirror_x0, p_top - w, MIRROR_FINGER, MIRROR_LENGTH, mirror_columns, ["ib"] * len(pattern),
                   "p", lvt=True)
    for part in (upper, load):
        for j, name in enumerate(part.columns):
            if name in ("ib", "fold"):
                part.tie(j, 0)
            if name != "vdd":
                up(part, j, name)

    # N-tap and vdd bus between the pfet rows
    ntap_y = min(upper.y0, load.y0) - 630 - 370
    tap_row(upper.x0, ntap_y, load.x1, "n")
    vdd_bus = box("met1", upper.x0, ntap_y - 200, load.x1 + 200, ntap_y + 570)

    # lower pfet row, gates below: mirror half under the upper one, tail source
    p_high = ntap_y - 630
    lower = island(mirror_x0, p_high - w, MIRROR_FINGER, MIRROR_LENGTH, mirror_columns, ["ib"] * len(pattern),
                   "p", lvt=True, sides=["bottom"] * len(pattern))
    columns = interleave("C" * TAIL_SOURCE_FINGERS, {"C": "tref"}, "vdd")
    source = island(lower.x1 + gap, p_high - nm(TAIL_SOURCE_FINGER), TAIL_SOURCE_FINGER, TAIL_SOURCE_LENGTH,
                    columns, ["ib"] * TAIL_SOURCE_FINGERS, "p", lvt=True, sides=["bottom"] * TAIL_SOURCE_FINGERS)
    for part in (lower, source):
        for j, name in enumerate(part.columns):
            if name == "ib":
                part.tie(j, 0)
            if name == "vdd":
                part.extend(j, ntap_y + 370)
            else:
                rise(part.column_x[j], (part.y0 + part.y1) // 2, name)
    for part in (upper, load):
        for j, name in enumerate(part.columns):
            if name == "vdd":
                part.extend(j, ntap_y)

    # tail source gate up to ib
    x = source.runs[0]["centres"][0]
    y = source.runs[0]["y"]
    source.pickup(x, 0, "met3")
    vline("met3", x, y - 200, track["ib"], 400)
    pad(x, track["ib"], "met2", "met3")
    claim("met3", x, y - 200, track["ib"], 400, "ib")
    reach["ib"].append(x)
    box("nwell", upper.x0 - 180, lower.y0 - 180, load.x1 + 180, p_top + 180)

    # LNTA lines drop to their tracks on met3
    for name, x in amp["lines"]:
        vline("met2", x, channel_top - 100, amp["bias_top"], 260 if name != "pbias" else 150)
        pad(x, channel_top + 100, "met2", "met3")
        vline("met3", x, track[name], channel_top + 100, 400)
        pad(x, track[name], "met2", "met3")
        claim("met3", x, track[name], channel_top + 100, 400, name)
        reach[name].append(x)

    return {"track": track, "reach": reach, "verticals": verticals, "vdd_bus": vdd_bus,
            "left": upper.x0, "right": right, "bottom": min(lower.y0, source.y0) - 500,
            "lower_right": source.x1, "channel_top": channel_top}


def channel(base):
    """Draws the tracks, once every line that reaches them is known, and checks the vertical lines."""
    lines = {}
    for name, xs in base["reach"].items():
        lines[name] = hline("met2", min(xs) - 200, max(xs) + 200, base["track"][name], 400)
    spacing = {"met1": 140, "met3": 300}
    for i, (layer, x1, y1, x2, y2, name) in enumerate(base["verticals"]):
        for other in base["verticals"][i + 1:]:
            if other[0] != layer or other[5] == name:
                continue
            apart_x = max(other[1] - x2, x1 - other[3])
            apart_y = max(other[2] - y2, y1 - other[4])
            if apart_x < spacing[layer] and apart_y < spacing[layer]:
                raise ValueError(f"{layer} lines of {name} and {other[5]} meet at x = {x1 / 1000:.2f} um")
    return lines


def switches(x0, y0):
    """The switch pair in common centroid, ABBA ABBA by pairs of fingers, with a shorted dummy at each end."""
    units = ["A", "B", "B", "A"] * (SWITCH_FINGERS // 4)
    drain = {"A": "if_p", "B": "if_n"}
    gate = {"A": "gp", "B": "gn"}
    columns, gates = ["com", "com"], ["com"]
    for unit in units:
        columns += [drain[unit], "com"]
        gates += [gate[unit]] * 2
    columns.append("com")
    gates.append("com")
    sides = ["bottom" if name in ("gn", "com") else "top" for name in gates]
    part = island(x0, y0, SWITCH_FINGER, SWITCH_LENGTH, columns, gates, "n", sides=sides)
    part.tie(0, 0)
    part.tie(len(columns) - 1, len(part.runs) - 1)

    # drains and sources onto met2 straps over the diffusion
    w = nm(SWITCH_FINGER)
    band = snap((w - 600) // 3)
    straps = {"if_n": (y0 + 150, y0 + 150 + band), "com": (y0 + 300 + band, y0 + 300 + 2 * band),
              "if_p": (y0 + 450 + 2 * band, y0 + 450 + 3 * band)}
    for name, (low, high) in straps.items():
        box("met2", part.column_x[0] - 130, low, part.column_x[-1] + 130, high)
    for j, name in enumerate(columns):
        part.via_to(j, *straps[name])

    # gate pickups to met3, every other contact
    picked = {"gp": [], "gn": []}
    for k, run in enumerate(part.runs):
        if run["net"] in picked:
            for x in run["centres"][::2]:
                part.pickup(x, k, "met3")
                picked[run["net"]].append((x, run["y"]))

    # substrate taps at both sides
    taps = [tap_column(x0 - 1000, y0 - 500, y0 + w + 500, "p"), tap_column(part.x1 + 630, y0 - 500, y0 + w + 500, "p")]
    return {"part": part, "straps": straps, "picked": picked, "taps": taps}


def draw():
    xc = 100000
    print("core: LNTA rows with the replica and reference")
    amp = amplifier(xc)
    right = amp["right"]
    print("core: mirror, servo and tail")
    base = bias(right, amp)
    left = amp["left"]
    gate_y, pgate_y = amp["gate_y"], amp["pgate_y"]
    vss_bus, out_bus = amp["vss_bus"], amp["out_bus"]
    track = base["track"]

    # pfet gate bias resistor left of the rows: pbias at its foot, pgate at its head
    seg = PGATE_RES[2]
    pitch = res_pitch(PGATE_RES[0])
    rbp_x0 = left - 1500 - (seg - 1) * pitch - nm(PGATE_RES[0])
    rbp_low, rbp_high = resistor(rbp_x0, vss_bus[3] + 300 + 2080, *PGATE_RES)
    rbp_x = (rbp_low[0] + rbp_low[2]) // 2
    rbp_y = (rbp_low[1] + rbp_low[3]) // 2
    pad(rbp_x, rbp_y, "met1", "met3")
    vline("met3", rbp_x, track["pbias"], rbp_y, 400)
    pad(rbp_x, track["pbias"], "met2", "met3")
    base["verticals"].append(("met3", rbp_x - 200, track["pbias"], rbp_x + 200, rbp_y, "pbias"))
    base["reach"]["pbias"].append(rbp_x)
    spine_x = (rbp_high[0] + rbp_high[2]) // 2
    pad(spine_x, (rbp_high[1] + rbp_high[3]) // 2, "met1", "met3")

    # ib leaves at the bottom edge right of the lower pfet row
    ib_x = (base["lower_right"] + right) // 2
    base["reach"]["ib"].append(ib_x)
    pad(ib_x, track["ib"], "met2", "met3")
    base["verticals"].append(("met3", ib_x - 200, base["bottom"], ib_x + 200, track["ib"], "ib"))
    lines = channel(base)

    # vdd strap at the far left joins the two vdd buses
    strap_x = base["left"] - 1000
    vdd_top, vdd_base = amp["vdd_bus"], base["vdd_bus"]
    box("met1", strap_x - 500, vdd_top[1], vdd_top[0], vdd_top[3])
    box("met1", strap_x - 500, vdd_base[1], vdd_base[0], vdd_base[3])
    strap = box("met2", strap_x - 500, vdd_base[1], strap_x + 500, vdd_top[3])
    for bus in (vdd_top, vdd_base):
        cuts("via", strap[0] + 85, bus[1] + 85, strap[2] - 85, bus[3] - 85)

    # vss bus on to the gate capacitor
    box("met1", strap_x + 1000, vss_bus[1], vss_bus[0], vss_bus[3])

    # series capacitor: bottom plate rf, top plate gate
    c1_x0 = strap_x - 500 - 1500 - nm(SERIES_CAP[0]) - 140
    c1_y0 = -36000
    c1_bottom, c1_top = mim(c1_x0, c1_y0, SERIES_CAP)
    label("met3", c1_bottom[0] + 500, (c1_bottom[1] + c1_bottom[3]) // 2, "rf")

    # gate on met4 from the series capacitor over the nfet gate strap to the feedback resistor
    gate_strap = amp["gate_strap"]
    rf_x0 = right + 1500
    box("met4", c1_top[2], gate_y - 300, rf_x0 + nm(FEEDBACK_RES[0]), gate_y + 300)
    cuts("via3", gate_strap[0] + 90, gate_y - 300 + 90, gate_strap[2] - 90, gate_y + 300 - 90)

    # gate capacitor on the gate line, bottom plate down to the vss bus beside it
    cg_x1 = rbp_x0 - 1500 - 140
    cg_x0 = cg_x1 - nm(GATE_CAP[0])
    cg_bottom, cg_top = mim(cg_x0, vss_bus[1] + 140, GATE_CAP)
    tab = box("met3", cg_x0 - 1500, vss_bus[1], cg_bottom[0] + 10, vss_bus[3])
    stack((tab[0], tab[1], tab[0] + 1000, tab[3]), "met1", "met3")

    # pfet gate capacitor above the rows beside the series capacitor, its plate down a met3 spine to
    # the strap and the resistor
    cp_x0 = c1_bottom[2] + 1500 + 140
    cp_y0 = amp["top"] + 1500
    cp_bottom, cp_top = mim(cp_x0, cp_y0, PGATE_CAP)
    pgate_strap = amp["pgate_strap"]
    vline("met3", spine_x, rbp_high[1], cp_bottom[1] + 10, 600)
    box("met3", spine_x - 300, pgate_strap[1], pgate_strap[0], pgate_strap[3])
    box("met4", c1_top[2] - 10, cp_top[1], cp_top[0] + 10, min(c1_top[3], cp_top[3]))

    print("core: capacitors, resistors and the switch pair")

    # feedback resistor right of the rows: top head on the output bus, bottom head to the gate
    rf_low, rf_high = resistor(rf_x0, out_bus[1] - nm(FEEDBACK_RES[1]), *FEEDBACK_RES)
    rf_gate_y = (rf_low[1] + rf_low[3]) // 2
    rf_cx = (rf_low[0] + rf_low[2]) // 2
    pad(rf_cx, rf_gate_y, "met1", "met4", 1000, 1000)
    vline("met4", rf_cx, rf_gate_y, gate_y + 300, 1000)

    # gate padding: resistor hung from the vss bus, capacitor below it
    rsh_x0 = rf_x0 + nm(FEEDBACK_RES[0]) + 1500
    rsh_y0 = vss_bus[1] + 100 - 2060 - nm(PAD_RES[1])
    rsh_pad, rsh_vss = resistor(rsh_x0, rsh_y0, *PAD_RES)
    sh_x0 = rsh_x0
    sh_y1 = rsh_pad[1] - 1500
    sh_bottom, sh_top = mim(sh_x0, sh_y1 - nm(PAD_CAP[1]), PAD_CAP)
    stack((rsh_pad[0], rsh_pad[1], rsh_pad[2], rsh_pad[3]), "met1", "met3")
    box("met3", rsh_pad[0], sh_bottom[3] - 10, rsh_pad[2], rsh_pad[1] + 10)
    box("met4", rf_cx - 500, sh_top[1], sh_top[0] + 10, rf_gate_y)

    # output along the bus, then on met4 to the coupling capacitor
    out_x = rsh_x0 + nm(PAD_RES[0]) + 1000
    box("met1", right, out_bus[1], out_x + 500, out_bus[3])
    box("met2", right, out_bus[1], out_x + 500, out_bus[3])
    stack((out_x - 500, out_bus[1], out_x + 500, out_bus[3]), "met1", "met4")

    # output loss: resistor standing on the vss bus, capacitor under the output line
    ro_x0 = out_x + 500 + 1500
    ro_low, ro_high = resistor(ro_x0, vss_bus[3] + 500, *OUTPUT_RES)
    ro_cx = (ro_high[0] + ro_high[2]) // 2
    ro_cy = (ro_high[1] + ro_high[3]) // 2
    pad(ro_cx, ro_cy, "met1", "met3")
    co_x0 = ro_high[2] + 1500 + 140
    co_bottom, co_top = mim(co_x0, out_bus[3] - 75 - nm(OUTPUT_CAP[1]), OUTPUT_CAP)
    box("met3", ro_cx - 200, ro_cy - 200, co_bottom[0] + 10, co_bottom[3])

    cc_x0 = co_bottom[2] + 1500 + 140
    cc_y0 = 1500
    cc_bottom, cc_top = mim(cc_x0, cc_y0, COUPLING_CAP)
    out_y = (out_bus[1] + out_bus[3]) // 2
    box("met4", out_x, out_y - 400, cc_top[0] + 10, out_y + 400)

    # pbias capacitor below it, top plate from the pbias track, bottom plate from the vdd bus
    pbias_y = track["pbias"]
    stack_x = sh_bottom[2] + 1500 + 300
    cb_x0 = stack_x + 300 + 1500 + 140
    cb_y0 = -4140 - nm(BIAS_CAP[1])
    cb_bottom, cb_top = mim(cb_x0, cb_y0, BIAS_CAP)
    box("met2", lines["pbias"][2] - 10, pbias_y - 200, stack_x, pbias_y + 200)
    pad(stack_x, pbias_y, "met2", "met4", 600, 600)
    box("met4", stack_x, pbias_y - 300, cb_top[0] + 10, pbias_y + 300)
    stack((cb_bottom[0] - 700, vdd_base[1], cb_bottom[0] + 10, vdd_base[3]), "met1", "met3")

    # switch column: LO capacitors above and below the pair
    d0 = max(cc_bottom[2], cb_bottom[2]) + 1500
    lo_x0 = d0 + 1500
    sw_x0 = lo_x0 + nm(LO_CAP[0]) // 2 - width_of(2 * SWITCH_FINGERS + 2, SWITCH_LENGTH) // 2 // GRID * GRID
    # The pair is centred on the coupling capacitor, so that both LO capacitors face it alike. Their
    # couplings to com and out otherwise differ, and the LO mixes with itself into an IF offset.
    sw_y0 = (cc_bottom[1] + cc_bottom[3]) // 2 - nm(SWITCH_FINGER) // 2
    sw = switches(sw_x0, sw_y0)
    part = sw["part"]
    gp_y = part.runs[1]["y"]
    gn_y = part.runs[2]["y"]
    # Both gate straps span the whole pair. A strap only over its own pickups, gp's longer than gn's,
    # coupled more to if_p than gn's to if_n, and that difference alone gave an IF offset.
    picked = [x for name in ("gp", "gn") for x, _ in sw["picked"][name]]
    gp_strap = hline("met3", min(picked) - 300, max(picked) + 300, gp_y, 600)
    gn_strap = hline("met3", min(picked) - 300, max(picked) + 300, gn_y, 600)
    lop_bottom, lop_top = mim(lo_x0, gp_strap[3] + 1500 + 140, LO_CAP)
    lon_bottom, lon_top = mim(lo_x0, gn_strap[1] - 1500 - 140 - nm(LO_CAP[1]), LO_CAP)

    # top plates on the gate straps, bottom plates to the LO pins
    for strap, plate in ((gp_strap, lop_top), (gn_strap, lon_top)):
        box("met4", strap[0], min(strap[1], plate[3] - 10), strap[2], max(strap[3], plate[1] + 10))
        cuts("via3", strap[0] + 90, strap[1] + 90, strap[2] - 90, strap[3] - 90)
    label("met3", lop_bottom[0] + 300, (lop_bottom[1] + lop_bottom[3]) // 2, "lo_p")
    label("met3", lon_bottom[0] + 300, (lon_bottom[1] + lon_bottom[3]) // 2, "lo_n")

    # com from the coupling capacitor bottom plate
    low, high = sw["straps"]["com"]
    com_x = sw["taps"][0][0] - 900
    box("met2", com_x - 300, low, part.column_x[0], high)
    stack((com_x - 300, low, com_x + 300, high), "met2", "met3")
    box("met3", cc_bottom[2] - 10, low, com_x + 300, high)

    # LO gate resistors at the right, gp and gn at their inner heads
    rg_x0 = lop_bottom[2] + 1500
    rgp_gate, rgp_vlo = resistor(rg_x0, gp_strap[3] + 2200, *LO_GATE_RES)
    rgn_gate, rgn_vlo = resistor(rg_x0, gn_strap[1] - 2200, *LO_GATE_RES, downward=True)
    for head, strap in ((rgp_gate, gp_strap), (rgn_gate, gn_strap)):
        cx, cy = (head[0] + head[2]) // 2, (head[1] + head[3]) // 2
        pad(cx, cy, "met1", "met3", 400, 1000)
        box("met3", strap[2] - 10, strap[1], cx + 200, strap[3])
        vline("met3", cx, min(cy, strap[1]), max(cy, strap[3]), 400)

    # LO gate bias divider under the pair
    lo_top_seg = LO_TOP_RES[2]
    seg_len = nm(LO_TOP_RES[1] / lo_top_seg)
    div_y0 = lon_bottom[1] - 1000 - 2080 - seg_len
    div_x0 = d0 + 500
    top_start, top_end = resistor(div_x0, div_y0, *LO_TOP_RES)
    bottom_start, bottom_end = resistor(div_x0 + lo_top_seg * res_pitch(LO_TOP_RES[0]), div_y0, *LO_BOTTOM_RES)
    box("met1", top_end[0], top_end[1], bottom_start[2], top_end[1] + 500)
    box("rpm", div_x0, div_y0 - 2280, bottom_start[0], div_y0 + seg_len + 2280)

    # vlo up the right edge
    vlo_x = rg_x0 + 3000
    vlo_low = top_end[1] - 1000
    vline("met1", (top_end[0] + top_end[2]) // 2, vlo_low, top_end[1] + 10, 400)
    hline("met1", (top_end[0] + top_end[2]) // 2 - 200, vlo_x + 200, vlo_low, 400)
    vline("met1", vlo_x, vlo_low - 200, (rgp_vlo[1] + rgp_vlo[3]) // 2 + 200, 400)
    for head in (rgp_vlo, rgn_vlo):
        hline("met1", head[0], vlo_x, (head[1] + head[3]) // 2, 400)

    # vdd to the divider under the pbias capacitor
    box("met1", vdd_base[2] - 10, vdd_base[1], top_start[0] + 500, vdd_base[3])
    vline("met1", top_start[0] + 250, top_start[1], vdd_base[3], 500)

    # vss bus out to the pair's taps and the divider
    vss_end = bottom_end[2] + 700
    box("met1", right - 10, vss_bus[1], vss_end + 250, vss_bus[3])
    vline("met1", vss_end, bottom_end[1], vss_bus[3], 500)
    box("met1", bottom_end[0], bottom_end[1], vss_end, bottom_end[1] + 500)
    for tap in sw["taps"]:
        cx = (tap[0] + tap[2]) // 2
        vline("met1", cx, vss_bus[1], tap[3] - 200, 230)

    # IF outputs to the right edge
    edge = vlo_x + 1500
    for name in ("if_p", "if_n"):
        low, high = sw["straps"][name]
        box("met2", part.column_x[-1], low, edge, high)
        label("met2", edge - 300, (low + high) // 2, name)

    # ib down to the bottom edge
    vline("met3", ib_x, c1_bottom[1], track["ib"], 400)
    label("met3", ib_x, c1_bottom[1] + 300, "ib")
    label("met2", strap_x, vdd_base[1] + 300, "vdd")
    label("met1", right + 300, (vss_bus[1] + vss_bus[3]) // 2, "vss")

    return amp, base, locals()


if __name__ == "__main__":
    draw()
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
    layout.write(path)
    size = top.dbbox()
    print(f"core: wrote {path}, {size.width():.2f} by {size.height():.2f} um")
