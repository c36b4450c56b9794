import os
import re

import pya

CELL = "rampf_opamp"

# device sizes as in spice/rampf_opamp.spice: mos (model, w, l, ng), rppd (model, w, l), cmim (model, w, l, units)
SIZES = {
    "xmb": ("pmos", "8u", "2u", 1),
    "xmt": ("pmos", "64u", "2u", 8),
    "xmtc": ("pmos", "256u", "1u", 32),
    "xm1": ("pmos", "128u", "0.8u", 32),
    "xm2": ("pmos", "128u", "0.8u", 32),
    "xm3": ("nmos", "12u", "6u", 4),
    "xm4": ("nmos", "12u", "6u", 4),
    "xmr1": ("pmos", "8u", "2u", 1),
    "xmr1c": ("pmos", "32u", "1u", 4),
    "xmpr": ("pmos", "32u", "0.8u", 8),
    "xm3r": ("nmos", "3u", "6u", 1),
    "xrr": ("rppd", "0.5u", "22u"),
    "xmr2": ("pmos", "6u", "1.5u", 1),
    "xm6r": ("nmos", "2u", "2u", 1),
    "xmst": ("pmos", "16u", "2u", 2),
    "xmsa": ("pmos", "8u", "0.8u", 1),
    "xmsb": ("pmos", "8u", "0.8u", 1),
    "xmsc": ("nmos", "2u", "2u", 1),
    "xmsd": ("nmos", "2u", "2u", 1),
    "xcsv": ("cmim", "12.8u", "12.8u", 4),
    "xm6p": ("nmos", "20u", "2u", 10),
    "xm6n": ("nmos", "20u", "2u", 10),
    "xm7p": ("pmos", "60u", "1.5u", 10),
    "xm7n": ("pmos", "60u", "1.5u", 10),
    "xrzp": ("rppd", "0.5u", "8.5u"),
    "xrzn": ("rppd", "0.5u", "8.5u"),
    "xccp": ("cmim", "12.8u", "12.8u", 10),
    "xccn": ("cmim", "12.8u", "12.8u", 10),
    "xci1": ("nmos", "2u", "0.13u", 1),
    "xci2": ("nmos", "2u", "0.13u", 1),
    "xci3": ("nmos", "2u", "0.13u", 1),
    "xci4": ("nmos", "2u", "0.13u", 1),
    "xco1": ("nmos", "6u", "0.13u", 2),
    "xco2": ("nmos", "6u", "0.13u", 2),
    "xco3": ("nmos", "6u", "0.13u", 2),
    "xco4": ("nmos", "6u", "0.13u", 2),
    "xcs1p": ("cmim", "12.8u", "12.8u", 1),
    "xcs1n": ("cmim", "12.8u", "12.8u", 1),
    "xcr1p": ("cmim", "12.8u", "12.8u", 1),
    "xcr1n": ("cmim", "12.8u", "12.8u", 1),
    "xs1an": ("nmos", "0.5u", "0.13u", 1),
    "xs1ap": ("pmos", "0.5u", "0.13u", 1),
    "xs1bn": ("nmos", "0.5u", "0.13u", 1),
    "xs1bp": ("pmos", "0.5u", "0.13u", 1),
    "xs1cn": ("nmos", "0.5u", "0.13u", 1),
    "xs1cp": ("pmos", "0.5u", "0.13u", 1),
    "xs1dn": ("nmos", "0.5u", "0.13u", 1),
    "xs1dp": ("pmos", "0.5u", "0.13u", 1),
    "xs1en": ("nmos", "0.5u", "0.13u", 1),
    "xs1ep": ("pmos", "0.5u", "0.13u", 1),
    "xs1fn": ("nmos", "0.5u", "0.13u", 1),
    "xs1gn": ("nmos", "0.5u", "0.13u", 1),
    "xs1gp": ("pmos", "0.5u", "0.13u", 1),
    "xs1hn": ("nmos", "0.5u", "0.13u", 1),
    "xs1dm": ("nmos", "0.5u", "0.13u", 1),
    "xcsop": ("cmim", "12.8u", "12.8u", 1),
    "xcson": ("cmim", "12.8u", "12.8u", 1),
    "xcrop": ("cmim", "12.8u", "12.8u", 1),
    "xcron": ("cmim", "12.8u", "12.8u", 1),
    "xsoan": ("nmos", "0.5u", "0.13u", 1),
    "xsoap": ("pmos", "0.5u", "0.13u", 1),
    "xsobn": ("nmos", "0.5u", "0.13u", 1),
    "xsobp": ("pmos", "0.5u", "0.13u", 1),
    "xsocn": ("nmos", "0.5u", "0.13u", 1),
    "xsocp": ("pmos", "0.5u", "0.13u", 1),
    "xsodn": ("nmos", "0.5u", "0.13u", 1),
    "xsodp": ("pmos", "0.5u", "0.13u", 1),
    "xsoen": ("nmos", "0.5u", "0.13u", 1),
    "xsoep": ("pmos", "0.5u", "0.13u", 1),
    "xsofn": ("nmos", "0.5u", "0.13u", 1),
    "xsofp": ("pmos", "0.5u", "0.13u", 1),
    "xsogn": ("nmos", "0.5u", "0.13u", 1),
    "xsogp": ("pmos", "0.5u", "0.13u", 1),
    "xsohn": ("nmos", "0.5u", "0.13u", 1),
    "xsohp": ("pmos", "0.5u", "0.13u", 1),
    "xiopn": ("nmos", "2u", "0.13u", 1),
    "xiopp": ("pmos", "2u", "0.13u", 1),
    "xionn": ("nmos", "2u", "0.13u", 1),
    "xionp": ("pmos", "2u", "0.13u", 1),
    "xiip": ("nmos", "0.5u", "0.13u", 1),
    "xiin": ("nmos", "0.5u", "0.13u", 1),
    "xig6p": ("nmos", "4u", "0.13u", 1),
    "xig6n": ("nmos", "4u", "0.13u", 1),
    "xic1n": ("nmos", "0.5u", "0.13u", 1),
    "xic1p": ("pmos", "0.5u", "0.13u", 1),
    "xicon": ("nmos", "0.5u", "0.13u", 1),
    "xicop": ("pmos", "0.5u", "0.13u", 1),
}

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "phi1", "phi1_b", "phi2", "phi2_b",
         "chop1", "chop1_b", "chop2", "chop2_b", "init", "init_b", "vdd", "vss"]
