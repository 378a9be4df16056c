import atexit
import collections
import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under one fixed name in the temporary folder
# and deletes them again, so two builds at once (planted-fault copies) break each other. Each build
# gets a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="kutvane_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# DEVICES
# name, kind, w and l in um (w over all fingers), ng, nets: drain gate source for MOS (bodies on vdd or vss),
# top plate then bottom plate for cap_cmim, the two ends for rppd (body on vss). Keep in step with the schematic.
DEVICES = [
    ("XM1A", "nmos", 40, 1, 4, "fold_a inp tail"),
    ("XM1B", "nmos", 40, 1, 4, "fold inn tail"),
    ("XM2", "nmos", 24, 1, 6, "tail vbn vss"),
    ("XM3A", "pmos", 255, 3, 17, "fold_a vbp vdd"),
    ("XM3B", "pmos", 255, 3, 17, "fold vbp vdd"),
    ("XM4A", "pmos", 125, 0.5, 10, "v1 vbpc fold_a"),
    ("XM4B", "pmos", 125, 0.5, 10, "mirror vbpc fold"),
    ("XM5A", "nmos", 45, 0.5, 9, "v1 vbnc cbuf"),
    ("XM5B", "nmos", 43.65, 0.5, 9, "mirror vbnc lower_b"),
    ("XM6A", "nmos", 80, 3, 16, "cbuf gate vss"),
    ("XM6B", "nmos", 80, 3, 16, "lower_b gate vss"),
    ("XMSA", "nmos", 1.2, 1, 1, "cbuf gate vss"),
    ("XMSG", "nmos", 1.2, 1, 1, "gate gate vss"),
    ("XRS", "rppd", 0.5, 343, 1, "mirror gate"),
    ("XCS", "cmim", 51.6, 51.6, 1, "mirror gate"),
    ("XM9", "pmos", 52, 2, 8, "v2 vbp vdd"),
    ("XMd", "nmos", 0.42, 1, 1, "v2 v2 vss"),
    ("XM10", "nmos", 1.68, 1, 4, "v2 v1 vss"),
    ("XM11", "nmos", 1.68, 1, 4, "m12 v2 vss"),
    ("XM12", "pmos", 6, 0.5, 2, "m12 m12 vdd"),
    ("XM13", "pmos", 24, 0.5, 8, "out m12 vdd"),
    ("XM14", "nmos", 6.72, 1, 16, "out v1 main_down"),
    ("XM13X", "pmos", 48, 0.5, 16, "out m12 up_rail"),
    ("XM14X", "nmos", 13.44, 1, 32, "out v1 down_rail"),
    ("XMSU", "pmos", 120, 0.13, 24, "up_rail drive_b vdd"),
    ("XMSD", "nmos", 40, 0.13, 8, "down_rail drive_on vss"),
    ("XMSDm", "nmos", 20, 0.13, 4, "main_down run_on vss"),
    ("XMoffm12", "pmos", 2, 0.13, 1, "m12 run_on vdd"),
    ("XMupm", "pmos", 0.5, 0.13, 1, "main_down wait_b vdd"),
    ("XMupx", "pmos", 0.5, 0.13, 1, "down_rail wait_b vdd"),
    ("XMdnx", "nmos", 0.5, 0.13, 1, "up_rail wait vss"),
    ("XMnandp1", "pmos", 2, 0.13, 1, "drive_n high_drive vdd"),
    ("XMnandp2", "pmos", 2, 0.13, 1, "drive_n run_on vdd"),
    ("XMnandn1", "nmos", 2, 0.13, 1, "drive_n high_drive nand_mid"),
    ("XMnandn2", "nmos", 2, 0.13, 1, "nand_mid run_on vss"),
    ("XMdrp", "pmos", 4, 0.13, 2, "drive_on drive_n vdd"),
    ("XMdrn", "nmos", 2, 0.13, 1, "drive_on drive_n vss"),
    ("XMdbp", "pmos", 8, 0.13, 2, "drive_b drive_on vdd"),
    ("XMdbn", "nmos", 4, 0.13, 2, "drive_b drive_on vss"),
    ("XCm", "cmim", 70.7, 70.7, 8, "cm_top cmo"),  # eight plates, ng counts them
    ("XMcm1", "nmos", 30, 0.13, 6, "cm_top run_on cm_mid"),
    ("XMcm2", "nmos", 30, 0.13, 6, "cbuf run_on cm_mid"),
    ("XMcmp", "pmos", 0.5, 0.13, 1, "cm_mid run_on vdd"),
    ("XR1", "rppd", 1, 19, 1, "v1 v1r"),
    ("XC1", "cmim", 57.7, 57.7, 1, "v1r vss"),
    ("XMoffv1", "nmos", 1, 0.13, 1, "v1 en_off vss"),
    ("XMoffv2", "nmos", 1, 0.13, 1, "v2 en_off vss"),
    ("XMfloorsource", "pmos", 4, 2, 1, "floor vbp vdd"),
    ("XMfloorsense", "nmos", 0.42, 1, 1, "floor v1 vss"),
    ("XMfloor", "nmos", 1, 0.5, 1, "vdd floor v1"),  # drain on vdd, joined to the vdd spine by a trunk
    ("XMofffloor", "nmos", 0.5, 0.13, 1, "floor en_off vss"),
    ("XMpark", "nmos", 2, 1, 1, "v1 run_off v2"),
    ("XMreadysource", "pmos", 5, 10, 1, "ready vbp vdd"),
    ("XMreadycap1", "nmos", 11, 11, 1, "vss ready vss"),
    ("XMreadycap2", "nmos", 11, 11, 1, "vss ready vss"),
    ("XMreadycap3", "nmos", 11, 11, 1, "vss ready vss"),
    ("XMreadycap4", "nmos", 11, 11, 1, "vss ready vss"),
    ("XMreadyreset", "nmos", 0.5, 0.13, 1, "ready en_off vss"),
    ("XMrdyp1", "pmos", 0.5, 1, 1, "ready_b ready vdd"),
    ("XMrdyn1", "nmos", 0.5, 1, 1, "ready_b ready vss"),
    ("XMpadb", "nmos", 2, 1, 1, "vss ready_b vss"),  # gate capacitance that slows the inverters' edges
    ("XMpadok", "nmos", 2, 1, 1, "vss ready_ok vss"),
    ("XMrdyp2", "pmos", 1, 1, 1, "ready_ok ready_b vdd"),
    ("XMrdyn2", "nmos", 0.5, 1, 1, "ready_ok ready_b vss"),
    ("XMrunp1", "pmos", 0.5, 0.13, 1, "run_off ready_ok vdd"),
    ("XMrunp2", "pmos", 0.5, 0.13, 1, "run_off en_on vdd"),
    ("XMrunn1", "nmos", 0.5, 1, 1, "run_off ready_ok run_mid"),
    ("XMrunn2", "nmos", 0.5, 1, 1, "run_mid en_on vss"),
    ("XMrunp3", "pmos", 0.5, 1, 1, "run_on run_off vdd"),
    ("XMrunn3", "nmos", 2, 0.13, 1, "run_on run_off vss"),
    ("XMwaitp1", "pmos", 0.5, 0.13, 1, "wait_b en_on vdd"),
    ("XMwaitp2", "pmos", 0.5, 0.13, 1, "wait_b run_off vdd"),
    ("XMwaitn1", "nmos", 0.5, 0.13, 1, "wait_b en_on wait_mid"),
    ("XMwaitn2", "nmos", 0.5, 0.13, 1, "wait_mid run_off vss"),
    ("XMwaitp3", "pmos", 0.5, 0.13, 1, "wait wait_b vdd"),
    ("XMwaitn3", "nmos", 0.5, 0.13, 1, "wait wait_b vss"),
    ("XMenp1", "pmos", 2, 0.13, 1, "en_x en vdd"),
    ("XMenn1", "nmos", 1, 0.13, 1, "en_x en vss"),
    ("XMenp2", "pmos", 2, 0.13, 1, "en_on en_x vdd"),
    ("XMenn2", "nmos", 1, 0.13, 1, "en_on en_x vss"),
    ("XMenp3", "pmos", 2, 0.13, 1, "en_off en_on vdd"),
    ("XMenn3", "nmos", 1, 0.13, 1, "en_off en_on vss"),
]
SIZE = {name: (kind, w, l, ng, nets.split()) for name, kind, w, l, ng, nets in DEVICES}
SEGMENT = 50.0  # longest straight piece of a resistor; longer ones are pieces in series beside the plates

