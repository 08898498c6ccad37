#!/usr/bin/env python3
# python3 layout/lierz_array.py OUT.gds; coordinates in nm, y up from the o edge
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "psdm": (94, 20), "nsdm": (93, 44), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
}
PIN, LABEL = 16, 5

CELLS = 35
MSB = 31
UNITS = {j: 8 for j in range(MSB)} | {31: 1, 32: 2, 33: 4, 34: 1}

# unit source: W = 12.5 um along x, L = 1.13 um along y; two units share a source strip
UNIT_W, UNIT_L = 12500, 1130
OUTER, INNER = 290, 280          # contacted diffusion beyond an outer gate edge, between two gates
GAP = 1000                       # column gap: gate contacts and the vbp strap
PITCH_X = UNIT_W + GAP
PAIR_H = 2 * OUTER + INNER + 2 * UNIT_L
TAP_H = 410
TAP_SPACE = 270
PITCH_Y = PAIR_H + 2 * TAP_SPACE + TAP_H
DUMMY_H = 2 * OUTER + UNIT_L
COLUMNS = 16                     # unit columns; a dummy column on each side
TRACK0, TRACK_PITCH, TRACKS = 500, 400, 26   # met2 tracks over a column; 0 and 25 carry vdd

# cascode and switch row; one slot of the row per cell, in cell order
SLOT = 5400
LSW = LC = 350
SWITCH_X = 1290                  # switch strip: s g o1 g s g o2 g s
CASCODE_X = 1920                 # cascode strip: a g s g a, its s over the switches' middle s
SWITCH_TOP = 9000
CASCODE_BOTTOM = 10100
SWITCH_FINGER = {8: 9000, 4: 4500, 2: 2250, 1: 1125}      # two fingers a switch
CASCODE_FINGER = {8: 20000, 4: 10000, 2: 5000, 1: 2500}   # two fingers
GATE_BAR = (9160, 9490)          # poly bars joining each switch's fingers, and their stacks
GATE_Y = 9325
S_BAR = (9650, 9910)
A_BAR = (30890, 31150)
VBC_RAIL = (31450, 31850)
ROW_TAP = (32150, 32560)