UNUSED_PORTS = {"chop1_b", "chop2_b"}

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "metal2_pin": (10, 2),
}

GRID = 0.005
TRACK = 0.5          # metal3 channel track pitch
WIRE = 0.2           # metal2 to metal4 wires
VIA = 0.19
GAP = 0.8            # between devices in a row
SWITCH_GAP = 0.3     # close enough that the switches' psd merges
WELL_GAP = 5.6       # device to device across two wells on different nets
RING_CLEAR = 0.6
NTAP = 1.0
PTAP = 0.78

# net classes for spacing
SHIELDED = {"gp", "gn", "inp", "inn", "d1a", "d1b", "g6p", "g6n"}
CLOCKS = {"phi1", "phi1_b", "phi2", "phi2_b", "chop1", "chop1_b", "chop2", "chop2_b", "init", "init_b"}
# vbn1 keeps 2 um too, because its spine beside cm1 and rx moved the held input common mode of A2 by 0.3 mV
CLEARANCE = {"gp": 2.0, "gn": 2.0, "inp": 2.0, "inn": 2.0, "d1a": 2.0, "d1b": 2.0, "g6p": 2.0, "g6n": 2.0,
             "r1ap": 1.5, "r1an": 1.5, "r1bp": 1.5, "r1bn": 1.5, "roap": 1.5, "roan": 1.5, "robp": 1.5, "robn": 1.5,
             "vbn1": 2.0}
PAIRS = [("gp", "gn"), ("inp", "inn"), ("d1a", "d1b"), ("g6p", "g6n"), ("zp", "zn"), ("outp", "outn"),
         ("r1ap", "r1an"), ("r1bp", "r1bn"), ("roap", "roan"), ("robp", "robn")]


def snap(value):
    return round(value / GRID) * GRID


def micron(text):
    return float(re.fullmatch(r"([0-9.]+)u", text).group(1))


def size_text(value):
    return f"{snap(value):g}u"


def kind(net):
    if net in CLOCKS:
        return "clock"
    return "supply" if net in ("vdd", "vss") else "analog"


def partners(net):
    for pair in PAIRS:
        if net in pair:
            return pair
    return (net,)


# canvas

class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {name}, is KLAYOUT_PATH set?")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, trans):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return sorted({(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3), round(s.dbox.top, 3))
                       for s in cell.each_shape(index) if s.is_box()})


class Frame:
    """Row coordinates: lx along the row, ly from the source and drain edge towards the gates."""

    def __init__(self, x0, base, sense):
        self.x0, self.base, self.sense = x0, base, sense

    def point(self, lx, ly):
        return self.x0 + lx, self.base + self.sense * ly

    def box(self, canvas, layer, lx1, ly1, lx2, ly2):
        canvas.box(layer, *self.point(lx1, ly1), *self.point(lx2, ly2))

    def trans(self, inner=None):
        outer = pya.DCplxTrans(1, 0, self.sense < 0, self.x0, self.base)
        return outer * inner if inner is not None else outer


class Terminal:
    """A via1 where a metal2 stub leaves an element; side +1 leaves on the gate side."""

    def __init__(self, net, lx=None, ly=None, side=0):
        self.net, self.lx, self.ly, self.side = net, lx, ly, side
        self.x = self.y = self.direction = self.track = self.ring = None


class Track:
    def __init__(self, net):
        self.net = net
        self.y = self.x1 = self.x2 = None

    def reach(self, x):
        self.x1 = x if self.x1 is None else min(self.x1, x)
        self.x2 = x if self.x2 is None else max(self.x2, x)


# row elements

class Mos:
    def __init__(self, model, finger_width, length, gates, diffs):
        assert len(diffs) == len(gates) + 1
        self.model, self.finger_width, self.length = model, finger_width, length
        self.gates, self.diffs = gates, diffs
        self.cell = None

    def prepare(self, canvas):
        if self.cell:
            return
        ng = len(self.gates)
        self.cell = canvas.pcell(self.model, w=size_text(self.finger_width * ng), l=size_text(self.length),
                                 ng=str(ng))
        self.strips = sorted({(s[0] + s[2]) / 2 for s in canvas.boxes(self.cell, "metal1")})
        self.polys = sorted({(p[0], p[2]) for p in canvas.boxes(self.cell, "gatpoly")})
        assert len(self.strips) == ng + 1 and len(self.polys) == ng, (self.model, ng)
        self.width = max(a[2] for a in canvas.boxes(self.cell, "activ"))
        self.gate_reach = self.finger_width + 0.55
        self.sd_reach = 0.35

    def terminals(self):
        top = self.finger_width + 0.35
        found = [Terminal(net, x, -0.2, -1) for net, x in zip(self.diffs, self.strips)]
        return found + [Terminal(net, (a + b) / 2, top, 1) for net, (a, b) in zip(self.gates, self.polys)]

    def draw(self, canvas, frame):
        canvas.place(self.cell, frame.trans())
        w = self.finger_width
        for x in self.strips:
            frame.box(canvas, "metal1", x - 0.145, -0.345, x + 0.145, 0.05)
            frame.box(canvas, "via1", x - VIA / 2, -0.2 - VIA / 2, x + VIA / 2, -0.2 + VIA / 2)

        # gate contact beyond the end cap
        for left, right in self.polys:
            x = (left + right) / 2
            half = max(right - left, 0.3) / 2
            frame.box(canvas, "gatpoly", left, w, right, w + 0.18)
            frame.box(canvas, "gatpoly", x - half, w + 0.18, x + half, w + 0.5)
            frame.box(canvas, "cont", x - 0.08, w + 0.27, x + 0.08, w + 0.43)
            frame.box(canvas, "metal1", x - 0.145, w + 0.2, x + 0.145, w + 0.55)
            frame.box(canvas, "via1", x - VIA / 2, w + 0.35 - VIA / 2, x + VIA / 2, w + 0.35 + VIA / 2)