# WIRE WIDTHS
# The output slews 500 pF at about 1 V/us, 0.5 mA, so supply and output wires are sized for 1 mA against the
# maximum current densities of the SG13G2 Process Specification, section 2.15. A drain or source stripe of
# XM13 or XM14 (0.16 um of Metal1) carries at most a quarter of it, under the 0.36 mA allowed for such a line.
# The second pair's switched sources, up_rail and down_rail, get the same 1 mA; the fewest stripes on them are
# the four drains of XMSD, a quarter each again. The first pair's switched source, main_down, carries the first
# pair's share alone: 0.5 mA in the base setting and a third of 2 mA in high drive, so each of the two drain
# stripes of XMSDm stays at or under 0.33 mA.
RAIL = 1.2  # Metal1 supply rails, 1 mA/um: 1.2 mA
TIE = 1.2  # Metal1 tie columns from rail to rail, two to a row: 1.2 mA each
POWER = 1.2  # row wires of the output pairs and switches, Metal1 or Metal2: 1.2 mA at least
SPINE = 2.0  # Metal2 supply spines, 2 mA/um: 4 mA
OUT = 1.0  # Metal3 drops and Metal4 trunk of out, 2 mA/um: 2 mA, with four vias of 0.4 mA at each step

# LAYERS
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
LAYER = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
CUT = {"M1": ((19, 0), 0.19, 0.22), "M2": ((29, 0), 0.19, 0.22), "M3": ((49, 0), 0.19, 0.22),
       "M4": ((66, 0), 0.19, 0.22), "M5": ((125, 0), 0.42, 0.42), "TM1": ((133, 0), 0.9, 1.06)}  # to the metal above
ENCLOSE = {"M1": 0.05, "M2": 0.05, "M3": 0.05, "M4": 0.05, "M5": 0.1, "TM1": 0.5, "TM2": 0.5}
PAD = {"M1": 0.29, "M2": 0.4, "M3": 0.4, "M4": 0.4, "M5": 0.62, "TM1": 1.9, "TM2": 2.0}
SPACE = {"M1": 0.3, "M2": 0.3, "M3": 0.3, "M4": 0.3, "M5": 0.7, "TM1": 1.7, "TM2": 2.1}

# ROW GEOMETRY
EDGE = 0.5  # from the active edge to the first wire of a row
GAP = 0.5  # between the wires of a row
SIGNAL = {"M1": 0.3, "M2": 0.4}  # M2 as wide as a via pad, so a drop's pad leaves no notch beside a stripe
FINGER_SPACE = 0.5
TIE_SPACE = 0.4
RAIL_GAP = 0.7
BLOCK_SPACE = 2.0
PLATE_GAP = 2.0


def nm(value):
    return int(round(value * 1000))