# floor plan
X_GRID = 4000                    # left edge of the left dummy column
WIDTH = 2 * X_GRID + 17 * PITCH_X + UNIT_W
X_STRAP = X_GRID - GAP // 2      # outer vdd straps and the vbp risers
X_ROW = X_GRID + (17 * PITCH_X + UNIT_W) // 2 - CELLS * SLOT // 2
Y_ROW = 3020                     # row origin: bottom of the MSB switches
Y_CHANNEL = Y_ROW + ROW_TAP[1] + 600
BUS_PITCH = 400
Y_GRID = Y_CHANNEL + CELLS * BUS_PITCH + 820
TOP_GATE_PIN = 500
SHIELD_BOTTOM = Y_ROW + CASCODE_BOTTOM + CASCODE_FINGER[8]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lierz_array")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, text, x, y, pin=None):
        number, _ = LAYERS[layer]
        if pin:
            self.top.shapes(self.layout.layer(number, PIN)).insert(db.Box(*pin))
        self.top.shapes(self.layout.layer(number, LABEL)).insert(db.Text(text, db.Trans(x, y)))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        # a row of square cuts centred across the narrow side of the box, along its long side
        horizontal = x1 - x0 >= y1 - y0
        start, stop = (x0, x1) if horizontal else (y0, y1)
        centre = (y0 + y1) // 2 if horizontal else (x0 + x1) // 2
        count = (stop - start + space) // (size + space)
        first = start + (stop - start - count * size - (count - 1) * space) // 2
        first -= first % 5
        placed = []
        for k in range(count):
            a = first + k * (size + space)
            if horizontal:
                self.box(layer, a, centre - size // 2, a + size, centre + size // 2)
            else:
                self.box(layer, centre - size // 2, a, centre + size // 2, a + size)
            placed.append(a)
        return placed[0], placed[-1] + size

    def contacts(self, x0, y0, x1, y1, met1=260, end=250):
        # licons, li, mcons and met1 along a diffusion or tap region; end: margin at the long ends
        horizontal = x1 - x0 >= y1 - y0
        if horizontal:
            x0, x1 = x0 + end, x1 - end
            yc = (y0 + y1) // 2
            a, b = self.cuts("licon", 170, 170, x0, yc - 85, x1, yc + 85)
            self.box("li", a - 80, yc - 85, b + 80, yc + 85)
            self.box("met1", a - 80, yc - met1 // 2, b + 80, yc + met1 // 2)
            self.cuts("mcon", 170, 210, a, yc - 85, b, yc + 85)
            return a - 80, b + 80
        y0, y1 = y0 + end, y1 - end
        xc = (x0 + x1) // 2
        a, b = self.cuts("licon", 170, 170, xc - 85, y0, xc + 85, y1)
        self.box("li", xc - 85, a - 80, xc + 85, b + 80)
        self.box("met1", xc - met1 // 2, a - 80, xc + met1 // 2, b + 80)
        self.cuts("mcon", 170, 210, xc - 85, a, xc + 85, b)
        return a - 80, b + 80

    def poly_contact(self, xc, yc):
        self.box("licon", xc - 85, yc - 85, xc + 85, yc + 85)
        self.box("npc", xc - 185, yc - 185, xc + 185, yc + 185)

    def via1(self, xc, yc):
        self.box("via1", xc - 75, yc - 75, xc + 75, yc + 75)

    def via2(self, xc, yc):
        self.box("via2", xc - 100, yc - 100, xc + 100, yc + 100)

    def tap(self, x0, y0, x1, y1, implant, met1=True, end=120):
        # a tap with its implant and a row of contacts along it; end: margin of the contacts
        self.box("tap", x0, y0, x1, y1)
        self.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
        horizontal = x1 - x0 >= y1 - y0
        if met1:
            return self.contacts(x0, y0, x1, y1, end=end)
        if horizontal:
            centre = (y0 + y1) // 2
            a, b = self.cuts("licon", 170, 170, x0 + end, centre - 85, x1 - end, centre + 85)
            self.box("li", a - 80, centre - 85, b + 80, centre + 85)
        else:
            centre = (x0 + x1) // 2
            a, b = self.cuts("licon", 170, 170, centre - 85, y0 + end, centre + 85, y1 - end)
            self.box("li", centre - 85, a - 80, centre + 85, b + 80)


def centroid_map():
    """Cell of each unit slot (column, row), 16 x 16, row 0 next to the channel."""
    grid = {(7, 7): 32, (8, 8): 32, (7, 8): 31, (8, 7): 34}
    for c, r in (6, 6), (9, 6):
        grid[c, r] = grid[15 - c, 15 - r] = 33

    # one slot of each point-symmetric pair (the lower half), in four bands of columns;
    # ranks run outward in two bands and inward in the other two, so that every cell's
    # distances from the centre add up to about the same
    def distance(slot):
        c, r = slot
        return (abs(c - 7.5), abs(r - 7.5))

    bands = []
    for band in range(4):
        slots = [(c, r) for c in range(4 * band, 4 * band + 4) for r in range(8) if (c, r) not in grid]
        bands.append(sorted(slots, key=distance, reverse=band in (1, 3)))
    picks = {j: [bands[b][j] for b in range(4)] for j in range(30)}
    picks[30] = [bands[0][30], bands[0][31], bands[3][30], bands[3][31]]
    balance(picks)
    for j, slots in picks.items():
        for c, r in slots:
            grid[c, r] = grid[15 - c, 15 - r] = j
    return grid


def slot_centre(c, r):
    x = column_x(c) + UNIT_W // 2
    y = pair_y(r // 2) + OUTER + UNIT_L // 2 + (r % 2) * (UNIT_L + INNER)
    return x, y


def balance(picks):
    """Swap units between MSB cells while the cells' second moments (x^2, y^2, xy about the
    centre, in um) spread less: a quadratic gradient then moves every cell alike. The grid is
    six times wider than tall, so x^2 and xy dominate."""
    (x0, y0), (x1, y1) = slot_centre(0, 0), slot_centre(15, 15)

    def moments(slot):
        x, y = slot_centre(*slot)
        x, y = (2 * x - x0 - x1) / 2e3, (2 * y - y0 - y1) / 2e3
        return (x * x, y * y, x * y)

    sums = {j: [sum(moments(s)[k] for s in slots) for k in range(3)] for j, slots in picks.items()}
    target = [sum(v[k] for v in sums.values()) / len(sums) for k in range(3)]

    def cost(v):
        return sum((v[k] - target[k]) ** 2 for k in range(3))

    improved = True
    while improved:
        improved = False
        for a in picks:
            for b in picks:
                for ia in range(len(picks[a])):
                    for ib in range(len(picks[b]) if b > a else 0):
                        step = [q - p for p, q in zip(moments(picks[a][ia]), moments(picks[b][ib]))]
                        new_a = [v + d for v, d in zip(sums[a], step)]
                        new_b = [v - d for v, d in zip(sums[b], step)]
                        if cost(new_a) + cost(new_b) < cost(sums[a]) + cost(sums[b]) - 1e-6:
                            picks[a][ia], picks[b][ib] = picks[b][ib], picks[a][ia]
                            sums[a], sums[b] = new_a, new_b
                            improved = True


def check_centroid(grid):
    assert len(grid) == 256
    for j, units in UNITS.items():
        slots = [slot for slot, cell in grid.items() if cell == j]
        assert len(slots) == units, (j, slots)
        if units > 1:
            assert sum(2 * c - 15 for c, _ in slots) == 0 and sum(2 * r - 15 for _, r in slots) == 0, j
    for (c, r), j in grid.items():
        if UNITS[j] > 1:
            assert grid[15 - c, 15 - r] == j


def column_x(c):
    return X_GRID + (c + 1) * PITCH_X


def pair_y(p):
    return Y_GRID + TAP_H + 2 * TAP_SPACE + DUMMY_H + TAP_H + 2 * TAP_SPACE + p * PITCH_Y


# top of the grid's last tap row, then the substrate ring and the gate pins
HEIGHT = pair_y(8) + DUMMY_H + TAP_SPACE + TAP_H + 2080


def unit_pair(d, x0, y0):
    """Two unit sources sharing their source strip; returns the strip centres, bottom to top."""
    d.box("diff", x0, y0, x0 + UNIT_W, y0 + PAIR_H)
    strips = []
    y = y0
    for height in (OUTER, UNIT_L, INNER, UNIT_L, OUTER):
        if height != UNIT_L:
            d.contacts(x0, y, x0 + UNIT_W, y + height, end=250)
            strips.append(y + height // 2)
        y += height
    return strips


def dummy_unit(d, x0, y0):
    d.box("diff", x0, y0, x0 + UNIT_W, y0 + DUMMY_H)
    d.contacts(x0, y0, x0 + UNIT_W, y0 + OUTER, end=250)
    d.contacts(x0, y0 + OUTER + UNIT_L, x0 + UNIT_W, y0 + DUMMY_H, end=250)
    return [y0 + OUTER // 2, y0 + DUMMY_H - OUTER // 2]


def finger_strip(d, x0, y0, height, regions):
    """A vertical diffusion strip of regions (name, width) and gates; returns each region's x span."""
    total = sum(width for _, width in regions)
    d.box("diff", x0, y0, x0 + total, y0 + height)
    spans = {}
    x = x0
    for name, width in regions:
        if name != "gate":
            spans.setdefault(name, []).append((x, x + width))
        x += width
    return spans


def switch_pair(d, x0, finger):
    """Switch pair of one cell (two fingers each, sharing s); x0 is the slot's left edge."""
    y_top = Y_ROW + SWITCH_TOP
    y_bottom = y_top - finger
    regions = [("s", OUTER), ("gate", LSW), ("o1", INNER), ("gate", LSW), ("s", INNER),
               ("gate", LSW), ("o2", INNER), ("gate", LSW), ("s", OUTER)]
    spans = finger_strip(d, x0 + SWITCH_X, y_bottom, finger, regions)
    gates = [x0 + SWITCH_X + OUTER + k * (LSW + INNER) for k in range(4)]
    for g in gates:
        d.box("poly", g, y_bottom - 130, g + LSW, Y_ROW + GATE_BAR[1])
    centres = {}
    for name, span in spans.items():
        for a, b in span:
            low, high = d.contacts(a, y_bottom, b, y_top, met1=230)
            xc = (a + b) // 2
            if name == "s":
                d.box("met1", xc - 115, low, xc + 115, Y_ROW + S_BAR[1])
            else:
                # the o pin is this strip's end on the block's edge
                d.box("met1", xc - 115, 0, xc + 115, high)
            centres[name] = xc
    d.box("met1", spans["s"][0][0] + 30, Y_ROW + S_BAR[0], spans["s"][-1][1] - 30, Y_ROW + S_BAR[1])

    # gate bars and the stacks up to the gate lines on met4
    for net, (left, right) in (("sp", (gates[0], gates[1] + LSW)), ("sn", (gates[2], gates[3] + LSW))):
        d.box("poly", left, Y_ROW + GATE_BAR[0], right, Y_ROW + GATE_BAR[1])
        xc = centres["o1" if net == "sp" else "o2"]
        yc = Y_ROW + GATE_Y
        d.poly_contact(xc, yc)
        d.box("li", xc - 85, yc - 200, xc + 85, yc + 200)
        d.box("mcon", xc - 85, yc - 85, xc + 85, yc + 85)
        d.box("met1", xc - 160, yc - 160, xc + 160, yc + 160)
        d.via1(xc, yc)
        d.box("met2", xc - 185, yc - 185, xc + 185, yc + 185)
        d.via2(xc, yc)
        d.box("met3", xc - 250, yc - 250, xc + 250, yc + 250)
        d.box("via3", xc - 100, yc - 100, xc + 100, yc + 100)
        d.box("met4", xc - 200, yc - 250, xc + 200, yc + 250)
        # the gate line jogs out to a quarter of the slot, so that a shield fits between sp and sn
        xt = x0 + SLOT // 4 if net == "sp" else x0 + 3 * SLOT // 4
        d.box("met4", min(xc, xt) - 150, yc - 250, max(xc, xt) + 150, yc + 250)
        d.box("met4", xt - 150, yc, xt + 150, HEIGHT)
        centres[net] = xt
    for xs in (x0, x0 + SLOT // 2, x0 + SLOT):
        gate_shield(d, xs, yc + 550)
    return centres


def gate_shield(d, x, y0):
    """A vss line on met4 between two gate lines, tied down to the met3 shield."""
    d.box("met4", x - 150, y0, x + 150, HEIGHT - 400)
    for y in range(SHIELD_BOTTOM + 1000, HEIGHT - 1000, 8000):
        d.box("met4", x - 200, y - 200, x + 200, y + 200)
        d.box("via3", x - 100, y - 100, x + 100, y + 100)


def cascode(d, x0, finger):
    y_bottom = Y_ROW + CASCODE_BOTTOM
    y_top = y_bottom + finger
    regions = [("a", OUTER), ("gate", LC), ("s", INNER), ("gate", LC), ("a", OUTER)]
    spans = finger_strip(d, x0 + CASCODE_X, y_bottom, finger, regions)
    gates = [x0 + CASCODE_X + OUTER + k * (LC + INNER) for k in range(2)]
    for g in gates:
        d.box("poly", g, y_bottom - 130, g + LC, y_top + 490)
    d.box("poly", gates[0], y_top + 160, gates[1] + LC, y_top + 490)
    for name, span in spans.items():
        for a, b in span:
            low, high = d.contacts(a, y_bottom, b, y_top, met1=230)
            xc = (a + b) // 2
            if name == "s":
                d.box("met1", xc - 115, Y_ROW + S_BAR[0], xc + 115, high)
            else:
                d.box("met1", xc - 115, low, xc + 115, Y_ROW + A_BAR[1])

    # vbc: gate bar contact, li up under the a bar to the rail
    xc, yc = (gates[0] + gates[1] + LC) // 2, y_top + 325
    d.poly_contact(xc, yc)
    d.box("li", xc - 85, y_top + 160, xc + 85, Y_ROW + VBC_RAIL[1])
    d.box("mcon", xc - 85, Y_ROW + sum(VBC_RAIL) // 2 - 85, xc + 85, Y_ROW + sum(VBC_RAIL) // 2 + 85)
    d.box("met1", x0 + 300, Y_ROW + A_BAR[0], x0 + SLOT - 300, Y_ROW + A_BAR[1])


def draw():
    d = Drawing()
    grid = centroid_map()
    check_centroid(grid)

    # rows of the grid, bottom to top: tap, dummy, tap, 8 x (pair, tap), dummy, tap
    taps = [Y_GRID, Y_GRID + TAP_H + 2 * TAP_SPACE + DUMMY_H]
    taps += [pair_y(p) + PAIR_H + TAP_SPACE for p in range(8)]
    dummy_rows = [Y_GRID + TAP_H + TAP_SPACE, taps[-1] + TAP_H + TAP_SPACE]
    taps.append(dummy_rows[1] + DUMMY_H + TAP_SPACE)
    grid_top = taps[-1] + TAP_H

    # per column: met1 strips on vdd and on each cell's drain, and the cells present
    vdd_strips = {c: [] for c in range(-1, COLUMNS + 1)}
    drains = {c: {} for c in range(COLUMNS)}
    for c in range(-1, COLUMNS + 1):
        x0 = column_x(c)
        for y in dummy_rows:
            vdd_strips[c] += dummy_unit(d, x0, y)
        for p in range(8):
            low, source, high = unit_pair(d, x0, pair_y(p))
            if c in (-1, COLUMNS):
                vdd_strips[c] += [low, source, high]
                continue
            vdd_strips[c].append(source)
            drains[c].setdefault(grid[c, 2 * p], []).append(low)
            drains[c].setdefault(grid[c, 2 * p + 1], []).append(high)
        for y in taps:
            d.tap(x0, y, x0 + UNIT_W, y + TAP_H, "nsdm", end=250)
            vdd_strips[c].append(y + TAP_H // 2)

    # gate lines: units on vbp, contacted in every gap; dummies on vdd, contacted at the outer straps
    left, right = column_x(0) - GAP // 2, column_x(COLUMNS - 1) + UNIT_W + GAP // 2
    for p in range(8):
        for yg in (pair_y(p) + OUTER, pair_y(p) + OUTER + UNIT_L + INNER):
            d.box("poly", left - 135, yg, right + 135, yg + UNIT_L)
            for c in range(-1, COLUMNS):
                d.poly_contact(column_x(c) + UNIT_W + GAP // 2, yg + UNIT_L // 2)
            for xs, xe in ((X_STRAP - 135, column_x(-1) + UNIT_W + 130),
                           (column_x(COLUMNS) - 130, WIDTH - X_STRAP + 135)):
                d.box("poly", xs, yg, xe, yg + UNIT_L)
    for y in dummy_rows:
        d.box("poly", X_STRAP - 135, y + OUTER, WIDTH - X_STRAP + 135, y + OUTER + UNIT_L)
    dummy_gates = [pair_y(p) + OUTER + k * (UNIT_L + INNER) + UNIT_L // 2 for p in range(8) for k in range(2)]
    dummy_gates += [y + OUTER + UNIT_L // 2 for y in dummy_rows]
    for x in (X_STRAP, WIDTH - X_STRAP):
        for y in dummy_gates:
            d.poly_contact(x, y)
        d.box("li", x - 85, taps[0], x + 85, grid_top)
        for y in taps:
            d.box("mcon", x - 85, y + TAP_H // 2 - 85, x + 85, y + TAP_H // 2 + 85)

    # vbp: li straps in the gaps between two rails, risers on met2 at both sides
    vbp_low = (Y_GRID - 700, Y_GRID - 300)
    vbp_high = (grid_top + 280, grid_top + 680)
    for rail in (vbp_low, vbp_high):
        d.box("met1", X_STRAP - 200, rail[0], WIDTH - X_STRAP + 200, rail[1])
        for x in (X_STRAP, WIDTH - X_STRAP):
            d.via1(x, sum(rail) // 2)
    for c in range(-1, COLUMNS):
        x = column_x(c) + UNIT_W + GAP // 2
        d.box("li", x - 85, vbp_low[0] + 30, x + 85, vbp_high[1] - 30)
        for rail in (vbp_low, vbp_high):
            d.box("mcon", x - 85, sum(rail) // 2 - 85, x + 85, sum(rail) // 2 + 85)
    for x in (X_STRAP, WIDTH - X_STRAP):
        d.box("met2", x - 200, vbp_low[0], x + 200, vbp_high[1])

    # vdd: met1 rails along every tap row, source row and dummy row, fed from met2 bars at both
    # sides; the 10 mA of the sources must not drop more than a few mV across the grid
    rails = [(y + TAP_H // 2, 680) for y in taps]
    rails += [(pair_y(p) + OUTER + UNIT_L + INNER // 2, 680) for p in range(8)]
    rails += [(y + k, 260) for y in dummy_rows for k in (OUTER // 2, DUMMY_H - OUTER // 2)]
    for yc, width in rails:
        d.box("met1", 2015, yc - width // 2, WIDTH - 2015, yc + width // 2)
        for x in (2215, WIDTH - 2215):
            for y in ([yc - 160, yc + 160] if width > 260 else [yc]):
                d.via1(x, y)
    bar = (taps[0] + TAP_H // 2 - 340, taps[-1] + TAP_H // 2 + 340)
    for x0, x1 in ((0, 2500), (WIDTH - 2500, WIDTH)):
        d.box("met2", x0, bar[0], x1, bar[1])
        d.label("met2", "vdd", (x0 + x1) // 2, sum(bar) // 2, pin=(x0, bar[0], x1, bar[1]))
    for c in range(-1, COLUMNS + 1):
        for k in (0, TRACKS - 1):
            x = column_x(c) + TRACK0 + k * TRACK_PITCH
            d.box("met2", x - 130, taps[0] + TAP_H // 2 - 160, x + 130, taps[-1] + TAP_H // 2 + 160)
            for y in vdd_strips[c]:
                d.via1(x, y)

    # a nets: a met2 track over each column a cell has units in, a met1 bus in the channel
    # for each cell, and a met2 drop from the bus to the a bar of the cell's slot
    slots = [X_ROW + j * SLOT for j in range(CELLS)]
    taken = {c: set() for c in range(COLUMNS)}
    drops = {}
    for j in range(CELLS):
        centre = slots[j] + SLOT // 2
        options = [(abs(x - centre), x, c, k) for c in range(COLUMNS) for k in range(TRACKS)
                   for x in [column_x(c) + TRACK0 + k * TRACK_PITCH]
                   if slots[j] + 460 <= x <= slots[j] + SLOT - 460 and k not in taken[c]]
        _, x, c, k = min(options)
        taken[c].add(k)
        drops[j] = x
    tracks = {j: [] for j in range(CELLS)}
    for c in range(COLUMNS):
        free = [k for k in range(1, TRACKS - 1) if k not in taken[c]]
        for j in sorted(drains[c]):
            x = column_x(c) + TRACK0 + free.pop(0) * TRACK_PITCH
            tracks[j].append((x, max(drains[c][j])))
            for y in drains[c][j]:
                d.via1(x, y)
    for j in range(CELLS):
        y_bus = Y_CHANNEL + 200 + j * BUS_PITCH
        xs = [x for x, _ in tracks[j]] + [drops[j]]
        d.box("met1", min(xs) - 160, y_bus - 130, max(xs) + 160, y_bus + 130)
        for x, y in tracks[j]:
            d.box("met2", x - 130, y_bus - 160, x + 130, y + 160)
            d.via1(x, y_bus)
        d.via1(drops[j], y_bus)
        d.box("met2", drops[j] - 130, Y_ROW + sum(A_BAR) // 2 - 160, drops[j] + 130, y_bus + 160)
        d.via1(drops[j], Y_ROW + sum(A_BAR) // 2)

    # cascode and switch row, and vbc
    for j in range(CELLS):
        x0 = slots[j]
        centres = switch_pair(d, x0, SWITCH_FINGER[UNITS[j]])
        cascode(d, x0, CASCODE_FINGER[UNITS[j]])
        d.box("psdm", x0 + SWITCH_X - 125, Y_ROW - 125, x0 + SWITCH_X + 2820 + 125, Y_ROW + 30700)
        d.box("lvtn", x0 + 1010, Y_ROW - 410, x0 + 4390, Y_ROW + 30790)
        for net in ("o1", "o2"):
            xc = centres[net]
            d.label("met1", f"{net}_{j}", xc, 250, pin=(xc - 115, 0, xc + 115, 500))
        for net in ("sp", "sn"):
            xc = centres[net]
            d.label("met4", f"{net}{j}", xc, HEIGHT - TOP_GATE_PIN // 2,
                    pin=(xc - 150, HEIGHT - TOP_GATE_PIN, xc + 150, HEIGHT))
        if j in (0, 15, 30):
            d.label("met1", f"xc{j}/s", centres["o1"] + 630, Y_ROW + sum(S_BAR) // 2)
    d.box("met1", X_STRAP - 200, Y_ROW + VBC_RAIL[0], slots[-1] + SLOT, Y_ROW + VBC_RAIL[1])
    d.via1(X_STRAP, Y_ROW + sum(VBC_RAIL) // 2)

    # n-well ties: bottom (li), sides and the row's top strip (met1), and rungs between the slots
    bottom_tap = (2010, 2420)
    d.tap(2010, bottom_tap[0], WIDTH - 2010, bottom_tap[1], "nsdm", met1=False)
    for x in (2010, WIDTH - 2420):
        d.tap(x, bottom_tap[0], x + 410, grid_top, "nsdm", end=bottom_tap[1] - bottom_tap[0] + 400)
        d.box("li", x + 120, bottom_tap[0] + 120, x + 290, bottom_tap[1] + 600)
    row_tap = (Y_ROW + ROW_TAP[0], Y_ROW + ROW_TAP[1])
    d.tap(2010, row_tap[0], WIDTH - 2010, row_tap[1], "nsdm", end=810)
    d.box("met1", 2015, sum(row_tap) // 2 - 130, WIDTH - 2015, sum(row_tap) // 2 + 130)
    for x in [slots[0] - 410] + [x0 + SLOT - 410 for x0 in slots]:
        margin = bottom_tap[1] - bottom_tap[0] + 200
        d.tap(x, bottom_tap[0], x + 410, row_tap[1], "nsdm", met1=False, end=margin)
        d.box("li", x + 120, bottom_tap[0] + 120, x + 290, row_tap[1] - 120)
    d.box("nwell", 1610, 1610, WIDTH - 1610, grid_top + 400)

    # implants of the grid: p+ over the device rows, n+ over the tap rows, abutting
    for y in taps:
        d.box("nsdm", X_GRID - 800, y - TAP_SPACE // 2, WIDTH - X_GRID + 800, y + TAP_H + TAP_SPACE // 2)
    rows = dummy_rows + [pair_y(p) for p in range(8)]
    for y in rows:
        h = PAIR_H if y not in dummy_rows else DUMMY_H
        d.box("psdm", X_GRID - 800, y - TAP_SPACE // 2, WIDTH - X_GRID + 800, y + h + TAP_SPACE // 2)

    # substrate ties on vss, and the shield over the grid, the channel and the rails
    ring = (500, 910)
    top_ring = (grid_top + 1100, grid_top + 1510)
    d.tap(ring[0], ring[0], WIDTH - ring[0], ring[1], "psdm", met1=False)
    d.tap(ring[0], top_ring[0], WIDTH - ring[0], top_ring[1], "psdm")
    d.box("met1", ring[0] + 5, top_ring[0] + 5, WIDTH - ring[0] - 5, top_ring[1] - 5)
    for x in (ring[0], WIDTH - ring[1]):
        d.tap(x, ring[0], x + 410, top_ring[1], "psdm", end=ring[1] - ring[0] + 400)
        d.box("met1", x + 5, ring[1] + 400, x + 405, top_ring[1] - 5)
        d.box("li", x + 120, ring[0] + 120, x + 290, ring[1] + 600)
    shield = (SHIELD_BOTTOM, HEIGHT - 400)
    d.box("met3", 0, shield[0], WIDTH, shield[1])
    y = sum(top_ring) // 2
    for x in range(5000, WIDTH - 4000, 10000):
        d.via1(x, y)
        d.box("met2", x - 185, y - 185, x + 185, y + 185)
        d.via2(x, y)

    # bias and vss ports on the left edge
    y_vbp = sum(vbp_low) // 2
    d.box("met2", 0, vbp_low[0], X_STRAP + 200, vbp_low[1])
    d.label("met2", "vbp", 250, y_vbp, pin=(0, vbp_low[0], 500, vbp_low[1]))
    y_vbc = Y_ROW + sum(VBC_RAIL) // 2
    d.box("met2", 0, Y_ROW + VBC_RAIL[0], X_STRAP + 200, Y_ROW + VBC_RAIL[1])
    d.label("met2", "vbc", 250, y_vbc, pin=(0, Y_ROW + VBC_RAIL[0], 500, Y_ROW + VBC_RAIL[1]))
    y_vss = (taps[3] + taps[4]) // 2
    d.label("met3", "vss", 250, y_vss, pin=(0, y_vss - 500, 500, y_vss + 500))
    return d


if __name__ == "__main__":
    drawing = draw()
    drawing.layout.write(sys.argv[1])