class Resistor:
    """An rppd lying along the row, each end leaving on its own side."""

    def __init__(self, name, left_net, right_net, left_side=-1, right_side=-1):
        model, width, length = SIZES[name]
        assert model == "rppd", f"{name} is no longer a resistor"
        self.width_r, self.length_r = micron(width), micron(length)
        self.nets = (left_net, right_net)
        self.sides = (left_side, right_side)
        self.cell = None

    def prepare(self, canvas):
        if self.cell:
            return
        self.cell = canvas.pcell("rppd", w=size_text(self.width_r), l=size_text(self.length_r), b="0")
        box = self.cell.dbbox()
        self.inner = pya.DCplxTrans(1, 90, False, box.top, -box.left)
        self.width = box.height()
        self.gate_reach = box.width()
        self.sd_reach = 0.0
        pads = [self.inner * pya.DPoint((p[0] + p[2]) / 2, (p[1] + p[3]) / 2)
                for p in canvas.boxes(self.cell, "metal1")]
        self.pads = sorted((p.x, p.y) for p in pads)

    def terminals(self):
        return [Terminal(net, x, y, side) for net, side, (x, y) in zip(self.nets, self.sides, self.pads)]

    def draw(self, canvas, frame):
        canvas.place(self.cell, frame.trans(self.inner))
        for x, y in self.pads:
            frame.box(canvas, "via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


class Pin:
    """A metal2 pad with its label; its stub starts on metal2."""

    width = 1.0
    gate_reach = 1.0
    sd_reach = 0.0

    def __init__(self, net):
        self.net = net

    def prepare(self, canvas):
        pass

    def terminals(self):
        return [] if self.net in UNUSED_PORTS else [Terminal(self.net, 0.5, 0.5, -1)]

    def draw(self, canvas, frame):
        frame.box(canvas, "metal2", 0, 0, 1.0, 1.0)
        frame.box(canvas, "metal2_pin", 0, 0, 1.0, 1.0)
        canvas.label("metal2_pin", self.net, *frame.point(0.5, 0.5))


class Gap:
    """Empty room, fixed or as wide as another element plus extra."""

    gate_reach = sd_reach = 0.0

    def __init__(self, width=0.0, like=None, extra=0.0):
        self.width, self.like, self.extra = width, like, extra

    def prepare(self, canvas):
        if self.like:
            self.like.prepare(canvas)
            self.width = self.like.width + self.extra

    def terminals(self):
        return []

    def draw(self, canvas, frame):
        pass


def device(name, drain, gate, source, flip=False, fingers=None):
    """A plain device, its diffusions alternating from the left, the source first unless flipped."""
    model, width, length, ng = SIZES[name]
    fingers = fingers or ng
    diffs = [(drain if (k % 2 == 0) == flip else source) for k in range(fingers + 1)]
    return Mos(model, micron(width) / ng, micron(length), [gate] * fingers, diffs)


def split(name, drain, gate, source, parts):
    ng = SIZES[name][3]
    assert ng % parts == 0, f"{name}: {ng} fingers do not split into {parts}"
    return [device(name, drain, gate, source, fingers=ng // parts) for _ in range(parts)]


def common_centroid(first, second, letters, dummy, rows=1):
    """Two devices interleaved by letters (A first, B second), two fingers a letter around its drain,
    and a shorted dummy finger at each end."""
    model, width, length, ng = SIZES[first[0]]
    assert SIZES[second[0]] == SIZES[first[0]], f"{first[0]} and {second[0]} differ"
    assert ng == 2 * len(letters) // 2 * rows, f"{first[0]}: {ng} fingers do not fill {letters} in {rows} rows"
    source = first[3]
    gates, diffs = [dummy], [dummy, source]
    for letter in letters:
        _, drain, gate, _ = first if letter == "A" else second
        gates += [gate, gate]
        diffs += [drain, source]
    return Mos(model, micron(width) / ng, micron(length), gates + [dummy], diffs + [dummy])


def chain(names, gates, diffs):
    """Devices of one size sharing their diffusions, one gate for each finger."""
    sizes = {SIZES[name] for name in names}
    assert len(sizes) == 1, f"{names} differ in size"
    model, width, length, ng = sizes.pop()
    assert len(gates) == ng * len(names), f"{names}: {len(gates)} gates for {ng} fingers each"
    return Mos(model, micron(width) / ng, micron(length), gates, diffs)


# rows, bands, rings and channels

class Row:
    """Devices side by side; sense +1 puts the gates up and the source and drain stubs down."""

    def __init__(self, name, sense, columns, anchor=None):
        self.name, self.sense, self.columns, self.anchor = name, sense, columns, anchor
        self.elements = [e for column in columns for e in column]
        self.terminals_up, self.terminals_down = [], []


class Band:
    """Rows sharing columns; a column with a well net gets its own well and tap ring."""

    def __init__(self, rows, wells=None, strip_below=False):
        self.rows = rows
        self.wells = wells or [None] * len(rows[0].columns)
        self.strip_below = strip_below
        self.rings = []
        self.strip_y = None


class Ring:
    def __init__(self, net, x1, x2, tap="ntap"):
        self.net, self.x1, self.x2, self.tap = net, x1, x2, tap
        self.y1 = self.y2 = None
        self.width = NTAP if tap == "ntap" else PTAP
        self.inner = []

    @property
    def sides(self):
        return (self.x1 + self.width / 2, self.x2 - self.width / 2)


class Channel:
    """Metal3 tracks between two rows; stubs from above land on the upper tracks, from below on the lower,
    and a net facing both shares one track where no stubs cross."""

    def __init__(self, above, below):
        self.above, self.below = above, below
        self.tracks = []
        self.slot = {}

    @property
    def upper(self):
        return self.above.terminals_down if self.above else []

    @property
    def lower(self):
        return self.below.terminals_up if self.below else []

    def assign(self):
        up_nets = paired_order(self.upper)
        low_nets = paired_order(self.lower)
        shared = [n for n in up_nets if n in low_nets]
        while True:
            order = self.order_shared(shared)
            if order is not None:
                break
            shared = [n for n in shared if n not in partners(self.cycle_net)]
        names = [(n, "U") for n in up_nets if n not in shared]
        names += [(n, "S") for n in order]
        names += [(n, "L") for n in low_nets if n not in shared]

        # empty tracks beside sensitive nets and between clocks and analog nets
        spaced = []
        for net, part in names:
            if spaced:
                spaced += [(None, None)] * apart(spaced[-1][0], net)
            spaced.append((net, part))
        for net, part in spaced:
            self.tracks.append(Track(net))
            if part in ("U", "S"):
                self.slot[(net, "U")] = self.tracks[-1]
            if part in ("L", "S"):
                self.slot[(net, "L")] = self.tracks[-1]

    def order_shared(self, shared):
        """Shared nets top down so that no stub from above meets one from below; None on a cycle."""
        below = {n: set() for n in shared}
        for a in self.upper:
            for b in self.lower:
                if a.net != b.net and a.net in below and b.net in below and abs(a.x - b.x) < 0.6:
                    below[a.net].add(b.net)
        order, done, active = [], set(), set()

        def visit(net):
            if net in done:
                return True
            if net in active:
                self.cycle_net = net
                return False
            active.add(net)
            if not all(visit(other) for other in sorted(below[net])):
                return False
            active.discard(net)
            done.add(net)
            order.append(net)
            return True

        return order[::-1] if all(visit(net) for net in shared) else None

    def place(self, y):
        for index, track in enumerate(self.tracks):
            track.y = snap(y - 0.55 - index * TRACK)
        return y - 1.1 - TRACK * max(len(self.tracks) - 1, 0)


def apart(previous, net):
    """Empty tracks needed between two neighbouring tracks."""
    if previous is None:
        return 0
    if {kind(previous), kind(net)} == {"clock", "analog"}:
        return 2
    return 1 if previous in SHIELDED or net in SHIELDED else 0


def paired_order(terminals):
    """Nets by their leftmost terminal, the two nets of a pair side by side."""
    left = {}
    for t in terminals:
        left[t.net] = min(left.get(t.net, t.x), t.x)
    keys = {n: min(left[m] for m in partners(n) if m in left) for n in left}
    return sorted(left, key=lambda n: (keys[n], partners(n).index(n), n))


# floorplan, top down

def build_rows():
    pads = []
    for port in PORTS:
        pads += [Pin(port), Gap(1.0)]
    pins = Row("pins", 1, [pads[:-1]], anchor=(0, 2))

    # input chopper beside the pair gates, summing-node init switches outside it
    chopper_inp = chain(["xci1", "xci3"], ["chop1", "chop2"], ["gp", "inp", "gn"])
    chopper_inn = chain(["xci4", "xci2"], ["chop2", "chop1"], ["gp", "inn", "gn"])
    row_c = Row("input_chopper", 1, [[device("xiip", "inp", "init", "vcm"), Gap(GAP), chopper_inp,
                                      Gap(GAP), chopper_inn, Gap(GAP),
                                      device("xiin", "inn", "init", "vcm", flip=True)]], anchor=(2, 4))

    # pair in two rows, the tail in quarters beside it, each side in a well of its own
    first = ("xm1", "d1a", "gp", "ts")
    second = ("xm2", "d1b", "gn", "ts")
    cascode = split("xmtc", "ts", "ibias", "tsc", 4)
    tail = split("xmt", "tsc", "ibias", "vdd", 4)
    rows = []
    for index, (name, sense, letters) in enumerate((("pair_top", 1, "ABBA"), ("pair_bottom", -1, "BAAB"))):
        pair = common_centroid(first, second, letters * 4, "ts", rows=2)
        rows.append(Row(name, sense, [[tail[2 * index], Gap(GAP), cascode[2 * index]], [pair],
                                      [cascode[2 * index + 1], Gap(GAP), tail[2 * index + 1]]]))
    row_d, row_e = rows

    # first-stage loads, the reference finger beside them
    loads = common_centroid(("xm3", "d1a", "cm1", "vss"), ("xm4", "d1b", "cm1", "vss"), "ABBA", "vss")
    row_f = Row("loads", 1, [[device("xm3r", "vbn1d", "vbn1", "vss"), Gap(GAP), loads]], anchor=(2, 2))

    # output chopper beside the load drains, servo diodes and the reference resistor
    # d1a and d1b take the ends of their chains, so g6p and g6n get equal inner diffusions
    chopper_a = chain(["xco1", "xco4"], ["chop1", "chop1", "chop2", "chop2"], ["d1a", "g6p", "d1a", "g6n", "d1a"])
    chopper_b = chain(["xco3", "xco2"], ["chop2", "chop2", "chop1", "chop1"], ["d1b", "g6p", "d1b", "g6n", "d1b"])
    row_g = Row("output_chopper", -1, [[Resistor("xrr", "vbn1", "vbn1d", 1, 1), Gap(GAP),
                                        device("xmsc", "rd", "rd", "vss"), Gap(GAP),
                                        device("xm6r", "rx", "vrep", "vss", flip=True), Gap(GAP),
                                        chopper_a, Gap(GAP), chopper_b, Gap(GAP),
                                        device("xmsd", "vrep", "vrep", "vss", flip=True)]], anchor=(6, 8))

    # second stage, nulling resistors outside
    row_h = Row("second_stage", 1, [[Resistor("xrzp", "zp", "g6p", -1, 1), Gap(GAP),
                                     device("xm6p", "outp", "g6p", "vss"), Gap(2 * GAP),
                                     device("xm6n", "outn", "g6n", "vss"), Gap(GAP),
                                     Resistor("xrzn", "g6n", "zn", 1, -1)]])

    # cmfb and init switches, each nmos under its pmos so shared nets line up
    left = [("xiopn", "xiopp", "outp", "rx", "init"), ("xsoen", "xsoep", "roap", "outp", "phi2"),
            ("xsoan", "xsoap", "roap", "vcm", "phi1"), ("xsobn", "xsobp", "robp", "ibias", "phi1"),
            ("xsofn", "xsofp", "robp", "cmo", "phi2"), ("xs1en", "xs1ep", "r1ap", "g6p", "phi2"),
            ("xs1an", "xs1ap", "r1ap", "vrep", "phi1"), ("xs1bn", "xs1bp", "r1bp", "vbn1", "phi1"),
            ("xs1fn", None, "r1bp", "cm1", "phi2"), ("xig6p", None, "g6p", "vrep", "init")]
    middle = [("xic1n", "xic1p", "cm1", "vbn1", "init"), ("xs1dm", None, "cm1", "cm1", "phi2_b"),
              ("xicon", "xicop", "cmo", "ibias", "init")]
    right = [("xig6n", None, "g6n", "vrep", "init"), ("xs1hn", None, "r1bn", "cm1", "phi2"),
             ("xs1dn", "xs1dp", "r1bn", "vbn1", "phi1"), ("xs1cn", "xs1cp", "r1an", "vrep", "phi1"),
             ("xs1gn", "xs1gp", "r1an", "g6n", "phi2"), ("xsohn", "xsohp", "robn", "cmo", "phi2"),
             ("xsodn", "xsodp", "robn", "ibias", "phi1"), ("xsocn", "xsocp", "roan", "vcm", "phi1"),
             ("xsogn", "xsogp", "roan", "outn", "phi2"), ("xionn", "xionp", "outn", "rx", "init")]
    complement = {"init": "init_b", "phi1": "phi1_b", "phi2": "phi2_b"}
    output_p = device("xm7p", "outp", "cmo", "vdd")
    output_n = device("xm7n", "outn", "cmo", "vdd")
    nmos_row, pmos_row = [Gap(like=output_p, extra=GAP)], [output_p, Gap(GAP)]
    for index, (nname, pname, drain, source, gate) in enumerate(left + middle + right):
        flip = index >= len(left) + len(middle)
        if index:
            nmos_row.append(Gap(SWITCH_GAP))
            pmos_row.append(Gap(SWITCH_GAP))
        nmos_row.append(device(nname, drain, gate, source, flip=flip))
        pmos_row.append(device(pname, drain, complement[gate], source, flip=flip) if pname
                        else Gap(like=nmos_row[-1]))
    nmos_row.append(Gap(like=output_n, extra=GAP))
    pmos_row += [Gap(GAP), output_n]
    row_i = Row("nmos_switches", 1, [nmos_row])
    row_j = Row("pmos_switches", -1, [pmos_row])

    # bias mirrors, the servo pair and the load reference feed, each in its own well
    bias = [device("xmst", "rt", "ibias", "vdd"), Gap(GAP), device("xmr2", "rx", "ibias", "vdd", flip=True), Gap(GAP),
            device("xmb", "ibias", "ibias", "vdd"), Gap(GAP), device("xmr1", "trc", "ibias", "vdd", flip=True), Gap(GAP),
            device("xmr1c", "tr", "ibias", "trc")]
    servo = [device("xmsa", "rd", "rx", "rt"), Gap(GAP), device("xmsb", "vrep", "vcm", "rt", flip=True)]
    feed = [device("xmpr", "vbn1", "vcm", "tr")]
    row_k = Row("bias", 1, [bias, servo, feed])

    return [
        Band([pins]),
        Band([row_c]),
        Band([row_d, row_e], wells=["vdd", "ts", "vdd"], strip_below=True),
        Band([row_f]),
        Band([row_g]),
        Band([row_h], strip_below=True),
        Band([row_i]),
        Band([row_j], wells=["vdd"]),
        Band([row_k], wells=["vdd", "rt", "tr"]),
    ]


def place_columns(band, canvas):
    """x of every element, the columns side by side and centred on the axis unless a row is anchored."""
    for row in band.rows:
        for element in row.elements:
            element.prepare(canvas)
    count = len(band.wells)
    widths = [max(sum(e.width for e in row.columns[k]) for row in band.rows) for k in range(count)]
    gaps = [WELL_GAP if (band.wells[k] or band.wells[k + 1]) else 2 * GAP for k in range(count - 1)]
    x = -(sum(widths) + sum(gaps)) / 2
    spans = []
    for k in range(count):
        spans.append((x, x + widths[k]))
        x += widths[k] + (gaps[k] if k < count - 1 else 0)
    for row in band.rows:
        for k, column in enumerate(row.columns):
            start = spans[k][0] + (widths[k] - sum(e.width for e in column)) / 2
            if row.anchor is not None:
                first, last = row.anchor
                before = sum(e.width for e in column[:first])
                start = -before - sum(e.width for e in column[first:last + 1]) / 2
            x = snap(start)
            for element in column:
                element.x0 = x
                x = snap(x + element.width)
    for k, net in enumerate(band.wells):
        if net:
            band.rings.append(Ring(net, snap(spans[k][0] - RING_CLEAR - NTAP), snap(spans[k][1] + RING_CLEAR + NTAP)))


def collect_terminals(row):
    for element in row.elements:
        for t in element.terminals():
            t.x = snap(element.x0 + t.lx)
            t.direction = t.side * row.sense
            (row.terminals_up if t.direction > 0 else row.terminals_down).append(t)


def ring_corners(band, channels):
    """A ring whose net has no track inside the band reaches the next channel from its corners."""
    inside = [c for c in channels if c.above in band.rows and c.below in band.rows]
    for ring in band.rings:
        ring.inner = [c for c in inside if any(t.net == ring.net for t in c.upper + c.lower)]
        if ring.inner:
            continue
        first, last = band.rows[0], band.rows[-1]
        upward = (any(t.net == ring.net for t in first.terminals_up)
                  and not any(t.net == ring.net for t in last.terminals_down))
        for x in ring.sides:
            t = Terminal(ring.net)
            t.x, t.direction, t.ring = snap(x), 1 if upward else -1, ring
            (first.terminals_up if upward else last.terminals_down).append(t)


def row_reach(row):
    gate = max((e.gate_reach for e in row.elements), default=0.0)
    sd = max((e.sd_reach for e in row.elements), default=0.0)
    return (gate, sd) if row.sense > 0 else (sd, gate)


def build(out_path):
    canvas = Canvas()
    bands = build_rows()
    for band in bands:
        place_columns(band, canvas)
        for row in band.rows:
            collect_terminals(row)
    rows = [row for band in bands for row in band.rows]
    channels = [Channel(upper, lower) for upper, lower in zip(rows, rows[1:] + [None])]
    for band in bands:
        ring_corners(band, channels)
    for channel in channels:
        channel.assign()

    # vertical placement, top down
    below_row = {id(c.above): c for c in channels}
    y = 0.0
    for band_index, band in enumerate(bands):
        if band.rings:
            ring_top = y - 0.2
            y = ring_top - NTAP - RING_CLEAR
        for row_index, row in enumerate(band.rows):
            above, below = row_reach(row)
            row.base = snap(y - above)
            y = snap(row.base - below)
            if row_index < len(band.rows) - 1:
                y = below_row[id(row)].place(y)
        if band.rings:
            for ring in band.rings:
                ring.y1, ring.y2 = snap(y - RING_CLEAR - NTAP), snap(ring_top)
            y -= RING_CLEAR + NTAP + 0.2
        if band_index == 0:
            substrate_top = snap(y - 0.4)
            y = substrate_top - PTAP - 0.4
        if band.strip_below:
            band.strip_y = snap(y - 0.8)
            y = band.strip_y - PTAP - 0.4
        y = below_row[id(band.rows[-1])].place(y)
    substrate_bottom = snap(y - 0.4 - PTAP)

    # devices
    for row in rows:
        for element in row.elements:
            element.draw(canvas, Frame(element.x0, row.base, row.sense))
        for t in row.terminals_up + row.terminals_down:
            if t.ring:
                t.y = t.ring.y2 - NTAP / 2 if t.direction > 0 else t.ring.y1 + NTAP / 2
                canvas.square("via1", t.x, t.y, VIA)
            else:
                t.y = row.base + row.sense * t.ly

    # substrate ring around the core
    left = min(min(e.x0 for e in row.elements) for row in rows)
    right = max(max(e.x0 + e.width for e in row.elements) for row in rows)
    for band in bands:
        for ring in band.rings:
            left, right = min(left, ring.x1), max(right, ring.x2)
    substrate = Ring("vss", snap(left - 1.6 - PTAP), snap(right + 1.6 + PTAP), tap="ptap")
    substrate.y1, substrate.y2 = substrate_bottom, snap(substrate_top + PTAP)

    # stubs, with one via where stubs of a net land close together
    nets = {}
    for channel in channels:
        for part, terminals in (("U", channel.upper), ("L", channel.lower)):
            for t in terminals:
                t.track = channel.slot[(t.net, part)]
                t.track.reach(t.x)
        for track in channel.tracks:
            if track.net:
                nets.setdefault(track.net, []).append(track)
        landing = {}
        for t in channel.upper + channel.lower:
            y_end = t.track.y + 0.145 * t.direction
            canvas.box("metal2", t.x - WIRE / 2, y_end, t.x + WIRE / 2, t.y - 0.145 * t.direction)
            landing.setdefault(t.track, []).append(t.x)
        for track, xs in landing.items():
            xs.sort()
            group = [xs[0]]
            for x in xs[1:] + [None]:
                if x is not None and x - group[-1] < 0.45:
                    group.append(x)
                    continue
                canvas.square("via2", group[0], track.y, VIA)
                if len(group) > 1:
                    canvas.box("metal2", group[0] - WIRE / 2, track.y - 0.145, group[-1] + WIRE / 2, track.y + 0.145)
                group = [x]

    # wells, tap rings and substrate strips
    for band in bands:
        for ring in band.rings:
            draw_ring(canvas, ring)
            canvas.box("nwell", ring.x1 - 0.24, ring.y1 - 0.24, ring.x2 + 0.24, ring.y2 + 0.24)
            for channel in ring.inner:
                for track in channel.tracks:
                    if track.net == ring.net:
                        for x in ring.sides:
                            side_stack(canvas, track, x)
        if band.strip_below:
            x1, x2 = substrate.x1 + PTAP + 0.4, substrate.x2 - PTAP - 0.4
            cell = canvas.pcell("ptap1", w=size_text(x2 - x1), l=size_text(PTAP))
            canvas.place(cell, pya.DCplxTrans(1, 0, False, x1, band.strip_y - PTAP))
            canvas.box("metal1", substrate.x1 + 0.14, band.strip_y - PTAP + 0.16,
                       substrate.x2 - 0.14, band.strip_y - 0.16)
    draw_ring(canvas, substrate)
    for track in nets["vss"]:
        for x in substrate.sides:
            side_stack(canvas, track, x)

    # capacitors, their ground plates straight down to the substrate ring
    feeders = draw_capacitors(canvas, substrate)
    for net, y, x_end in feeders:
        if net == "vss":
            x = substrate.sides[0] if x_end < 0 else substrate.sides[1]
            canvas.box("metal5", min(x, x_end) - 0.2, y - 0.15, max(x, x_end) + 0.2, y + 0.15)
            for via, metal in (("via4", "metal4"), ("via3", "metal3"), ("via2", "metal2"), ("via1", None)):
                canvas.square(via, x, y, VIA)
                if metal:
                    canvas.square(metal, x, y, 0.4)

    terminals_of = {}
    for row in rows:
        for t in row.terminals_up + row.terminals_down:
            terminals_of.setdefault(t.net, []).append(t.x)
    draw_spines(canvas, nets, feeders, terminals_of)

    # tracks last, once spines and rings have stretched them; a pair's tracks get mirrored spans
    for channel in channels:
        by_net = {}
        for track in channel.tracks:
            by_net.setdefault(track.net, []).append(track)
        for net_p, net_n in PAIRS:
            for a, b in zip(by_net.get(net_p, []), by_net.get(net_n, [])):
                x1, x2 = min(a.x1, -b.x2), max(a.x2, -b.x1)
                a.x1, a.x2, b.x1, b.x2 = x1, x2, -x2, -x1
        for track in channel.tracks:
            if track.net is not None and kind(track.net) != "analog":
                track.x1, track.x2 = min(track.x1, -track.x2), max(track.x2, -track.x1)
        for track in channel.tracks:
            if track.net is None:
                continue
            x1, x2 = track.x1 - 0.15, track.x2 + 0.15
            if x2 - x1 < 0.8:
                x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
            canvas.box("metal3", x1, track.y - WIRE / 2, x2, track.y + WIRE / 2)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    canvas.layout.write(out_path)


def side_stack(canvas, track, x):
    """A track dropped onto the side of a tap ring."""
    track.reach(x)
    canvas.square("via2", x, track.y, VIA)
    canvas.square("metal2", x, track.y, 0.4)
    canvas.square("via1", x, track.y, VIA)


def draw_ring(canvas, ring):
    """Four tap strips; the sides stop short of the top and bottom, and metal1 joins the corners."""
    cell_name, w, gap = ring.tap + "1", ring.width, 0.4
    for y in (ring.y1, ring.y2 - w):
        cell = canvas.pcell(cell_name, w=size_text(ring.x2 - ring.x1), l=size_text(w))
        canvas.place(cell, pya.DCplxTrans(1, 0, False, ring.x1, y))
    side = canvas.pcell(cell_name, w=size_text(w), l=size_text(ring.y2 - ring.y1 - 2 * w - 2 * gap))
    inset = 0.08 if ring.tap == "ntap" else 0.14
    for x in (ring.x1, ring.x2 - w):
        canvas.place(side, pya.DCplxTrans(1, 0, False, x, ring.y1 + w + gap))
        canvas.box("metal1", x + inset, ring.y1 + 0.16, x + w - inset, ring.y2 - 0.16)


# capacitor arrays, one each side of the core, mirrored

def draw_capacitors(canvas, substrate):
    """Units of the inner column reach the core on metal5 at their own height.
    Returns the feeders as (net, y, x of the array end)."""
    _, width, length, _ = SIZES["xccp"]
    w, l = micron(width), micron(length)
    pitch = max(w, l) + 3.2

    # inner column bottom up, near the rows it serves; the miller units that the outer column
    # cannot hold go on top, since outp runs up to its pin anyway
    inner = ["xcsv", "xcsv", "xcro", "xcso", "xcs1", "xcr1"]
    units = SIZES["xccp"][3]
    assert SIZES["xccn"][3] == units and (len(inner) + units) % 2 == 0, f"{units} miller units do not fit"
    rows = (len(inner) + units) // 2
    assert units > rows, f"{units} miller units leave the inner column short"
    y0 = snap((substrate.y1 + substrate.y2) / 2 - (rows * pitch - 3.2) / 2)
    feeders = []
    for side in (-1, 1):
        inner_edge = substrate.x1 - 3.0 if side < 0 else substrate.x2 + 3.0
        inward = -side
        suffix = "p" if side < 0 else "n"

        def slot(column, row):
            edge = inner_edge + side * (0.6 + column * pitch)
            return snap(edge - w if side < 0 else edge), snap(y0 + row * pitch)

        def unit(name, column, row):
            _, unit_w, unit_l, _ = SIZES[name]
            x, y = slot(column, row)
            canvas.place(canvas.pcell("cmim", w=unit_w, l=unit_l), pya.DCplxTrans(1, 0, False, x, y))
            return x, y

        def tabs(x, y, top_net, bottom_net):
            plate = x + w + 0.6 if side < 0 else x - 0.6
            y_top, y_bottom = snap(y + 0.7 * l), snap(y + 0.3 * l)
            via_x = snap(plate + inward * 0.9)
            canvas.box("topmetal1", x + w - 1.0 if side < 0 else x + 1.0, y_top - 0.82,
                       via_x + inward * 0.65, y_top + 0.82)
            canvas.square("topvia1", via_x, y_top, 0.42)
            canvas.square("metal5", via_x, y_top, 0.62)
            feeders.append((top_net, y_top, via_x))
            canvas.box("metal5", plate - inward * 0.3, y_bottom - 0.15, plate, y_bottom + 0.15)
            feeders.append((bottom_net, y_bottom, plate))

        def strap(a, b):
            (xa, ya), (xb, yb) = a, b
            if ya == yb:
                canvas.box("topmetal1", min(xa, xb) + w - 0.5, ya + l / 2 - 1.0, max(xa, xb) + 0.5, ya + l / 2 + 1.0)
            else:
                canvas.box("topmetal1", xa + w / 2 - 1.0, min(ya, yb) + l - 0.5, xa + w / 2 + 1.0, max(ya, yb) + 0.5)

        def merge(points):
            xs, ys = [p[0] for p in points], [p[1] for p in points]
            canvas.box("metal5", min(xs) - 0.6, min(ys) - 0.6, max(xs) + w + 0.6, max(ys) + l + 0.6)

        # single units facing the core
        nets = {"xcso": ("out" + suffix, "cmo"), "xcro": ("roa" + suffix, "rob" + suffix),
                "xcs1": ("g6" + suffix, "cm1"), "xcr1": ("r1a" + suffix, "r1b" + suffix)}
        for row, name in enumerate(inner):
            if name in nets:
                tabs(*unit(name + suffix, 0, row), *nets[name])

        # servo capacitor, half of it this side
        servo = [unit("xcsv", 0, row) for row, name in enumerate(inner) if name == "xcsv"]
        merge(servo)
        strap(*servo)
        tabs(*servo[0], "rx", "vss")

        # miller capacitor, the outer column and the top of the inner one
        outer = [unit("xcc" + suffix, 1, row) for row in range(rows)]
        top = [unit("xcc" + suffix, 0, row) for row in range(len(inner), rows)]
        merge(outer)
        merge(top)
        # bottom plates: the top units' metal5 reaches across the gap to the outer column
        merge(top + outer[len(inner):])
        for a, b in zip(outer, outer[1:]):
            strap(a, b)
        for a, b in zip(top, top[1:]):
            strap(a, b)
        for a in top:
            strap(a, outer[round((a[1] - y0) / pitch)])
        tabs(*top[0], "z" + suffix, "out" + suffix)
    return feeders


# metal4 spines join a net's tracks and feeders

def draw_spines(canvas, nets, feeders, terminals_of):
    feeder_nets = {}
    for net, y, x_end in feeders:
        if net != "vss":
            feeder_nets.setdefault(net, []).append((y, x_end))
    wanted = {n for n in set(nets) | set(feeder_nets)
              if n != "vss" and len(nets.get(n, [])) + len(feeder_nets.get(n, [])) > 1}
    placed = []

    def span(net):
        ys = [t.y for t in nets.get(net, [])] + [f[0] for f in feeder_nets.get(net, [])]
        return min(ys) - 0.15, max(ys) + 0.15

    def prefer(net):
        xs = terminals_of.get(net, [0.0])
        return sum(xs) / len(xs)

    def clearance(net, other):
        if kind(net) == kind(other) == "clock":
            return 0.5
        room = max(CLEARANCE.get(net, 1.0), CLEARANCE.get(other, 1.0))
        if "clock" in (kind(net), kind(other)) and "supply" not in (kind(net), kind(other)):
            room = max(room, 2.0)
        return room

    def free(net, x):
        y1, y2 = span(net)
        return all(abs(x - px) >= clearance(net, other) or y1 > py2 + 0.4 or y2 < py1 - 0.4
                   for other, px, py1, py2 in placed)

    def put(net, x):
        y1, y2 = span(net)
        placed.append((net, x, y1, y2))
        canvas.box("metal4", x - WIRE / 2, y1, x + WIRE / 2, y2)
        for track in nets.get(net, []):
            track.reach(x)
            canvas.square("via3", x, track.y, VIA)
        for y, x_end in feeder_nets.get(net, []):
            canvas.box("metal5", min(x, x_end) - 0.15, y - 0.15, max(x, x_end) + 0.15, y + 0.15)
            canvas.square("via4", x, y, VIA)

    # pairs mirrored about the axis, sensitive ones first
    for net_p, net_n in PAIRS:
        if net_p not in wanted:
            continue
        offset = max(snap(round((prefer(net_n) - prefer(net_p)) / 2 / 0.25) * 0.25), 1.0)
        while not (free(net_p, -offset) and free(net_n, offset)):
            offset += 0.25
        put(net_p, -offset)
        put(net_n, offset)
        wanted -= {net_p, net_n}

    # Clocks and supplies get mirrored twin spines, so each side of a pair has the same clock and
    # shield neighbours. A phi1 spine beside outp alone, and a vdd spine between outp and chop2 with
    # none on the n side, gave 6.3 mV of filter offset at tt. The other nets keep one spine near
    # their terminals, because twins stretch their tracks along the clock tracks.
    for net in sorted(wanted, key=lambda n: (kind(n) != "clock", n)):
        twins = kind(net) != "analog"
        start = round((abs(prefer(net)) if twins else prefer(net)) / 0.25) * 0.25
        for step in range(800):
            x = snap(start + (step + 1) // 2 * 0.25 * (1 if step % 2 else -1))
            if not twins:
                if free(net, x):
                    put(net, x)
                    break
            elif x == 0 and free(net, 0.0):
                put(net, 0.0)
                break
            elif x >= 0.5 and free(net, -x) and free(net, x):
                put(net, -x)
                put(net, x)
                break
        else:
            raise RuntimeError(f"no room for the spines of {net}")


if __name__ == "__main__":
    build(globals().get("out", "build/gds/rampf_opamp.gds"))
