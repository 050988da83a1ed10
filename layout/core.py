# Drawn core of eldrix: run as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wiring  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "core.gds")

# Kit layers

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "substrate": (40, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

# cut: (size, space, enclosure below, enclosure above); spaces are the kit's array values
CUTS = {
    "cont": (160, 200, 70, 50),
    "via1": (190, 290, 50, 50),
    "via2": (190, 290, 50, 50),
    "via3": (190, 290, 50, 50),
    "via4": (190, 290, 50, 50),
    "topvia1": (420, 420, 100, 420),
    "topvia2": (900, 1060, 500, 500),
}
CUT_ABOVE = dict(zip(METALS, ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]))

layout = db.Layout()
layout.dbu = 0.001
library = db.Library.library_by_name("SG13_dev")


def layer(name):
    return layout.layer(*LAYERS[name])


# Sizes from the cells' SPICE

def read_subcircuits(path):
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    circuits, current = {}, None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = circuits[words[1]] = {"ports": words[2:], "devices": {}}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xc":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["devices"][words[0].lower()] = {"nodes": plain[:-1], "model": plain[-1], **parameters}
    return circuits


CELLS = {}
for name in ["core", "trim_delay", "output_stage", "phase_detector"]:
    CELLS.update(read_subcircuits(os.path.join(ROOT, "cells", name + ".spice")))


def nanometres(value):
    value = value.strip().lower()
    scale = {"u": 1000, "n": 1, "m": 1e6}.get(value[-1])
    return round(float(value[:-1]) * scale) if scale else round(float(value) * 1e9)


def device(cell, name):
    return CELLS[cell]["devices"][name]


# Drawing primitives (nm)

def rectangle(cell, name, left, bottom, right, top):
    assert right > left and top > bottom, (name, left, bottom, right, top)
    assert not any(value % 5 for value in (left, bottom, right, top)), (name, left, bottom, right, top)
    cell.shapes(layer(name)).insert(db.Box(left, bottom, right, top))


def cuts(cell, name, left, bottom, right, top, margin_x, margin_y):
    size, space, _, _ = CUTS[name]
    # leave 5 nm spare each side so the array can sit on the 5 nm grid
    columns = (right - left - 2 * margin_x - 10 + space) // (size + space)
    rows = (top - bottom - 2 * margin_y - 10 + space) // (size + space)
    assert columns > 0 and rows > 0, (name, left, bottom, right, top)
    x0 = 5 * round((left + right - columns * size - (columns - 1) * space) / 10)
    y0 = 5 * round((bottom + top - rows * size - (rows - 1) * space) / 10)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            rectangle(cell, name, x, y, x + size, y + size)


def stack(cell, box, low, high, narrow=False):
    """Metal from low to high over box, joined by as many cuts as fit."""
    left, bottom, right, top = box
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rectangle(cell, metal, left, bottom, right, top)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        margin = max(CUTS[cut][2:])
        if narrow and right - left < top - bottom:
            cuts(cell, cut, left, bottom, right, top, 10, margin)
        elif narrow:
            cuts(cell, cut, left, bottom, right, top, margin, 10)
        else:
            cuts(cell, cut, left, bottom, right, top, margin, margin)


def label(cell, metal, text, x, y):
    number, _ = LAYERS[metal]
    cell.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(x, y)))


def pcell(kind, **parameters):
    index = layout.add_pcell_variant(library, library.layout().pcell_id(kind), parameters)
    return layout.cell(index)


def boxes(cell, name):
    index = layout.find_layer(*LAYERS[name])
    found = {(shape.shape().box.left, shape.shape().box.bottom, shape.shape().box.right, shape.shape().box.top)
             for shape in cell.begin_shapes_rec(index)} if index is not None else set()
    return sorted(found)


def ptap(cell, left, bottom, right, top):
    """Substrate tie under a vss rail; its metal comes with the rail."""
    rectangle(cell, "activ", left, bottom, right, top)
    rectangle(cell, "substrate", left, bottom, right, top)
    rectangle(cell, "psd", left - 30, bottom - 30, right + 30, top + 30)
    cuts(cell, "cont", left, bottom, right, top, 70, 70)


def ntap(cell, left, bottom, right, top):
    rectangle(cell, "activ", left, bottom, right, top)
    cuts(cell, "cont", left, bottom, right, top, 70, 70)


# Transistors
#
# Every transistor is a cell of its own with its fingers upright and its channel side up: a poly
# gate bar over the active with its pad to the left, and a drain bar above that on metal2. Sources
# run down to the rail. PMOS cells are placed mirrored, so their channel side faces down.
#
# The detector's fingers carry metal1 and metal2 over their whole length. Elsewhere a finger keeps
# the PCell's metal1 alone where that carries its current, because drain and source metal side by
# side at the 0.51 um finger pitch is most of a switch's output capacitance. The device's average
# current is shared by its drain strips, and each strip gets metal2 over the part of its length
# where metal1 would carry more than M1_LIMIT, drains at the top and sources at the bottom. Where
# the two parts overlap, the sources rise to metal3 through short metal2 pads instead.

GATE_PAD = 700
DRAIN_GAP = 690
M1_LIMIT = 0.15