def um(value):
    return value / 1000


class Core:
    """The top cell, with every metal shape kept by net so that new wires can keep clear of other nets."""

    def __init__(self, layout, name="kutvane_core", size=None):
        self.layout, self.size = layout, size or SIZE
        self.top = layout.create_cell(name)
        self.shapes = {name: [] for name in METALS}
        self.holes = {name: [] for name in CUT}
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        return self.insert(layer, db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))), net)

    def insert(self, layer, shape, net=None):
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        for name, value in LAYER.items():
            if value == layer:
                self.shapes[name].append((shape, net))
        return shape

    def metal(self, name, x1, y1, x2, y2, net):
        return self.box(LAYER[name], x1, y1, x2, y2, net)

    def label(self, name, x, y, text):
        self.top.shapes(self.layout.layer(LAYER[name][0], 25)).insert(db.Text(text, nm(x), nm(y)))

    def variant(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def width(self, kind, params):
        return um(self.variant(kind, params).bbox_per_layer(self.layout.layer(*ACTIV)).width())

    def pcell(self, kind, params, x, y):
        cell = self.variant(kind, params)
        trans = db.Trans(nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def geometry(self, cell, trans, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((trans * polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))

    def clear(self, name, shape, net):
        """Whether shape keeps its distance from other nets, and from its own net unless one holds the other."""
        grown = shape.enlarged(nm(SPACE[name]), nm(SPACE[name]))
        for other, other_net in self.shapes[name]:
            if not grown.overlaps(other):
                continue
            if other_net != net or name in ("M2", "M3") and not (shape.inside(other) or other.inside(shape)):
                return False
        return True

    def cut_boxes(self, name, x, y, count=1):
        """The count by count array of cuts from metal name to the one above, centred on (x, y)."""
        size, space = CUT[name][1:]
        pitch, span = size + space, (count - 1) * (size + space)
        found = []
        for i in range(count):
            for j in range(count):
                cx, cy = x - span / 2 + i * pitch, y - span / 2 + j * pitch
                found.append(db.Box(nm(cx - size / 2), nm(cy - size / 2), nm(cx + size / 2), nm(cy + size / 2)))
        return found

    def cuts(self, name, x, y, count=1):
        for hole in self.cut_boxes(name, x, y, count):
            self.holes[name].append(self.insert(CUT[name][0], hole))

    def room(self, x, y, low, high, count=1):
        """Whether vias from low to high at (x, y) keep their distance from every via already drawn."""
        for name in METALS[METALS.index(low):METALS.index(high)]:
            space = nm(CUT[name][2])
            for hole in self.cut_boxes(name, x, y, count):
                grown = hole.enlarged(space, space)
                if any(grown.overlaps(other) and other != hole for other in self.holes[name]):
                    return False
        return True

    def stack_pads(self, x, y, low, high, count=1):
        """The pads of a stack from low to high at (x, y), as (metal, box): below and above each cut array."""
        found = []
        for index in range(METALS.index(low), METALS.index(high)):
            size, space = CUT[METALS[index]][1:]
            span = (count - 1) * (size + space) + size
            for pad in METALS[index:index + 2]:
                half = max(PAD[pad], span + 2 * ENCLOSE[pad]) / 2
                found.append((pad, db.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half))))
        return found

    def stack(self, x, y, low, high, net, count=1):
        """Vias from metal low up to metal high at (x, y), with a pad on each metal."""
        for name in METALS[METALS.index(low):METALS.index(high)]:
            self.cuts(name, x, y, count)
        for pad, box in self.stack_pads(x, y, low, high, count):
            self.insert(LAYER[pad], box, net)

    def pads(self, x, y, low, high, count=1):
        """The pads that stack would draw above low, as (metal, box)."""
        return self.stack_pads(x, y, low, high, count)[1::2]


class Row:
    """A row of MOS PCells between two tie columns. Stripes run to horizontal wires above (top) and below
    (bottom): on each side the first wire is Metal1 and the second Metal2, reached over the first; gate
    wires (g:net) follow on Metal1, reached by poly that passes under the others. A margin leaves room at
    both ends, across which the signal wires run, so that a lone small device offers its drops more than
    one place."""

    def __init__(self, core, kind, pattern, top, bottom, widths=None, margin=0.0):
        self.core, self.kind, self.top, self.bottom = core, kind, top, bottom
        self.widths, self.margin = widths or {}, margin
        self.supply = "vdd" if kind == "pmos" else "vss"
        self.items, x = [], TIE + TIE_SPACE + margin
        for token in pattern:
            dummy = token.startswith("dummy:")
            device = token.split(":")[-1].rstrip("*")
            kind_, w, l, ng, nets = core.size[device]
            assert kind_ == kind, device
            count = ng if token.endswith("*") else 1
            params = {"w": f"{w / ng * count:.6g}u", "l": f"{l:g}u", "ng": str(count)}
            self.items.append({"device": device, "dummy": dummy, "params": params, "x": x, "nets": nets, "finger": w / ng})
            x += core.width(kind, params) + FINGER_SPACE
        self.width = x - FINGER_SPACE + margin + TIE_SPACE + TIE
        self.height = max(item["finger"] for item in self.items)
        self.above = EDGE + sum(width + GAP for _, side, _, width, _ in self.levels() if side == "top") - GAP
        self.below = max(EDGE + sum(width + GAP for _, side, _, width, _ in self.levels() if side == "bottom") - GAP, 0.7)

    def levels(self):
        """(net, side, metal, width, gate) for each wire, from the active edge outward."""
        found = []
        for side, nets in (("top", self.top), ("bottom", self.bottom)):
            for index, net in enumerate(nets):
                gate = net.startswith("g:")
                metal = "M2" if index == 1 and not gate else "M1"
                net = net.removeprefix("g:")
                found.append((net, side, metal, self.widths.get(net, SIGNAL[metal]), gate))
        return found

    def draw(self, x0, y0):
        """Place the row with its left edge at x0 and its active bottom at y0. Returns the wires (net, metal, box)."""
        core, stripes, gates, dummies = self.core, [], [], []
        for item in self.items:
            cell, trans = core.pcell(self.kind, item["params"], x0 + item["x"], y0)
            drain, gate, source = [self.supply] * 3 if item["dummy"] else item["nets"]
            bars, polys = core.geometry(cell, trans, LAYER["M1"]), core.geometry(cell, trans, POLY)
            for index, bar in enumerate(bars):
                net = source if index % 2 == 0 else drain
                core.shapes["M1"].append((bar, net))
                if not item["dummy"]:
                    stripes.append((bar, net))
            if item["dummy"]:
                dummies.append((bars, polys))
            else:
                gates += [(poly, gate) for poly in polys]
        top_edge = y0 + self.height

        # WIRE PLACES
        place, reach = {}, {"top": top_edge + EDGE, "bottom": y0 - EDGE}
        for net, side, metal, width, gate in self.levels():
            if side == "top":
                low, high = reach[side], reach[side] + width
                reach[side] = high + GAP
            else:
                low, high = reach[side] - width, reach[side]
                reach[side] = low - GAP
            place[net, gate] = (side, metal, low, high)
        spans = {}

        def widen(key, left, right):
            old = spans.get(key, (left, right))
            spans[key] = (min(left, old[0]), max(right, old[1]))

        # STRIPES
        for bar, net in stripes:
            side, metal, low, high = place[net, False]
            left, right = um(bar.left), um(bar.right)
            middle, end = (left + right) / 2, um(bar.top if side == "top" else bar.bottom)
            far = high if side == "top" else low
            if metal == "M1":
                core.metal("M1", left, end, right, far, net)
            else:
                inside = end - 0.2 if side == "top" else end + 0.2
                core.stack(middle, inside, "M1", "M2", net)
                left, right = middle - PAD["M1"] / 2, middle + PAD["M1"] / 2
                core.metal("M2", left, inside, right, far, net)
            widen((net, False), left, right)

        # GATES
        for poly, net in gates:
            side, metal, low, high = place[net, True]
            y = (low + high) / 2
            left, right = um(poly.left), um(poly.right)
            if side == "top":
                core.box(POLY, left, um(poly.top) - 0.05, right, y + 0.15)
            else:
                core.box(POLY, left, y - 0.15, right, um(poly.bottom) + 0.05)
            x = (left + right) / 2
            if right - left < 0.3:
                core.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)  # pad: a short gate cannot enclose the contact
            core.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            widen((net, True), x - 0.13, x + 0.13)

        # DUMMIES
        # Gate and stripes of a dummy meet in a strap under the row, which runs out to the nearer tie column.
        low, high = y0 - 0.58, y0 - 0.32
        for bars, polys in dummies:
            for poly in polys:
                core.box(POLY, um(poly.left), low - 0.02, um(poly.right), um(poly.bottom) + 0.05)
                x = (um(poly.left) + um(poly.right)) / 2
                core.box(CONT, x - 0.08, low + 0.05, x + 0.08, low + 0.21)
            for bar in bars:
                core.metal("M1", um(bar.left), high - 0.01, um(bar.right), um(bar.bottom), self.supply)
            left, right = um(bars[0].left), um(bars[-1].right)
            if left - x0 < self.width / 2:
                core.metal("M1", x0 + TIE / 2, low, right, high, self.supply)
            else:
                core.metal("M1", left, low, x0 + self.width - TIE / 2, high, self.supply)

        # WIRES
        wires = []
        for (net, gate), (side, metal, low, high) in place.items():
            if (net, gate) not in spans:
                continue
            left, right = spans[net, gate]
            if net == self.supply and metal == "M1" and not gate:
                left, right = x0 + TIE / 2, x0 + self.width - TIE / 2
            elif gate:
                left, right = left - 0.05, right + 0.05
            if self.margin and net != self.supply:
                left, right = min(left, x0 + TIE + TIE_SPACE), max(right, x0 + self.width - TIE - TIE_SPACE)
            wires.append((net, metal, core.metal(metal, left, low, right, high, net)))

        # IMPLANT
        if self.kind == "pmos":
            first, last = self.items[0], self.items[-1]
            right = x0 + last["x"] + core.width(self.kind, last["params"])
            core.box(PSD, x0 + first["x"] - 0.18, y0 - 0.3, right + 0.18, top_edge + 0.3)
        self.x0 = x0
        return wires

    def ties(self, bottom, top):
        """Metal1 tie columns at both ends, from rail to rail."""
        for x in (self.x0, self.x0 + self.width - TIE):
            self.core.metal("M1", x, bottom, x + TIE, top, self.supply)