class Transistor:
    def __init__(self, name, spec, rail_gap, strip_top="metal2", drain_height=300, drain_pad=True, source_bar=False,
                 current=None):
        kind = "nmos" if "nmos" in spec["model"] else "pmos"
        self.cell = layout.create_cell(name)
        body = pcell(kind, w=spec["w"], l=spec["l"], ng=spec.get("ng", "1"))
        self.cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
        strips = boxes(body, "metal1")
        polys = boxes(body, "poly")
        active = max(boxes(body, "activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        width = active[3]
        self.width = active[2]
        levels = METALS[:METALS.index(strip_top) + 1]
        centres = [(box[0] + box[2]) // 2 for box in strips]
        self.gate_y = width + 330
        self.drain_bottom = width + DRAIN_GAP
        self.top = self.drain_bottom + drain_height
        self.drains = centres[1::2]
        self.sources = centres[0::2]

        if current is None:
            self.stacked_strips(centres, width, levels, rail_gap, source_bar)
        else:
            self.light_strips(centres, width, rail_gap, current / len(self.drains))
        for metal in levels[1:]:
            rectangle(self.cell, metal, self.drains[0] - 110, self.drain_bottom, self.drains[-1] + 110, self.top)

        # gate bar, contacted over every finger, pad on the left
        bar = (-GATE_PAD, width + 180, polys[-1][2] + 100, width + 480)
        rectangle(self.cell, "poly", *bar)
        rectangle(self.cell, "metal1", *bar)
        for poly in polys:
            centre = (poly[0] + poly[2]) // 2
            rectangle(self.cell, "cont", centre - 80, width + 250, centre + 80, width + 410)
        rectangle(self.cell, "cont", -530, width + 250, -370, width + 410)
        stack(self.cell, (-GATE_PAD, width + 180, -200, width + 480), "metal1", "metal4")
        self.gate_x = -450

        # source bar under the active, its pad right of the device
        self.source_x = None
        if source_bar:
            rectangle(self.cell, "metal2", self.sources[0] - 110, -600, self.width + 850, -300)
            stack(self.cell, (self.width + 350, -600, self.width + 850, -300), "metal2", "metal4")
            self.source_x = self.width + 600
            self.width += 850

        # drain pad for the stub into the channel
        middle = (self.drains[0] + self.drains[-1]) // 2
        self.drain_x = middle
        if drain_pad:
            stack(self.cell, (middle - 250, self.top - 300, middle + 250, self.top), "metal2", "metal4")

    def stacked_strips(self, centres, width, levels, rail_gap, source_bar):
        strip_top = levels[-1]
        for index, centre in enumerate(centres):
            left, right = centre - 110, centre + 110
            stack(self.cell, (left, 0, right, width), "metal1", strip_top, narrow=True)
            if index % 2 == 0 and source_bar:
                rectangle(self.cell, "metal2", left, -600, right, 0)
            elif index % 2 == 0:
                for metal in levels:
                    rectangle(self.cell, metal, left, -rail_gap - 100, right, 0)
            else:
                for metal in levels[1:]:
                    rectangle(self.cell, metal, left, width, right, self.top)

    def light_strips(self, centres, width, rail_gap, current):
        fraction = max(0.0, 1 - M1_LIMIT / current) if current > 0 else 0.0
        drain_low = max(0, min(5 * (round(width * (1 - fraction)) // 5), width - 400))
        source_high = 5 * (round(width * fraction) // 5)
        bottom = -rail_gap - 100
        for centre in self.drains:
            left, right = centre - 110, centre + 110
            stack(self.cell, (left, drain_low, right, width), "metal1", "metal2", narrow=True)
            rectangle(self.cell, "metal2", left, width, right, self.top)
        for centre in self.sources:
            left, right = centre - 110, centre + 110
            rectangle(self.cell, "metal1", left, bottom, right, 0)
            if source_high == 0:
                continue
            plain = min(source_high, drain_low - 400)
            plain = plain if plain >= 400 else 0
            if plain:
                stack(self.cell, (left, 0, right, plain), "metal1", "metal2", narrow=True)
            rectangle(self.cell, "metal2", left, bottom, right, plain)
            if plain >= source_high:
                continue

            # metal2 pads beside the drains' metal2, joined by a metal3 strip
            rectangle(self.cell, "metal3", left, bottom, right, source_high)
            # metal1 between two pads carries what half the gap collects
            pitch = max(1000, int(1.8 * width * M1_LIMIT / current))
            count = -(-(source_high - plain) // pitch)
            below = plain
            for index in range(count):
                top = plain + (source_high - plain) * (index + 1) // count // 5 * 5
                low = max(top - 720, below + 210)
                if low + 720 > width:
                    break
                stack(self.cell, (left, low, right, low + 720), "metal1", "metal3", narrow=True)
                below = low + 720

# Rows
#
# A row has NMOS on a vss rail at the bottom and mirrored PMOS under a vdd rail at the top. Between
# them runs a channel of metal3 tracks, one a net, fed by metal4 stubs from the gate pads and
# drain bars.

RAIL = 2400
N_GAP = 400
P_GAP = 700
TRACK_PITCH = 550
STUB = 300


class Row:
    def __init__(self, cell, left, right, n_gap=N_GAP, p_gap=P_GAP, rails=("vss", "vdd"), free_tracks=0):
        self.cell = cell
        self.free_tracks = free_tracks
        self.left, self.right = left, right
        self.n_gap, self.p_gap = n_gap, p_gap
        self.rails = rails
        self.n_base = RAIL + n_gap
        self.columns = []
        self.terminals = []
        self.reserved = []
        self.reaches = []
        self.ties = []
        self.bars = {}
        self.order = None

    def place(self, x, n=None, p=None, n_nets=(None, None), p_nets=(None, None), n_shift=0, mirror=False):
        """A column at x; mirrored, its devices are flipped left to right about x."""
        self.columns.append((x, n, p, n_nets, p_nets, n_shift, mirror))
        sign = -1 if mirror else 1
        for transistor, nets, side, shift in ((n, n_nets, "n", n_shift), (p, p_nets, "p", 0)):
            if not transistor:
                continue
            gate, drain, source = (tuple(nets) + (None,))[:3]
            if gate:
                self.terminals.append((gate, x + shift + sign * transistor.gate_x, side, transistor.gate_y))
            if drain:
                self.terminals.append((drain, x + shift + sign * transistor.drain_x, side, transistor.top))
            if source:
                self.terminals.append((source, x + shift + sign * transistor.source_x, side, -450))

    def reach(self, net, x):
        self.reaches.append((net, x))

    def terminal(self, net, x, side, height):
        """A stub from a point at height over the n base (side n) or under the p base (side p)."""
        self.terminals.append((net, x, side, height))

    def tie(self, net, x, side):
        """A stub from inside a rail to the net's track."""
        height = -(self.n_gap + RAIL // 2) if side == "n" else -(self.p_gap + RAIL // 2)
        self.terminals.append((net, x, side, height))
        self.ties.append((x, side))
        self.reserved.append((x - 300, x + 300))

    def below(self, spans):
        below = {net: set() for net in spans}
        for net, x, side, _ in self.terminals:
            for other, x2, side2, _ in self.terminals:
                if side == "n" and side2 == "p" and net != other and abs(x - x2) < STUB + 210:
                    below[other].add(net)
        return below

    def orderable(self):
        nets = {terminal[0] for terminal in self.terminals}
        below = self.below(nets)
        waiting = set(nets)
        while waiting:
            ready = {net for net in waiting if not below[net] & waiting}
            if not ready:
                return False
            waiting -= ready
        return True

    def ordered(self, spans, below):
        """Tracks from self.order, a list of levels from the bottom, each a list of nets that share it."""
        tracks = {net: index for index, level in enumerate(self.order) for net in level}
        missing = set(spans) - set(tracks)
        assert not missing, f"no track given for {sorted(missing)}"
        for net, under in below.items():
            for other in under:
                assert tracks[other] < tracks[net], f"{other} must lie below {net}"
        for level in self.order:
            for index, net in enumerate(level):
                for other in level[index + 1:]:
                    assert spans[net][1] + 1200 < spans[other][0] or spans[other][1] + 1200 < spans[net][0], (net, other)
        return tracks

    def natural_rail(self):
        """Where the top rail would sit with no spare tracks."""
        self.plan()
        return self.p_base + self.p_gap

    def plan(self, vdd_rail=None):
        n_base = self.n_base
        n_top = max([n_base + n.top for _, n, _, _, _, _, _ in self.columns if n]
                    + [n_base + height for _, _, side, height in self.terminals if side == "n"])
        self.channel = n_top + 250

        # Tracks by the left-edge rule. Where an n stub and a p stub of two nets meet at one x, the
        # n net's track must lie below the p net's.
        spans = {}
        for net, x in [terminal[:2] for terminal in self.terminals] + self.reaches:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.tracks = {}
        below = self.below(spans)
        waiting = dict(spans)
        if self.order:
            self.tracks = self.ordered(spans, below)
            waiting = {}
        while waiting:
            ready = [net for net in waiting if not below[net] & set(waiting)]
            assert ready, f"tracks cannot be ordered: {sorted(waiting)}"
            net = min(ready, key=lambda net: spans[net][0])
            index = max([self.tracks[other] + 1 for other in below[net]], default=0)
            while not all(spans[other][1] + 1200 < spans[net][0] or spans[net][1] + 1200 < spans[other][0]
                          for other, track in self.tracks.items() if track == index):
                index += 1
            self.tracks[net] = index
            del waiting[net]
        count = max(self.tracks.values()) + 1 + self.free_tracks
        p_depth = max([p.top for _, _, p, _, _, _, _ in self.columns if p]
                      + [height for _, _, side, height in self.terminals if side == "p"])
        self.p_base = self.channel + TRACK_PITCH * count + 100 + p_depth
        if vdd_rail is not None:
            assert self.p_base <= vdd_rail - self.p_gap, (self.p_base, vdd_rail - self.p_gap)
            self.p_base = vdd_rail - self.p_gap
        spare = (self.p_base - p_depth - 100 - self.channel) // TRACK_PITCH - count
        self.track_y = {net: self.channel + 150 + TRACK_PITCH * (index + spare // 2) for net, index in self.tracks.items()}
        self.free_y = [self.channel + 150 + TRACK_PITCH * (count - 1 - index + spare // 2) for index in range(self.free_tracks)]
        self.vdd_rail = self.p_base + self.p_gap
        self.top = self.vdd_rail + RAIL
        self.spans = spans
        self.p_depth = p_depth

    def build(self, vdd_rail=None, bottom_rail=True):
        self.plan(vdd_rail)
        cell, n_base, p_depth, spans = self.cell, self.n_base, self.p_depth, self.spans

        # transistors
        for x, n, p, _, _, shift, mirror in self.columns:
            if n:
                cell.insert(db.CellInstArray(n.cell.cell_index(), db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x + shift, n_base)))
            if p:
                cell.insert(db.CellInstArray(p.cell.cell_index(), db.Trans(db.Trans.R180 if mirror else db.Trans.M0, x, self.p_base)))

        # tracks and stubs
        stubs = []
        for net, (low, high) in spans.items():
            y = self.track_y[net]
            rectangle(cell, "metal3", low - STUB // 2, y - 150, max(high + STUB // 2, low + 350), y + 150)
        vias = []
        for net, x, side, height in self.terminals:
            y = self.track_y[net]
            start = n_base + height if side == "n" else self.p_base - height
            low, high = min(start, y) - 150, max(start, y) + 150
            rectangle(cell, "metal4", x - STUB // 2, low, x + STUB // 2, high)

            # A stub of the same net too close for a space of its own is joined to the other, and
            # its via is the other's.
            for other, x2, low2, high2 in stubs:
                if other == net and 0 < abs(x - x2) < STUB + 210 and low < high2 and low2 < high:
                    rectangle(cell, "metal4", min(x, x2) - STUB // 2, max(low, low2), max(x, x2) + STUB // 2, min(high, high2))
            stubs.append((net, x, low, high))
            if not any(other == net and abs(x - x2) < 480 for other, x2 in vias):
                cuts(cell, "via3", x - 150, y - 150, x + 150, y + 150, 50, 50)
                vias.append((net, x))
        for x, side in self.ties:
            y = RAIL // 2 if side == "n" else self.vdd_rail + RAIL // 2
            stack(cell, (x - 150, y - 400, x + 150, y + 400), "metal3", "metal4")
        for index, (net, x, low, high) in enumerate(stubs):
            for other, x2, low2, high2 in stubs[index + 1:]:
                if net != other and abs(x - x2) < STUB + 210 and low < high2 + 210 and low2 < high + 210:
                    raise ValueError(f"stubs of {net} and {other} collide at x = {x}, {x2}")

        # rails with their ties, the n well; no rail pad where a stub crosses
        for _, x, low, high in stubs:
            self.reserved.append((x - 300, x + 300, low, high))
        if bottom_rail:
            self.rail(0, self.rails[0])
        if self.rails[1]:
            self.rail(self.vdd_rail, self.rails[1])
        if self.rails[1] == "vdd":
            rectangle(cell, "nwell", self.left, self.p_base - p_depth - 200, self.right, self.top + 400)

    def rail(self, bottom, net):
        cell = self.cell
        top = bottom + RAIL
        if net == "vss":
            ptap(cell, self.left + 200, bottom + 300, self.right - 200, top - 300)
        else:
            ntap(cell, self.left + 400, bottom + 300, self.right - 400, top - 300)
        for metal in ("metal1", "metal2", "metal3", "topmetal1"):
            rectangle(cell, metal, self.left, bottom, self.right, top)

        # a switch's source bar brings its own cuts, so the rail's stop short of it
        bars = sorted(self.bars.get(net, []))
        edges = [self.left] + [edge for low, high in bars for edge in (low - 250, high + 250)] + [self.right]
        for low, high in zip(edges[0::2], edges[1::2]):
            stack(cell, (low, bottom, high, top), "metal1", "metal3")
        crossing = [(low, high) for low, high, *span in self.reserved if not span or (span[0] < top and bottom < span[1])]
        crossing += bars
        x = self.left + 200
        while x + 1400 < self.right - 200:
            if all(x + 1400 + 250 < low or high + 250 < x for low, high in crossing):
                stack(cell, (x, bottom + 300, x + 1400, top - 300), "metal3", "topmetal1")
                x += 3000
            else:
                x += 600


# Trim banks
#
# Each bank is one array of units in rows, each unit over its own switch. A row's top plates share
# one TopMetal1 strip, 1.64 um wide so that it covers little of the bottom plates' margins, and the
# strips meet in a spine at the right end. The dummies at the row ends lie under the strips with
# their bottom plates shorted to the bank, and the dummy rows above and below are tied to vss. The
# switch gates reach their bit on metal3 lines along each row, and the lines meet metal4 buses
# left of the array. The cell is placed mirrored, with its riser on the left.

UNIT_X = 2600
UNIT_Y = 3300
BIT_SLOTS = [300, 1300, 1800, 2300, 2800]
BUS_PITCH = 600
END_GAP = 1500


def mim_length(spec):
    """The kit's smallest MIM is 1.30 um2: lengthen a smaller unit by up to 1%, within LVS tolerance."""
    width, length = nanometres(spec["w"]), nanometres(spec["l"])
    if width * length >= 1300000:
        return spec["l"]
    longer = -(-1300000 // width // 5) * 5
    assert longer <= 1.01 * length, spec
    return f"{longer / 1000}u"


def bank_units(net):
    devices = CELLS["trim_delay"]["devices"]
    switches = {spec["nodes"][0]: spec for spec in devices.values() if "nmos" in spec["model"]}
    units = []
    for spec in devices.values():
        if spec["model"] == "cap_cmim" and spec["nodes"][0] == net:
            switch = switches[spec["nodes"][1]]
            units.append((spec, switch, switch["nodes"][1]))
    return units


def bank_shape(count):
    """Rows and columns of a bank: full rows of four or five where they fit, else rows of four and dummies."""
    for columns in (4, 5):
        if count % columns == 0:
            return count // columns, columns
    return -(-count // 4), 4


def spread(counts):
    """Each item as often as counts says, interleaved evenly."""
    length = sum(counts.values())
    order, given = [], {item: 0 for item in counts}
    for step in range(length):
        item = max((item for item in counts if given[item] < counts[item]),
                   key=lambda item: (counts[item] * (step + 1) / length - given[item], counts[item], str(item)))
        given[item] += 1
        order.append(item)
    return order


def bank_pattern(units, larger_first):
    """Bit of each place, None for a dummy.

    Places go in point-symmetric pairs, so that each bit's centroid is the array's centre. The
    units in the end columns sit next to the shorted dummies and couple a little more to the bank,
    so each bit gets its share of end-column pairs. A tie goes to the larger bit if larger_first,
    else to the smaller, so that two banks drawn with opposite ties even out."""
    rows, columns = bank_shape(len(units))
    counts = {}
    for _, _, bit in units:
        counts[bit] = counts.get(bit, 0) + 1

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    places = [(row, column) for row in range(rows) for column in range(columns)]
    firsts = [place for place in places if place < mirror(place)]
    centre = [place for place in places if place == mirror(place)]
    grid = [[None] * columns for _ in range(rows)]

    # odd units: the smallest to the centre if there is one, the rest in mixed pairs
    odd = sorted((bit for bit, count in counts.items() if count % 2), reverse=True)
    if centre:
        grid[centre[0][0]][centre[0][1]] = odd.pop()
    odd += [None] * (2 * len(firsts) - sum(count // 2 * 2 for count in counts.values()) - len(odd))
    items = {bit: count // 2 for bit, count in counts.items() if count >= 2}
    items.update({half: 1 for half in zip(odd[0::2], odd[1::2])})

    def size(item):
        return max(bit for bit in (item if isinstance(item, tuple) else (item,)) if bit is not None)

    ends = [place for place in firsts if place[1] in (0, columns - 1)]
    share = {item: tokens * len(ends) / len(firsts) for item, tokens in items.items()}
    on_end = {item: int(value) for item, value in share.items()}
    ranked = sorted(items, key=lambda item: (share[item] - on_end[item], size(item) if larger_first else -int(size(item)[1:])),
                    reverse=True)
    for item in ranked[:len(ends) - sum(on_end.values())]:
        on_end[item] += 1

    inner = [place for place in firsts if place not in ends]
    for group, counts_in in ((ends, on_end), (inner, {item: items[item] - on_end[item] for item in items})):
        for place, item in zip(group, spread({item: count for item, count in counts_in.items() if count})):
            first, second = item if isinstance(item, tuple) else (item, item)
            grid[place[0]][place[1]] = first
            other = mirror(place)
            grid[other[0]][other[1]] = second
    return grid


def bank_cell(net, bits, larger_first):
    """One bank's array; bits lists every bit of the trim code, so both banks have the same buses."""
    cell = layout.create_cell(f"trim_{net}")
    units = bank_units(net)
    grid = bank_pattern(units, larger_first)
    rows, columns = len(grid) + 2, len(grid[0]) + 2
    cap, switch, _ = units[0]
    unit = pcell("cmim", w=cap["w"], l=mim_length(cap))
    body = pcell("nmos", w=switch["w"], l=switch["l"], ng=switch.get("ng", "1"))
    width, length = nanometres(cap["w"]), nanometres(mim_length(cap))
    offset = (5 * ((UNIT_X - width) // 10), 5 * ((UNIT_Y - length) // 10))
    centre = (offset[0] + width // 2, offset[1] + length // 2)
    plate = (offset[0] - 600, offset[1] - 600, offset[0] + width + 600, offset[1] + length + 600)
    buses = {bit: -1800 - BUS_PITCH * (len(bits) - 1 - index) for index, bit in enumerate(bits)}

    def column_x(column):
        """The end columns stand END_GAP further out, to keep the shorted dummies' plates off the units'."""
        return column * UNIT_X + END_GAP * ((column > 0) + (column == columns - 1))

    end = column_x(columns - 1)
    right = end + UNIT_X

    for row in range(rows):
        for column in range(columns):
            x, y = column_x(column), row * UNIT_Y
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(x + offset[0], y + offset[1])))
            if row in (0, rows - 1):
                # vss dummy: plates joined through a TopVia1 beside the MIM, and down to the row's rail
                below = row == 0
                via_y = y + plate[1] + 100 if below else y + plate[3] - 520
                rectangle(cell, "topvia1", x + centre[0] - 210, via_y, x + centre[0] + 210, via_y + 420)
                stack(cell, (x + 1430, y + 620, x + 1930, y + 920), "metal1", "metal5")
                rectangle(cell, "metal1", x + 1430, y + 100, x + 1930, y + 920)
                continue
            bit = grid[row - 1][column - 1] if 0 < column < columns - 1 else None
            if bit is None:
                # dummy under the bank's strip, bottom plate shorted to it
                via_x = x + plate[2] - 520 if column == columns - 1 else x + plate[0] + 100
                rectangle(cell, "topvia1", via_x, y + centre[1] - 210, via_x + 420, y + centre[1] + 210)
                continue
            cell.insert(db.CellInstArray(body.cell_index(), db.Trans(x + 600, y + 600)))
            rectangle(cell, "metal1", x + 670, y + 350, x + 830, y + 600)
            rectangle(cell, "poly", x + 855, y + 1280, x + 1155, y + 1580)
            rectangle(cell, "cont", x + 925, y + 1350, x + 1085, y + 1510)
            rectangle(cell, "metal1", x + 855, y + 1285, x + 1155, y + 1590)
            cuts(cell, "via1", x + 855, y + 1285, x + 1155, y + 1590, 50, 50)
            slot = BIT_SLOTS[row_bits(grid[row - 1]).index(bit)]
            low, high = min(1285, slot - 150), max(1590, slot + 150)
            rectangle(cell, "metal2", x + 855, y + low, x + 1155, y + max(high, low + 500))
            rectangle(cell, "via2", x + 910, y + slot - 95, x + 1100, y + slot + 95)
            rectangle(cell, "metal1", x + 1180, y + 620, x + 1930, y + 920)
            stack(cell, (x + 1430, y + 620, x + 1930, y + 920), "metal1", "metal5")

    # TopMetal1: the bank's strips and spine, the dummy rows' strips
    strip = (centre[1] - 820, centre[1] + 820)
    for row in range(1, rows - 1):
        y = row * UNIT_Y
        rectangle(cell, "topmetal1", plate[0] + 100 - 420, y + strip[0], end + plate[2] + 320, y + strip[1])
    rectangle(cell, "topmetal1", end + centre[0] - 820, UNIT_Y + strip[0], end + plate[2] + 320, (rows - 2) * UNIT_Y + strip[1])
    # the dummy rows' strips keep to the PCell's own TopMetal1 edge on the bank's side
    for row, low, high in ((0, plate[1] + 100 - 420, offset[1] + length + 55), (rows - 1, offset[1] - 55, plate[3] - 100 + 420)):
        y = row * UNIT_Y
        rectangle(cell, "topmetal1", centre[0] - 820, y + low, end + centre[0] + 820, y + high)

    # bit lines, buses, vss rails with ties and straps
    for row in range(1, rows - 1):
        y = row * UNIT_Y
        present = row_bits(grid[row - 1])
        for bit in present:
            slot = BIT_SLOTS[present.index(bit)]
            last = max(column for column in range(1, columns - 1) if grid[row - 1][column - 1] == bit)
            rectangle(cell, "metal3", buses[bit] - 150, y + slot - 100, column_x(last) + 1200, y + slot + 100)
            rectangle(cell, "metal3", buses[bit] - 150, y + slot - 150, buses[bit] + 150, y + slot + 150)
            cuts(cell, "via3", buses[bit] - 150, y + slot - 150, buses[bit] + 150, y + slot + 150, 50, 50)
    for row in range(rows):
        y = row * UNIT_Y
        rectangle(cell, "metal1", -1300, y + 100, right + 1300, y + 400)
        for left in (-1300, right + 500):
            ptap(cell, left + 50, y + 50, left + 750, y + 450)
            rectangle(cell, "metal1", left, y - 100, left + 800, y + 600)
            cuts(cell, "via1", left, y - 100, left + 800, y + 600, 50, 50)
    for left in (-1300, right + 500):
        rectangle(cell, "metal2", left, -100, left + 800, rows * UNIT_Y)
    for x in buses.values():
        rectangle(cell, "metal4", x - 150, 0, x + 150, rows * UNIT_Y)

    # riser to the bank's track, from the top right dummy's plate carried out past the array
    riser = end + plate[2] + 475
    y = (rows - 2) * UNIT_Y
    rectangle(cell, "metal5", end + plate[2] - 100, y + centre[1] - 300, riser + 250, y + centre[1] + 300)
    stack(cell, (riser - 250, y + centre[1] - 300, riser + 250, y + centre[1] + 300), "metal4", "metal5")
    rectangle(cell, "metal4", riser - 150, y + centre[1] - 300, riser + 150, rows * UNIT_Y)
    return {"cell": cell, "riser": riser, "buses": buses, "height": rows * UNIT_Y, "width": right}


def row_bits(row):
    return sorted({bit for bit in row if bit is not None}, reverse=True)


# Branch: trim cell and output stage in one row over the trim banks
#
# The branch is drawn once, for B, and placed mirrored for A. Its inner end (x = 0) faces the
# detector and holds a corridor of metal4 risers: the carrier input at 600 and, for A only, the
# tie of t4 to vdd at 1200. Each bank lies under the vss rail with its riser straight under its
# stage's bank track. The ctr2 track stretches so that the second bank clears the first.
#
# The switch current runs straight up to the pins over the switches. Each switch's stretch of rail
# is deepened away from the row into a source bar, stacked from metal1 to a TopMetal2 strap, which
# is the supply pin. The drains rise into one block from the NMOS drain bar to the PMOS one across
# the channel, stacked from metal2 to metal5 under a TopMetal1 bus, which holds the out pin. A
# metal5 line over the channel's free track takes out to the detector.

COLUMN_GAP = 1200
SWITCH_SHIFT = 1000
SWITCH_BAR = 1000
SOURCE_BAR = 8000
IN_RISER, TIE_RISER = 600, 1200
BANK_GAP = 3000
BANK_SPACING = 1500
BIT_PITCH = 600

# Average currents for the finger metal: the switches' from the schematic at typical, the
# drivers' from the gate charge they switch each cycle.
SWITCH_CURRENT = 16.0
GATE_CHARGE = 2.0
OTHER_LOAD = 100
SUPPLY = 1.2
CARRIER = 2.45


def flatten(subcircuit, nets):
    """Transistors and passives under a subcircuit, keyed by their subcircuit and name, with the
    nets named as nets maps the subcircuit's ports."""
    found = {}
    for name, spec in CELLS[subcircuit]["devices"].items():
        mapped = [nets.get(node, node) for node in spec["nodes"]]
        if spec["model"] in CELLS:
            child = CELLS[spec["model"]]
            found.update(flatten(spec["model"], dict(zip(child["ports"], mapped))))
        else:
            found[(subcircuit, name)] = dict(spec, nodes=mapped)
    return found


# the branch's devices with its own net names: the trim cell's out is delayed, the stage's in
BRANCH = {**flatten("trim_delay", {"out": "delayed"}), **flatten("output_stage", {"in": "delayed"})}


def switched_current(net):
    """Average current in mA through a device of the branch whose drain is net."""
    if net == "out":
        return SWITCH_CURRENT
    width = sum(nanometres(spec["w"]) / 1000 for spec in BRANCH.values()
                if spec["model"].startswith("sg13_lv") and spec["nodes"][1] == net)
    load = width * GATE_CHARGE if width else OTHER_LOAD
    return load * SUPPLY * CARRIER / 1000


def mirrored_span(bank):
    """Left and right ends of a bank placed mirrored, relative to its riser."""
    low = min(bank["buses"].values()) - 150
    return bank["riser"] - (bank["width"] + 1300), bank["riser"] - low


def branch_cell():
    """Places the branch; returns its row and a function that draws it with the vdd rail at a given height."""
    cell = layout.create_cell("branch")
    trim, drive, switch = "trim_delay", "output_drive", "output_switch"

    def transistor(subcircuit, name, **options):
        spec = BRANCH[(subcircuit, name)]
        nmos = "nmos" in spec["model"]
        current = switched_current(spec["nodes"][0])
        return Transistor(f"{subcircuit}_{name[1:]}", spec, rail_gap=N_GAP if nmos else P_GAP, current=current, **options)

    row = Row(cell, 0, 0, free_tracks=1)
    x = 2400

    def column(subcircuit, n_name, p_name, gap=COLUMN_GAP):
        """An inverter: NMOS and PMOS with their gates and drains on the same nets."""
        nonlocal x
        n, p = transistor(subcircuit, n_name), transistor(subcircuit, p_name)
        nets = tuple(BRANCH[(subcircuit, n_name)]["nodes"][1::-1])
        assert nets == tuple(BRANCH[(subcircuit, p_name)]["nodes"][1::-1]), (n_name, p_name)
        x += GATE_PAD
        row.place(x, n=n, p=p, n_nets=nets, p_nets=nets)
        x += max(n.width, p.width) + gap

    def resistor(name):
        """A flat rppd on the n side, then the lane where its bank's riser comes up."""
        nonlocal x
        spec = device(trim, name)
        body = pcell("rppd", w=spec["w"], l=spec["l"], b="0")
        length = nanometres(spec["l"])
        heads = sorted(boxes(body, "metal1"))
        bottom = RAIL + N_GAP + 300
        left = x + length + 430 + 200
        cell.insert(db.CellInstArray(body.cell_index(), db.Trans(db.Trans.R90, left, bottom + 180)))
        for (x1, y1, x2, y2), net in zip(heads, spec["nodes"][1::-1]):
            head = (left - y2, bottom + 180 + x1, left - y1, bottom + 180 + x2)
            stack(cell, head, "metal1", "metal4")
            row.terminal(net, (head[0] + head[2]) // 2, "n", head[3] - RAIL - N_GAP)
        x = left + 430 + COLUMN_GAP
        lane = x + 500
        x += 1000 + COLUMN_GAP
        return lane, spec["nodes"][1]

    bits = sorted({spec["nodes"][1] for spec in CELLS[trim]["devices"].values()
                   if "nmos" in spec["model"] and spec["nodes"][1].startswith("t")}, reverse=True)
    banks = {}

    # trim cell, first stage
    column(trim, "xna", "xpa")
    centre_riser = x
    x += 1000
    lane, net = resistor("xr1")
    banks[net] = (lane, bank_cell(net, bits, larger_first=True))
    column(trim, "xnm", "xpm")

    # second stage, its resistor far enough along that the second bank clears the first
    column(trim, "xnb", "xpb")
    second = bank_cell("bank2", bits, larger_first=False)
    first_lane, first = banks["bank1"]
    clear = first_lane + mirrored_span(first)[1] + BANK_SPACING - mirrored_span(second)[0]
    length = nanometres(device(trim, "xr2")["l"])
    x = max(x, clear - (length + 2 * 430 + 200 + COLUMN_GAP + 500))
    lane, net = resistor("xr2")
    banks[net] = (lane, second)
    column(trim, "xno", "xpo")

    # output stage: the drive chain, then the switches with their gate pads apart
    for n_name, p_name in (("xn1", "xp1"), ("xn2", "xp2"), ("xn3n", "xp3n"), ("xn3p", "xp3p"),
                           ("xnln", "xpln"), ("xnlp", "xplp")):
        column(drive, n_name, p_name)
    switch_n = transistor(switch, "xno", drain_height=SWITCH_BAR, drain_pad=False)
    switch_p = transistor(switch, "xpo", drain_height=SWITCH_BAR, drain_pad=False)
    shift = SWITCH_SHIFT
    x += GATE_PAD
    switch_x = x
    row.place(x, n=switch_n, p=switch_p, n_nets=("gate_n", None), p_nets=("gate_p", None), n_shift=shift)
    x += max(switch_n.width + shift, switch_p.width)
    right = x + 3000
    row.right = right

    # corridor and risers through the vss rail
    below = -(RAIL + N_GAP + 400)
    row.terminal("in", IN_RISER, "n", below)
    row.terminal("ctr", centre_riser, "n", below)
    row.reserved = [(IN_RISER - 300, TIE_RISER + 300), (centre_riser - 300, centre_riser + 300)]
    placed = {}
    for net, (lane, bank) in banks.items():
        row.terminal(net, lane, "n", below)
        origin = lane + bank["riser"]
        placed[net] = dict(bank, origin=origin, buses={bit: origin - value for bit, value in bank["buses"].items()})
        row.reserved += [(lane - 300, lane + 300)]
        row.reserved += [(x - 300, x + 300) for x in placed[net]["buses"].values()]
    return row, lambda vdd_rail: finish_branch(cell, row, vdd_rail, switch_x, switch_n, switch_p, centre_riser, placed)


def finish_branch(cell, row, vdd_rail, switch_x, switch_n, switch_p, centre_riser, banks):
    n_left, p_left = switch_x + SWITCH_SHIFT, switch_x
    sources = {"n": (n_left + switch_n.sources[0] - 110, n_left + switch_n.sources[-1] + 110),
               "p": (p_left + switch_p.sources[0] - 110, p_left + switch_p.sources[-1] + 110)}
    row.bars = {"vss": [sources["n"]], "vdd": [sources["p"]]}
    row.build(vdd_rail)
    n_bar = (n_left + switch_n.drains[0] - 110, row.n_base + switch_n.drain_bottom,
             n_left + switch_n.drains[-1] + 110, row.n_base + switch_n.top)
    p_bar = (p_left + switch_p.drains[0] - 110, row.p_base - switch_p.top,
             p_left + switch_p.drains[-1] + 110, row.p_base - switch_p.drain_bottom)

    # source bars, each a stretch of its rail deepened outwards, up to a TopMetal2 strap
    source_bars = {"n": (sources["n"][0], RAIL - SOURCE_BAR, sources["n"][1], RAIL),
                   "p": (sources["p"][0], row.vdd_rail, sources["p"][1], row.vdd_rail + SOURCE_BAR)}
    for box in source_bars.values():
        stack(cell, box, "metal1", "topmetal2")

    # drain block across the channel, TopMetal1 bus over it
    block = (n_bar[0], n_bar[1], p_bar[2], p_bar[3])
    stack(cell, block, "metal2", "metal5")
    cuts(cell, "topvia1", *block, 100, 100)
    bus = (min(n_bar[0], p_bar[0]) - 330, block[1] - 330, block[2] + 330, block[3] + 330)
    rectangle(cell, "topmetal1", *bus)

    # The out pin sits over the middle of the NMOS drains. The NMOS path has half the PMOS's cuts,
    # so it gets the shorter run along the bus.
    out_x = 5 * ((n_bar[0] + n_bar[2]) // 10)

    # out to the corridor on metal5, over the free track
    y = row.free_y[0]
    assert block[1] < y - 150 and y + 150 < block[3], (block, y)
    rectangle(cell, "metal5", -250, y - 150, block[0] + 300, y + 150)

    # banks below the vss rail, mirrored so that each riser meets its lane
    top = -BANK_GAP
    placed = {}
    for net, bank in banks.items():
        origin = (bank["origin"], top - bank["height"])
        cell.insert(db.CellInstArray(bank["cell"].cell_index(), db.Trans(db.Trans.M90, *origin)))
        lane = origin[0] - bank["riser"]
        rectangle(cell, "metal4", lane - 150, top - 100, lane + 150, -300)
        for strap in (-1300, bank["width"] + 500):
            rectangle(cell, "metal2", origin[0] - strap - 800, top - 100, origin[0] - strap, 300)
        placed[net] = dict(bank, bottom=origin[1])
    return {"cell": cell, "row": row, "banks": placed, "bank_top": top,
            "bank_bottom": min(bank["bottom"] for bank in placed.values()),
            "centre_riser": centre_riser, "bus": bus, "block": block, "out_x": out_x,
            "sources": source_bars, "switches": {"n": switch_n, "p": switch_p},
            "drains": {"n": (n_bar[0], n_bar[2]), "p": (p_bar[0], p_bar[2])}}


# Phase detector
#
# One row between the branches, on the same rails, drawn as a mirror image about its centre line
# with A's side on the left. The input pair is split into halves in an A B | B A array around the
# latch, with a dummy at each end.

DETECTOR_GAP = 1000
RISER_LANE = 1500

# Tracks from the bottom. Twins share a track where each keeps to its own side, and nets that cross
# the centre lie in mirrored order about the latch outputs, so each sees its twin's neighbours. The
# latch's analog nets lie between run and vdd, which shield them from the restoring stage: with ra
# beside ga, each decision's edge kicked A's input the same way as the decision and the detector
# kept its first one.
DETECTOR_TRACKS = [
    ["a", "b"], ["nand1", "dnand1"], ["clock1", "dummy1"], ["stop", "bottom"], ["early"], ["late"], ["s1", "s2"],
    ["ra"], ["rb"], ["tail"], ["run"], [], ["ga"], [], ["pa"], [], ["oa"], [], ["vss"], [], ["ob"], [], ["pb"], [],
    ["gb"], [], ["vdd"], ["clock"],
]


def split(spec, parts):
    fingers = int(spec.get("ng", "1"))
    assert fingers % parts == 0, spec
    width = nanometres(spec["w"]) // parts
    return dict(spec, w=f"{width / 1000}u", ng=str(fingers // parts))


def detector_cell():
    cell = layout.create_cell("detector")
    part = "phase_detector"

    def transistor(name, spec=None, label=None, **options):
        return Transistor(f"detector_{label or name[1:]}", spec or device(part, name), rail_gap=DETECTOR_GAP, **options)

    halves = {name: split(device(part, name), 2) for name in ("xina", "xinb", "xeqp")}
    finger = nanometres(halves["xina"]["w"]) // int(halves["xina"]["ng"])
    dummy = dict(halves["xina"], w=f"{finger / 1000}u", ng="1")

    # Columns of NMOS and PMOS from the centre line outwards, each device a name or a (label, spec)
    # pair, then its gate, drain and source (none for the rail). The latch, its precharge and the
    # restoring stage come first, so that oa, ob, ra and rb stay short, then the SR latch half,
    # the input pair halves (A B | B A), the clock chain (A) or its dummy (B), and the run inverter
    # (A) or the bias NMOS (B). B's side mirrors A's device for device, except the outermost column.
    a_columns = [
        (("xlna", "ob", "oa", "pa"), ("xlpa", "ob", "oa")),
        (("xrna", "oa", "ra"), ("xproa", "clock", "oa")),
        (("xrxa", "rb", "ra"), ("xrpa", "oa", "ra")),
        (("xs1na", "ra", "early"), ("xs1pa", "ra", "s1")),
        (("xs1nb", "late", "early"), ("xs1pb", "late", "early", "s1")),
        ((("inb_1", halves["xinb"]), "gb", "pb", "tail"), None),
        ((("ina_1", halves["xina"]), "ga", "pa", "tail"), (("eqp_1", halves["xeqp"]), "clock", "pa", "pb")),
        ((("dummy_a", dummy), "vss", "vss"), None),
        (("xsq2n", "clock1", "clock"), ("xsq2p", "clock1", "clock")),
        (("xsq1n", "a", "clock1", "nand1"), ("xsq1p", "a", "clock1")),
        (("xsq1s", "run", "nand1"), ("xsq1r", "run", "clock1")),
        (("xrunn", "stop", "run"), ("xrunp", "stop", "run")),
    ]
    b_columns = [
        (("xlnb", "oa", "ob", "pb"), ("xlpb", "oa", "ob")),
        (("xrnb", "ob", "rb"), ("xprob", "clock", "ob")),
        (("xrxb", "ra", "rb"), ("xrpb", "ob", "rb")),
        (("xs2na", "rb", "late"), ("xs2pa", "rb", "s2")),
        (("xs2nb", "early", "late"), ("xs2pb", "early", "late", "s2")),
        ((("inb_2", halves["xinb"]), "gb", "pb", "tail"), None),
        ((("ina_2", halves["xina"]), "ga", "pa", "tail"), (("eqp_2", halves["xeqp"]), "clock", "pa", "pb")),
        ((("dummy_b", dummy), "vss", "vss"), None),
        (("xdsq2n", "dummy1", "vss"), ("xdsq2p", "dummy1", "vdd")),
        (("xdsq1n", "b", "dummy1", "dnand1"), ("xdsq1p", "b", "dummy1")),
        (("xdsq1s", "run", "dnand1"), ("xdsq1r", "run", "dummy1")),
        (("xmbias", "vdd", "bottom"), None),
    ]

    def made(entry):
        if not entry:
            return None, ()
        name, *nets = entry
        if isinstance(name, tuple):
            label, spec = name
            return transistor(None, spec, label, source_bar=len(nets) == 3), tuple(nets)
        return transistor(name, source_bar=len(nets) == 3), tuple(nets)

    # The tail and the output equalizer sit on the centre line, each the mirror image of itself.
    tail, equalizer = transistor("xtail"), transistor("xeqo", source_bar=True)
    half_centre = (max(tail.width, equalizer.width) + GATE_PAD) // 2 // 5 * 5 + COLUMN_GAP // 2

    a_made = [(made(n), made(p)) for n, p in a_columns]
    b_made = [(made(n), made(p)) for n, p in b_columns]

    def column_width(item):
        (n, _), (p, _) = item
        return max(n.width if n else 0, p.width if p else 0)

    # Each side is placed from its inner edge outwards. A's devices have their gate pads on the
    # outer side; B's are mirrored, so each B device lies exactly opposite its A twin.
    def place_side(columns, inner, mirror):
        sign = 1 if mirror else -1
        edges = []
        for item in columns:
            (n, n_nets), (p, p_nets) = item
            origin = inner + sign * column_width(item)
            row.place(origin, n=n, p=p, n_nets=n_nets, p_nets=p_nets, mirror=mirror)
            if n and "bottom" in n_nets:
                row.terminal("bottom", origin - n.drain_x, "p", above)
            outer = origin + sign * GATE_PAD
            edges.append(outer)
            inner = outer + sign * COLUMN_GAP
        return edges

    widths = [sum(GATE_PAD + column_width(item) + COLUMN_GAP for item in side) for side in (a_made, b_made)]
    edge = half_centre + max(widths) + 2 * RISER_LANE
    edge = edge // 5 * 5

    # The rails' cut arrays are centred on them, so a width that leaves them near the ends would put
    # them within a cut space of the branches' arrays where the rails meet.
    size, space, _, _ = CUTS["via1"]
    while True:
        width = 2 * (edge + 1500) - 2 * 50 - 10
        count = (width + space) // (size + space)
        if (width - count * size - (count - 1) * space) // 2 + 50 >= 170:
            break
        edge += 5
    row = Row(cell, -edge - 1500, edge + 1500, n_gap=DETECTOR_GAP, p_gap=DETECTOR_GAP)
    above = -(DETECTOR_GAP + RAIL + 400)

    origin = (tail.width - GATE_PAD) // 2 // 5 * 5
    row.place(-origin, n=tail, n_nets=("clock", "tail"))
    origin = (equalizer.width - GATE_PAD) // 2 // 5 * 5
    row.place(-origin, p=equalizer, p_nets=("clock", "oa", "ob"))

    # The pair's gates rise to the filters between the dummies and the clock chain (A) or its dummy (B).
    a_edges = place_side(a_made, -half_centre, mirror=False)
    b_edges = place_side(b_made, half_centre, mirror=True)
    pair = [n[0][0] if isinstance(n[0], tuple) else n[0] for n, _ in a_columns].index("dummy_a")
    row.terminal("ga", a_edges[pair] - COLUMN_GAP // 2, "p", above)
    row.terminal("gb", b_edges[pair] + COLUMN_GAP // 2, "p", above)
    row.terminal("a", a_edges[-1] - RISER_LANE // 2, "p", above)
    row.terminal("b", b_edges[-1] + RISER_LANE // 2, "p", above)
    row.tie("vss", a_edges[-1] - RISER_LANE - 800, "n")
    row.tie("vdd", b_edges[-1] + RISER_LANE + 800, "p")

    # vdd's track runs the whole row, as the shield above the latch's nets
    row.reach("vdd", a_edges[-1])
    row.order = DETECTOR_TRACKS
    row.plan()
    return cell, row


# Detector passives
#
# Filters, coupling and common-mode network sit over the detector's vdd rail, A's filter on the
# left and B's on the right. Resistors lie flat at the bottom, caps hang from the top with their
# bottoms aligned, and a channel between them takes the nets. The vss caps share one metal5 plate,
# fed by straps from the detector's vss rail.

PASSIVE_GAP = 1200
CAP_GAP = 2000


def passive_cell(risers, straps):
    cell = layout.create_cell("detector_passives")
    part = "phase_detector"
    row = Row(cell, 0, 0, n_gap=PASSIVE_GAP, p_gap=0, rails=(None, None))
    below = -(PASSIVE_GAP + RAIL + 400)
    for net, x in risers.items():
        row.terminal(net, x, "n", below)
        row.reserved.append((x - 300, x + 300))
    base = row.n_base

    def resistor(name, x, y, mirror=False, draw=False):
        """Flat resistor with its body from x to the right, bottom at y; its pins left and right."""
        spec = device(part, name)
        body = pcell("rppd", w=spec["w"], l=spec["l"], b="0")
        length = nanometres(spec["l"])
        origin = (x + length + 430, y)
        if draw:
            cell.insert(db.CellInstArray(body.cell_index(), db.Trans(db.Trans.R90, *origin)))
        pins = []
        for x1, y1, x2, y2 in sorted(boxes(body, "metal1")):
            left, right = origin[0] - y2, origin[0] - y1
            bottom, top = origin[1] + x1, origin[1] + x2
            if (right - left) * (top - bottom) < 150000:
                top = bottom + 500
            if draw:
                stack(cell, (left, bottom, right, top), "metal1", "metal4")
            pins.append(((left + right) // 2, top))
        right_pin, left_pin = pins
        nets = spec["nodes"][:2]
        if mirror:
            nets = nets[::-1]
        return [(net, px, "n", py - base) for net, (px, py) in zip(nets, (left_pin, right_pin))]

    # resistors: A's filter, the common-mode ladder, B's filter
    widths = {name: nanometres(spec["l"]) + 860 for name, spec in CELLS[part]["devices"].items() if spec["model"] == "rppd"}
    gap = 1500
    ladder = ["xrtop", "xrbot1", "xrbot2", "xrbot3"]
    stagger = 900
    ladder_width = max(widths[name] for name in ladder) + stagger * (len(ladder) - 1)
    y = base + 200

    def arrangement(shift):
        placed = []
        x = -(ladder_width // 2) // 5 * 5 - gap + shift
        for name in ("xrga", "xr2a", "xr1a"):
            x -= widths[name]
            placed.append((name, x, y, False))
            x -= gap
        x = -(ladder_width // 2) // 5 * 5 + shift
        for index, name in enumerate(ladder):
            placed.append((name, x + stagger * index, y + 1600 * index, index % 2 == 1))
        x = (ladder_width // 2) // 5 * 5 + gap + shift
        for name in ("xrgb", "xr2b", "xr1b"):
            placed.append((name, x, y, True))
            x += widths[name] + gap
        return placed

    # shift the resistors until no pin stands in a riser's way
    for attempt in range(60):
        shift = 5 * ((attempt + 1) // 2 * 100 // 5) * (1 if attempt % 2 else -1)
        placed = arrangement(shift)
        pins = [pin for item in placed for pin in resistor(*item)]
        if all(abs(px - x) > STUB + 300 for _, px, _, _ in pins for x in risers.values()):
            break
    else:
        raise ValueError("no shift of the detector's resistors clears the risers")
    for item in placed:
        row.terminals.extend(resistor(*item, draw=True))
    for net, px, _, _ in pins:
        if net == "vdd":
            row.tie("vdd", px - 800, "n")
    for strap in straps:
        row.reach("vss", strap)

    # caps, bottoms aligned
    caps = ["xcca", "xc1a", "xc2a", "xccommon", "xc2b", "xc1b", "xccb"]
    sizes = {name: (nanometres(device(part, name)["w"]), nanometres(device(part, name)["l"])) for name in caps}
    depth = max(length for _, length in sizes.values()) + 600
    total = sum(width for width, _ in sizes.values()) + CAP_GAP * (len(caps) - 1)
    x = -(total // 2) // 5 * 5
    placed = []
    for name in caps:
        width, length = sizes[name]
        top_net, bottom_net = device(part, name)["nodes"]
        centre = x + width // 2 // 5 * 5
        row.terminal(top_net, centre, "p", depth + 1390)
        if bottom_net != "vss":
            row.terminal(bottom_net, centre + 1500, "p", depth + 350)
        placed.append((name, x, width, length, top_net, bottom_net, centre))
        x += width + CAP_GAP
    row.build(bottom_rail=False)

    mim_bottom = row.p_base - depth
    plate = None
    for name, x, width, length, top_net, bottom_net, centre in placed:
        spec = device(part, name)
        cap = pcell("cmim", w=spec["w"], l=spec["l"])
        cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(x, mim_bottom)))
        inset = boxes(cap, "topmetal1")[0][1]
        rectangle(cell, "topmetal1", centre - 820, mim_bottom - 2020, centre + 820, mim_bottom + inset + 400)
        rectangle(cell, "topvia1", centre - 210, mim_bottom - 1600, centre + 210, mim_bottom - 1180)
        stack(cell, (centre - 310, mim_bottom - 1700, centre + 310, mim_bottom - 1080), "metal4", "metal5")
        if bottom_net != "vss":
            stack(cell, (centre + 1250, mim_bottom - 600, centre + 1750, mim_bottom - 300), "metal4", "metal5")
        else:
            box = (x - 600, mim_bottom - 600, x + width + 600, mim_bottom + length + 600)
            plate = box if plate is None else (min(plate[0], box[0]), plate[1], max(plate[2], box[2]), max(plate[3], box[3]))
    rectangle(cell, "metal5", *plate)
    assert all(plate[0] < strap < plate[2] for strap in straps), (plate, straps)

    # vss straps down through the detector, joined to the vss track on the way
    for strap in straps:
        y = row.track_y["vss"]
        stack(cell, (strap - 400, y - 150, strap + 400, y + 150), "metal3", "metal5")
    return cell, row, plate


# Core

def core():
    top = layout.create_cell("core")
    detector, detector_row = detector_cell()
    risers = {net: x for net, x, side, height in detector_row.terminals if side == "p" and height < -(DETECTOR_GAP + RAIL)}
    branch_row, finish = branch_cell()
    straps = [-6000, 6000]
    for strap in straps:
        detector_row.reserved.append((strap - 700, strap + 700))
    passives, passive_row, plate = passive_cell(risers, straps)
    for net, x, side, height in passive_row.terminals:
        if side == "n" and height < 0:
            detector_row.reserved.append((x - 300, x + 300))
    half = detector_row.right
    detector_row.reach("a", -half)
    detector_row.reach("b", half)

    # One vdd rail height for the detector and the branches, so that the rails meet end to end. The
    # lower row's spare height goes to its channel, which in a branch deepens the drain block.
    vdd_rail = max(detector_row.natural_rail(), branch_row.natural_rail())
    branch_rail = vdd_rail
    detector_row.build(vdd_rail)
    branch = finish(branch_rail)

    top.insert(db.CellInstArray(detector.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(passives.cell_index(), db.Trans(0, vdd_rail)))
    top.insert(db.CellInstArray(branch["cell"].cell_index(), db.Trans(half, 0)))
    top.insert(db.CellInstArray(branch["cell"].cell_index(), db.Trans(db.Trans.M90, -half, 0)))

    # vss straps from the detector's vss rail up to the caps' plate
    for strap in straps:
        stack(top, (strap - 600, 300, strap + 600, RAIL - 300), "metal3", "metal5")
        rectangle(top, "metal5", strap - 600, 300, strap + 600, vdd_rail + plate[1] + 600)

    # out lines of the branches onto the detector's a and b tracks
    out_y = branch["row"].free_y[0]
    for net, x in (("a", -half), ("b", half)):
        y = detector_row.track_y[net]
        rectangle(top, "metal4", x - 150, min(y, out_y) - 150, x + 150, max(y, out_y) + 150)
        cuts(top, "via3", x - 150, y - 150, x + 150, y + 150, 50, 50)
        cuts(top, "via4", x - 150, out_y - 150, x + 150, out_y + 150, 50, 50)

    def a_side(x):
        return -half - x

    # A's trim tied to 10000: t0 to t3 up into the vss rail, t4 over to the corridor and up to vdd
    banks = branch["banks"].values()
    jog = branch["bank_top"] + 700
    fours = [a_side(bank["buses"]["t4"]) for bank in banks]
    riser = a_side(TIE_RISER)
    rectangle(top, "metal3", min(fours) - 150, jog - 150, riser + 150, jog + 150)
    for end in fours + [riser]:
        cuts(top, "via3", end - 150, jog - 150, end + 150, jog + 150, 50, 50)
    rectangle(top, "metal4", riser - 150, jog - 150, riser + 150, branch_rail + RAIL // 2 + 400)
    stack(top, (riser - 150, branch_rail + RAIL // 2 - 400, riser + 150, branch_rail + RAIL // 2 + 400), "metal3", "metal4")
    for bank in banks:
        for bit, x in bank["buses"].items():
            x = a_side(x)
            if bit == "t4":
                rectangle(top, "metal4", x - 150, branch["bank_top"] - 100, x + 150, jog + 150)
            else:
                rectangle(top, "metal4", x - 150, branch["bank_top"] - 100, x + 150, RAIL // 2 + 400)
                stack(top, (x - 150, RAIL // 2 - 400, x + 150, RAIL // 2 + 400), "metal3", "metal4")

    # B's trim code: a metal3 line a bit under the banks joins their buses
    first, *others = sorted(banks, key=lambda bank: bank["origin"])
    lines = {}
    for index, bit in enumerate(sorted(first["buses"])):
        y = branch["bank_bottom"] - 1000 - BIT_PITCH * index
        lines[bit] = y
        ends = [half + bank["buses"][bit] for bank in banks]
        rectangle(top, "metal3", min(ends) - 150, y - 150, max(ends) + 150, y + 150)
        for bank in others:
            x = half + bank["buses"][bit]
            rectangle(top, "metal4", x - 150, y - 150, x + 150, bank["bottom"] + 100)
        for x in ends:
            cuts(top, "via3", x - 150, y - 150, x + 150, y + 150, 50, 50)

    # Centring cap under B's first bank, top plate up the centring riser and bottom plate to the
    # bank's vss strap. A has the same cap as a dummy with its plates joined, which LVS drops.
    spec = device("core", "xcentre")
    width, length = nanometres(spec["w"]), nanometres(spec["l"])
    riser = branch["centre_riser"]
    mim = (riser + 1500, min(lines.values()) - 1500 - length)
    cap = pcell("cmim", w=spec["w"], l=spec["l"])
    plate_top = mim[1] + boxes(cap, "topmetal1")[0][3]
    island = plate_top - 820
    strap = first["origin"] - first["width"] - 1300
    for side in ("a", "b"):
        def place(x):
            return half + x if side == "b" else a_side(x)

        def box(left, bottom, right, top_):
            xs = sorted((place(left), place(right)))
            return (xs[0], bottom, xs[1], top_)

        top.insert(db.CellInstArray(cap.cell_index(), db.Trans(min(place(mim[0]), place(mim[0] + width)), mim[1])))
        rectangle(top, "topmetal1", *box(riser - 730, island - 820, mim[0] + 1000, island + 820))
        rectangle(top, "topvia1", *box(riser - 210, island - 210, riser + 210, island + 210))
        stack(top, box(riser - 310, island - 310, riser + 310, island + 310), "metal4", "metal5")
        rectangle(top, "metal4", *box(riser - 150, island - 150, riser + 150, -400))
        if side == "b":
            stack(top, box(strap, mim[1] + 1000, strap + 800, mim[1] + 1800), "metal2", "metal5")
            rectangle(top, "metal2", *box(strap, mim[1] + 1000, strap + 800, first["bottom"] + UNIT_Y))
        else:
            rectangle(top, "topvia1", *box(mim[0] - 500, island - 210, mim[0] - 80, island + 210))
    bottom = mim[1] - 2000

    # ports on the bottom edge: carriers and B's trim code
    for x, net in ((a_side(IN_RISER), "in_a"), (half + IN_RISER, "in_b")):
        rectangle(top, "metal4", x - 150, bottom, x + 150, -400)
        label(top, "metal4", net, x, bottom + 150)
    for bit, x in first["buses"].items():
        rectangle(top, "metal4", half + x - 150, bottom, half + x + 150, first["bottom"] + 100)
        label(top, "metal4", bit, half + x, bottom + 150)

    # supply pins on the straps over each branch's switches, out pins on the buses between them
    pins = {}
    bus = branch["bus"]
    for side, place in (("a", a_side), ("b", lambda x: half + x)):
        for switch, net in (("n", "vss"), ("p", "vdd")):
            left, low, right, high = branch["sources"][switch]
            pins[side, net] = (place(5 * ((left + right) // 10)), 5 * ((low + high) // 10))
            label(top, "topmetal2", net, *pins[side, net])
        pins[side, "out"] = (place(branch["out_x"]), 5 * ((bus[1] + bus[3]) // 10))
        label(top, "topmetal1", f"out_{side}", *pins[side, "out"])

    # the detector's decision and its stop input
    low, high = detector_row.spans["early"]
    label(top, "metal3", "early", high, detector_row.track_y["early"])
    low, high = detector_row.spans["stop"]
    label(top, "metal3", "stop", low, detector_row.track_y["stop"])
    return top, branch, half, pins


# Path resistance
#
# Each path is counted at its worst finger, the one furthest from the pin: the drop there over the
# switch's whole current, with the current spread evenly over the bar's width and its cuts, then
# carried along the strap or bus to the pin. A path starts where the finger strips leave the
# active, since the finger metal over the active belongs to the device. Sheet and via values are
# the kit's typical ones, read from libs.tech/parasitics/itf/sg13g2_typ.itf.

ITF = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
KIT_NAMES = {"metal1": "Metal1", "metal2": "Metal2", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2",
             "via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "topvia1": "TopVia1", "topvia2": "TopVia2"}
PATH_LIMIT = 0.1
STRIP = 220


def drawn(cell, name, box):
    return db.Region(cell.begin_shapes_rec_overlapping(layer(name), db.Box(*box)))


def cut_count(cell, name, box):
    return drawn(cell, name, box).inside(db.Region(db.Box(*box))).count()


def require(cell, name, box):
    if not (db.Region(db.Box(*box)) - drawn(cell, name, box)).is_empty():
        raise wiring.WiringError(f"{name} does not cover {box}")


def branch_paths(top, branch, side, place, pins, kit):
    """Terms of the supply and output paths of one branch, in ohms."""
    def placed(box):
        low, high = sorted((place(box[0]), place(box[2])))
        return low, box[1], high, box[3]

    sheet = {name: kit[KIT_NAMES[name]] for name in ("metal1", "metal2", "topmetal1", "topmetal2")}
    paths = {}

    # pin down to the source bar and across it to the source strips
    for switch, net, gap in (("n", "vss", N_GAP), ("p", "vdd", P_GAP)):
        device = branch["switches"][switch]
        box = placed(branch["sources"][switch])
        left, bottom, right, top_ = box
        for metal in ("metal1", "topmetal2"):
            require(top, metal, box)
        terms = [("strips", wiring.parallel(wiring.strip(sheet["metal1"], gap, STRIP), len(device.sources))),
                 ("metal1", wiring.spread(sheet["metal1"], right - left, 0, top_ - bottom, 0))]
        terms += [(cut, wiring.parallel(kit[KIT_NAMES[cut]], cut_count(top, cut, box)))
                  for cut in ("via1", "via2", "via3", "via4", "topvia1", "topvia2")]
        terms.append(("strap", wiring.spread(sheet["topmetal2"], top_ - bottom, left, right, pins[side, net][0])))
        paths[f"{net} pin to {switch}mos sources"] = terms

    # drain strips into the block, up to the bus and along it to the pin
    bus, block = placed(branch["bus"]), placed(branch["block"])
    out_x = pins[side, "out"][0]
    for switch in ("n", "p"):
        device = branch["switches"][switch]
        low, high = sorted(place(x) for x in branch["drains"][switch])
        region = (max(low, block[0]), block[1], min(high, block[2]), block[3])
        require(top, "metal2", region)
        require(top, "topmetal1", (min(low, out_x), bus[1], max(high, out_x), bus[3]))
        terms = [("strips", wiring.parallel(wiring.strip(sheet["metal2"], DRAIN_GAP, STRIP), len(device.drains))),
                 ("metal2", wiring.spread(sheet["metal2"], region[2] - region[0], 0, region[3] - region[1], 0))]
        terms += [(cut, wiring.parallel(kit[KIT_NAMES[cut]], cut_count(top, cut, region)))
                  for cut in ("via2", "via3", "via4", "topvia1")]
        terms.append(("bus", wiring.spread(sheet["topmetal1"], bus[3] - bus[1], low, high, out_x)))
        paths[f"{switch}mos drains to out_{side} pin"] = terms
    return paths


def report(top, branch, half, pins):
    """Prints every path's resistance; returns the paths over the limit."""
    kit = wiring.kit_values(ITF, ["Metal1", "Metal2", "TopMetal1", "TopMetal2"],
                            ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"])
    print(f"Path resistance at the worst finger (the one furthest from the pin, current spread evenly "
          f"over each bar and its cuts), kit typical values from {ITF}, limit {PATH_LIMIT} ohm")
    print("branch  path                          ohm    terms (mohm)")
    over = []
    for side, place in (("a", lambda x: -half - x), ("b", lambda x: half + x)):
        for path, terms in branch_paths(top, branch, side, place, pins, kit).items():
            value = wiring.total(terms)
            print(f"{side:7} {path:29} {value:.3f}  " + " ".join(f"{name} {1000 * part:.1f}" for name, part in terms))
            if value > PATH_LIMIT:
                over.append(f"{side} {path} {value:.3f} ohm")
    return over


if __name__ == "__main__":
    top, branch, half, pins = core()
    try:
        over = report(top, branch, half, pins)
    except wiring.WiringError as error:
        over = [f"cannot be computed ({error})"]
    if over:
        print(f"FAILED: path resistance over {PATH_LIMIT} ohm or not known: " + "; ".join(over))
        if os.path.exists(OUTPUT):
            os.remove(OUTPUT)
        sys.exit(1)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