class Band:
    """Rows side by side between two tap rails."""

    def __init__(self, core, kind, rows):
        self.core, self.kind, self.rows = core, kind, rows

    def draw(self, x0, x1, y0, rails=(True, True)):
        """Rails from x0 to x1, the lower one's active at y0. Returns the wires, and the rails as (net, box)."""
        core, wires = self.core, []
        supply = "vdd" if self.kind == "pmos" else "vss"
        inner = y0 + 1.0 + RAIL_GAP
        top = inner + max(row.below + row.height + row.above for _, row in self.rows) + RAIL_GAP
        for x, row in self.rows:
            wires += row.draw(x, inner + row.below)
            row.ties(y0 + 0.5, top + 0.5)
        rail_boxes = []
        for y, wanted in zip((y0, top), rails):
            if wanted:
                core.pcell("ntap1" if self.kind == "pmos" else "ptap1", {"w": f"{x1 - x0:.6g}u", "l": "1u"}, x0, y)
                rail_boxes.append(core.metal("M1", x0, y + 0.5 - RAIL / 2, x1, y + 0.5 + RAIL / 2, supply))
        if self.kind == "pmos":
            core.box(NWELL, x0 - 0.5, y0 - 0.5, x1 + 0.5, top + 1.5)
        self.top = top
        return wires, rail_boxes


class Trunks:
    """Each signal net gets one horizontal Metal4 trunk; every wire of the net reaches it by a Metal3 drop."""

    def __init__(self, core):
        self.core, self.pins, self.trunks = core, {}, {}

    def pin(self, net, metal, box):
        self.pins.setdefault(net, []).append((metal, box))

    def route(self, trunks):
        """Drops for every pin, the shortest wires first since they have the fewest places, then the trunks."""
        core, xs = self.core, {net: [] for net in trunks}
        pins = sorted(((net, metal, box) for net in trunks for metal, box in self.pins[net]), key=lambda pin: pin[2].width())
        for net, metal, box in pins:
            y = trunks[net]
            width, count = (OUT, 2) if net == "out" else (PAD["M3"], 1)
            pin_y = um(box.center().y)
            if metal == "M4":
                xs[net].append(um(box.center().x))
                continue
            left, right = um(box.left) + 0.4, um(box.right) - 0.4
            if right < left:
                left = right = um(box.center().x)
            centre = (left + right) / 2
            steps = int((right - left) / 0.25) + 1
            for x in sorted((left + 0.25 * i for i in range(steps)), key=lambda x: abs(x - centre)):
                drop = db.Box(nm(x - width / 2), nm(min(pin_y, y) - width / 2), nm(x + width / 2), nm(max(pin_y, y) + width / 2))
                wanted = core.pads(x, pin_y, metal, "M3", count) + [("M3", drop)] + core.pads(x, y, "M3", "M4", count)
                if all(core.clear(name, shape, net) for name, shape in wanted) and core.room(x, pin_y, metal, "M3", count) \
                        and core.room(x, y, "M3", "M4", count):
                    break
            else:
                raise RuntimeError(f"no room for a drop of {net} from {box}")
            core.stack(x, pin_y, metal, "M3", net, count)
            core.metal("M3", x - width / 2, min(pin_y, y), x + width / 2, max(pin_y, y), net)
            core.stack(x, y, "M3", "M4", net, count)
            xs[net].append(x)
        for net, y in trunks.items():
            half = max(OUT if net == "out" else 0, PAD["M4"]) / 2
            trunk = db.Box(nm(min(xs[net]) - half), nm(y - half), nm(max(xs[net]) + half), nm(y + half))
            if not core.clear("M4", trunk, net):
                raise RuntimeError(f"trunk of {net} at y {y} meets another net")
            core.metal("M4", min(xs[net]) - half, y - half, max(xs[net]) + half, y + half, net)
            self.trunks[net] = (min(xs[net]) - half, y)


def interleave(first, second):
    """Fingers of two matched devices: ABBA groups where the counts are equal, else spread evenly; a dummy at each end."""
    a, b = SIZE[first][3], SIZE[second][3]
    if a == b:
        groups = [first, second, second, first] * (a // 2) + [first, second] * (a % 2)
    else:
        groups, taken = [], {first: 0, second: 0}
        for index in range(a + b):
            share = (index + 1) * a / (a + b)
            device = first if taken[first] < round(share) or taken[second] == b else second
            taken[device] += 1
            groups.append(device)
    return [f"dummy:{first}"] + groups + [f"dummy:{first}"]


def rows(core):
    """The rows of transistors, by band from the top."""
    assert SIZE["XM1A"][3] == SIZE["XM1B"][3] == 4
    pair_a = ["dummy:XM1A", "XM1A", "XM1B", "XM1B", "XM1A", "dummy:XM1A"]
    pair_b = ["dummy:XM1A", "XM1B", "XM1A", "XM1A", "XM1B", "dummy:XM1A"]
    pair_wires = dict(top=["fold_a", "fold"], bottom=["tail", "g:inp", "g:inn"])
    fold, cascode = interleave("XM3A", "XM3B"), interleave("XM4A", "XM4B")
    mirror_cascode, mirror, shift = interleave("XM5A", "XM5B"), interleave("XM6A", "XM6B"), interleave("XMSG", "XMSA")

    # The second pair shares a row with its source switch, whose fingers are the taller. Actives line up at the
    # bottom, so out and the pair's gate wire go below, gate first, where stripes and poly stay short; the supply
    # and the switched source go above.
    return {
        "pmos": [
            Row(core, "pmos", fold, ["fold_a", "fold"], ["vdd", "g:vbp"]),
            Row(core, "pmos", cascode, ["v1", "mirror"], ["fold_a", "fold", "g:vbpc"]),
            Row(core, "pmos", ["XM9*"], ["v2"], ["vdd", "g:vbp"]),
            Row(core, "pmos", ["XM12*", "XM13*", "XMoffm12"], ["out", "m12"], ["vdd", "g:m12", "g:run_on"],
                {"out": POWER, "vdd": POWER}),
            Row(core, "pmos", ["XM13X*", "XMSU*"], ["vdd", "up_rail"], ["g:m12", "out", "g:drive_b"],
                {"out": POWER, "vdd": POWER, "up_rail": POWER}),
        ],
        "n1": [
            Row(core, "nmos", pair_a, **pair_wires),
            Row(core, "nmos", ["XM2*"], ["tail"], ["vss", "g:vbn"]),
            Row(core, "nmos", ["XMd*", "XM10*", "XM11*"], ["v2", "m12"], ["vss", "g:v1", "g:v2"]),
            Row(core, "nmos", ["XM14*", "XMSDm*"], ["vss", "main_down"], ["g:v1", "out", "g:run_on"],
                {"out": POWER, "vss": POWER, "main_down": POWER}),
            Row(core, "nmos", ["XM14X*", "XMSD*"], ["vss", "down_rail"], ["g:v1", "out", "g:drive_on"],
                {"out": POWER, "vss": POWER, "down_rail": POWER}),

            # power-down logic, beside the output rows and under the PMOS logic band
            Row(core, "nmos", ["XMoffv1", "XMoffv2", "XMpark"], ["vss", "v2"], ["v1", "g:en_off", "g:run_off"],
                margin=1.5),
            Row(core, "nmos", ["XMfloorsense", "XMofffloor", "XMfloor"], ["vss", "floor"],
                ["v1", "vdd", "g:v1", "g:en_off", "g:floor"], margin=1.5),
            Row(core, "nmos", ["XMreadycap1", "XMreadycap2", "XMreadycap3", "XMreadycap4", "XMreadyreset", "XMrdyn1", "XMrdyn2",
                               "XMpadb", "XMpadok"], ["vss", "ready"],
                ["ready_b", "ready_ok", "g:ready", "g:en_off", "g:ready_b", "g:ready_ok"], margin=1.5),
            Row(core, "nmos", ["XMrunn1", "XMrunn2", "XMrunn3"], ["vss", "run_mid"],
                ["run_off", "run_on", "g:ready_ok", "g:en_on", "g:run_off"], margin=1.5),
            Row(core, "nmos", ["XMwaitn1", "XMwaitn2", "XMwaitn3"], ["vss", "wait_mid"],
                ["wait_b", "wait", "g:en_on", "g:run_off", "g:wait_b"], margin=1.5),
            Row(core, "nmos", ["XMenn1", "XMenn2", "XMenn3"], ["vss", "en_x"],
                ["en_on", "en_off", "g:en", "g:en_x", "g:en_on"], margin=1.5),
            Row(core, "nmos", ["XMnandn1", "XMnandn2", "XMdrn"], ["vss", "nand_mid"],
                ["drive_n", "drive_on", "g:high_drive", "g:run_on", "g:drive_n"], margin=1.5),
            Row(core, "nmos", ["XMdbn*", "XMdnx"], ["vss", "up_rail"], ["drive_b", "g:drive_on", "g:wait"], margin=1.5),
        ],
        "n2": [
            Row(core, "nmos", pair_b, **pair_wires),
            Row(core, "nmos", mirror_cascode, ["v1", "mirror"], ["cbuf", "lower_b", "g:vbnc"]),
            Row(core, "nmos", shift, ["gate", "cbuf"], ["vss", "g:gate"]),
        ],
        "n3": [
            Row(core, "nmos", mirror, ["cbuf", "lower_b"], ["vss", "g:gate"]),
            Row(core, "nmos", ["XMcm1*", "XMcm2*"], ["cm_top", "cbuf"], ["cm_mid", "g:run_on"]),
        ],
        "logic": [
            Row(core, "pmos", ["XMcmp", "XMfloorsource", "XMreadysource"], ["floor", "ready"],
                ["vdd", "cm_mid", "g:vbp", "g:run_on"], margin=1.5),
            Row(core, "pmos", ["XMrdyp1", "XMrdyp2", "XMrunp3"], ["ready_b", "ready_ok"],
                ["vdd", "run_on", "g:ready", "g:ready_b", "g:run_off"], margin=1.5),
            Row(core, "pmos", ["XMrunp1", "XMrunp2", "XMwaitp1", "XMwaitp2", "XMwaitp3"], ["run_off", "wait_b"],
                ["vdd", "wait", "g:ready_ok", "g:en_on", "g:run_off", "g:wait_b"], margin=1.5),
            Row(core, "pmos", ["XMenp1", "XMenp2", "XMenp3"], ["en_x", "en_on"],
                ["vdd", "en_off", "g:en", "g:en_x", "g:en_on"], margin=1.5),
            Row(core, "pmos", ["XMupm", "XMupx", "XMnandp1", "XMnandp2"], ["main_down", "down_rail"],
                ["vdd", "drive_n", "g:wait_b", "g:high_drive", "g:run_on"], margin=1.5),
            Row(core, "pmos", ["XMdrp*", "XMdbp*"], ["drive_on", "drive_b"], ["vdd", "g:drive_n", "g:drive_on"],
                margin=1.5),
        ],
    }


def serpentine(core, trunks, name, x, y, pitch=3.0, segment=SEGMENT):
    """A resistor as PCell pieces of at most segment side by side, joined end to end on Metal1. Its two
    ends run out 6 um on Metal1 as pins for the trunks."""
    kind, w, l, ng, (first, second) = core.size[name]
    count = math.ceil(l / segment)
    ends = []
    for index in range(count):
        cell, trans = core.pcell("rppd", {"w": f"{w:g}u", "l": f"{l / count:.6g}u", "b": "0"}, x + index * pitch, y)
        ends.append(core.geometry(cell, trans, LAYER["M1"]))
    for index in range(count - 1):
        end = 1 if index % 2 == 0 else 0
        a, b = ends[index][end], ends[index + 1][end]
        core.metal("M1", um(a.left), um(a.bottom), um(b.right), um(a.top), f"{name}_{index}")
    last = ends[-1][0] if count % 2 == 0 else ends[-1][1]
    trunks.pin(first, "M1", core.metal("M1", um(ends[0][0].left) - 6.0, um(ends[0][0].bottom), um(ends[0][0].right), um(ends[0][0].top), first))
    trunks.pin(second, "M1", core.metal("M1", um(last.left), um(last.bottom), um(last.right) + 6.0, um(last.top), second))


def build(layout):
    core = Core(layout)
    trunks = Trunks(core)
    plate, plate_space = SIZE["XCm"][1], 0.6
    buffer = SIZE["XCm"][4][0]  # net of the top plates, joined to the current buffer's source by the Miller switch
    pitch = plate + PLATE_GAP
    width = 4 * plate + 3 * PLATE_GAP + 2 * plate_space
    middle = width / 2

    # MILLER CAPACITOR
    # One Metal5 sheet holds the bottom plates (cmo). The gap between plates keeps their TopMetal1 apart
    # (rule TM1.b), since the PCell's top plate comes within 0.12 um of the MIM edge on some sizes.
    centres = []
    core.metal("M5", 0, 0, width, 2 * plate + PLATE_GAP + 2 * plate_space, "cmo")
    for row in range(2):
        for column in range(4):
            x, y = plate_space + column * pitch, plate_space + row * pitch
            core.pcell("cmim", {"w": f"{plate:g}u", "l": f"{plate:g}u"}, x, y)
            centres.append((x + plate / 2, y + plate / 2))
    core.label("M5", 0.3, 0.3, "cmo")
    for x, y in centres:
        core.cuts("TM1", x, y, 2)
    for row in range(2):
        y = centres[row * 4][1]
        core.metal("TM2", centres[0][0] - 2, y - 2, centres[3][0] + 2, y + 2, buffer)

    # DAMPING AND SHIFT PLATES
    row3 = 2 * plate + PLATE_GAP + 2 * plate_space + 2.0
    damping = SIZE["XC1"][1]
    core.pcell("cmim", {"w": f"{damping:g}u", "l": f"{damping:g}u"}, plate_space, row3 + plate_space)
    damping_centre = (plate_space + damping / 2, row3 + plate_space + damping / 2)
    bypass = SIZE["XCS"][1]
    bypass_x = width - plate_space - bypass
    core.pcell("cmim", {"w": f"{bypass:g}u", "l": f"{bypass:g}u"}, bypass_x, row3 + plate_space)
    bypass_centre = (bypass_x + bypass / 2, row3 + plate_space + bypass / 2)
    core.shapes["M5"].append((db.Box(nm(0.0), nm(row3), nm(damping + 1.2), nm(row3 + damping + 1.2)), "vss"))
    core.shapes["M5"].append((db.Box(nm(bypass_x - 0.6), nm(row3), nm(width), nm(row3 + bypass + 1.2)), "gate"))
    core.cuts("TM1", *damping_centre, 2)
    core.cuts("TM1", *bypass_centre, 2)

    # LANDINGS
    # Top plates are joined on TopMetal2 through TopVia2, so no TopMetal1 crosses a MIM edge (rule MIM.e).
    # Each comes down beside the plates onto its Metal4 trunk.
    landing = row3 + damping + 1.2 + 3.0
    trunk_y = {buffer: landing, "v1r": landing + 3.0, "mirror": landing + 6.0, "gate": landing + 9.0}
    core.metal("TM2", middle - 2, centres[0][1] - 2, middle + 2, trunk_y[buffer] + 1, buffer)
    core.stack(middle, trunk_y[buffer], "M4", "TM2", buffer)
    trunks.pin(buffer, "M4", db.Box(nm(middle), nm(trunk_y[buffer]), nm(middle), nm(trunk_y[buffer])))
    x, y = damping_centre
    core.metal("TM2", x - 2, y - 2, x + 2, trunk_y["v1r"] + 1, "v1r")
    core.stack(x, trunk_y["v1r"], "M4", "TM2", "v1r")
    trunks.pin("v1r", "M4", db.Box(nm(x), nm(trunk_y["v1r"]), nm(x), nm(trunk_y["v1r"])))
    x, y = bypass_centre
    core.metal("TM2", x - 2, y - 2, x + 2, trunk_y["mirror"] + 1, "mirror")
    core.stack(x, trunk_y["mirror"], "M4", "TM2", "mirror")
    trunks.pin("mirror", "M4", db.Box(nm(x), nm(trunk_y["mirror"]), nm(x), nm(trunk_y["mirror"])))
    x = bypass_x + 4.0
    core.metal("M5", x - 1, row3 + bypass + 1.0, x + 1, trunk_y["gate"] + 0.5, "gate")
    core.stack(x, trunk_y["gate"], "M4", "M5", "gate")
    trunks.pin("gate", "M4", db.Box(nm(x), nm(trunk_y["gate"]), nm(x), nm(trunk_y["gate"])))

    # RESISTORS
    serpentine(core, trunks, "XR1", damping + 8.0, row3 + 20.0)
    serpentine(core, trunks, "XRS", bypass_x - 9.0 - 3.0 * math.ceil(SIZE["XRS"][2] / SEGMENT), row3 + 5.0)

    # TRANSISTORS
    # Bands from the bottom: the NMOS mirror, the input pair with the cascodes, then the PMOS band, and above it the
    # PMOS half of the power-down logic, which shares the PMOS band's upper tap rail and well.
    by_band = rows(core)
    y = trunk_y["gate"] + 2.5
    bands = []
    for name in ("n3", "n2", "n1"):
        band_rows = by_band[name]
        x, placed = 2.0, []
        for row in band_rows:
            placed.append((x, row))
            x += row.width + BLOCK_SPACE
        bands.append((name, Band(core, "nmos", placed)))
    pmos_rows = by_band["pmos"]
    x, placed = 2.0, []
    for row in pmos_rows:
        placed.append((x, row))
        x += row.width + BLOCK_SPACE
    bands.append(("pmos", Band(core, "pmos", placed)))
    # The logic rows keep to the right, above the NMOS logic rows and beside the vdd spine.
    x = width + 2.0 - sum(row.width + BLOCK_SPACE for row in by_band["logic"])
    placed = []
    for row in by_band["logic"]:
        placed.append((x, row))
        x += row.width + BLOCK_SPACE
    bands.append(("logic", Band(core, "pmos", placed)))

    wires, rail_list, far_drains = [], [], []
    for index, (name, band) in enumerate(bands):
        if name == "pmos":
            y += 3.0
        found, boxes = band.draw(-4.0 if band.kind != "pmos" else 0.0, width if band.kind != "pmos" else width + 4.0, y,
                                 rails=(index == 0 or name == "pmos", True))
        far_drains += [box for net, _, box in found if band.kind == "nmos" and net == "vdd"]
        wires += found
        rail_list += [(band.kind, box) for box in boxes]
        y = band.top

    # SUPPLIES
    vss_spine = (-4.0, -4.0 + SPINE)
    vdd_spine = (width + 4.0 - SPINE, width + 4.0)
    nmos_rails = [box for kind, box in rail_list if kind == "nmos"]
    pmos_rails = [box for kind, box in rail_list if kind == "pmos"]
    damping_tab = row3 + plate_space + damping / 2
    core.metal("M2", *vss_spine[:1], damping_tab - 1.5, vss_spine[1], um(max(box.top for box in nmos_rails)), "vss")
    core.metal("M2", vdd_spine[0], um(min(box.bottom for box in pmos_rails)), vdd_spine[1], um(max(box.top for box in pmos_rails)), "vdd")
    for box in nmos_rails:
        core.stack(sum(vss_spine) / 2, um(box.center().y), "M1", "M2", "vss", 2)
    for box in pmos_rails:
        core.stack(sum(vdd_spine) / 2, um(box.center().y), "M1", "M2", "vdd", 2)
    core.metal("M5", vss_spine[0], damping_tab - 1.0, 0.6, damping_tab + 1.0, "vss")
    core.stack(sum(vss_spine) / 2, damping_tab, "M2", "M5", "vss", 2)
    core.label("M2", sum(vss_spine) / 2, damping_tab + 2.0, "vss")
    core.label("M2", sum(vdd_spine) / 2, um(pmos_rails[0].center().y), "vdd")

    # A drain on the far supply, such as XMfloor's on vdd, reaches its spine over a trunk of its own.
    if far_drains:
        trunks.pin("vdd", "M2", db.Box(nm(vdd_spine[0]), pmos_rails[0].bottom, nm(vdd_spine[1]), pmos_rails[0].top))
        for box in far_drains:
            trunks.pin("vdd", "M2", box)

    # SIGNALS
    # A net drawn as one wire, such as a switched source beside its pair, gets no trunk unless it is a port or
    # comes down from the plates.
    ports = ("inp", "inn", "out", "vbn", "vbp", "vbpc", "vbnc", "high_drive", "en")
    probes = ("cm_top", "cm_mid", "run_on", "run_off", "run_mid", "wait", "wait_b", "wait_mid", "ready", "ready_b",
              "ready_ok", "en_x", "en_on", "en_off", "floor", "main_down", "nand_mid", "drive_n", "drive_on", "drive_b")
    counts = collections.Counter(net for net, _, _ in wires)
    for net, metal, box in wires:
        if net not in ("vdd", "vss") and (counts[net] > 1 or net in ports or net in trunk_y):
            trunks.pin(net, metal, box)

    # TRUNK PLACES
    # The out trunk keeps a free slot on each side: it runs beside the next trunks for most of the core's width,
    # and 9 fF from out onto v2 at the 1.5 um pitch cost the inner loop a degree.
    def apart(first, second):
        return 3.0 if "out" in (first, second) else 1.5

    order = sorted((net for net in trunks.pins if net not in trunk_y),
                   key=lambda net: sum(um(box.center().y) for _, box in trunks.pins[net]) / len(trunks.pins[net]))
    for net in order:
        want = sum(um(box.center().y) for _, box in trunks.pins[net]) / len(trunks.pins[net])
        slots = sorted((trunk_y["gate"] + 2.0 + 1.5 * i for i in range(200)), key=lambda value: abs(value - want))
        trunk_y[net] = next(value for value in slots
                            if all(abs(value - y) >= apart(net, other) for other, y in trunk_y.items()))
    trunks.route(trunk_y)

    # PORTS
    # A port's label sits at the left end of its trunk, which stays free on Metal4 out to the cell's left edge.
    for net in ports:
        x, y = trunks.trunks[net]
        core.label("M4", x + 0.2, y, net)

    # PROBES
    # Benches read these nets by name in the extracted netlist, so each carries its label: on the trunk, or on the
    # one wire of a net that has none.
    for net in probes:
        if net in trunks.trunks:
            x, y = trunks.trunks[net]
            core.label("M4", x + 0.2, y, net)
            continue
        metal, box = next((metal, box) for wire_net, metal, box in wires if wire_net == net)
        core.label(metal, um(box.center().x), um(box.center().y), net)
    return core


def main(argv, draw=None, script="kutvane_core.py"):
    """Draws one cell (the core unless draw is given) into the GDS that argv names."""
    if len(argv) != 2:
        print(f"usage: {script} OUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    (draw or build)(layout)
    layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
