"""The Kutvane macro: the drawn bias and core placed and joined as the top cell kutvane, and its LEF abstract."""

import collections
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kutvane_core import LAYER, METALS, PAD, SPACE, SPINE, Core, nm, um  # noqa: E402

TOP, CORE, BIAS = "kutvane", "kutvane_core", "kutvane_bias"

# PORTS
# In the .subckt line's order (spice/kutvane.spice), with their LEF direction and use.
PORTS = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "ref": ("INPUT", "SIGNAL"),
         "sense": ("INPUT", "SIGNAL"), "out": ("OUTPUT", "SIGNAL"), "high_drive": ("INPUT", "SIGNAL"),
         "en": ("INPUT", "SIGNAL")}
BIAS_LINES = ("vbn", "vbp", "vbpc", "vbnc")
JOINED = (*BIAS_LINES, "en")  # run across the gap from the core's trunk to the bias's pin
LEFT_PORTS = {"ref": "inp", "sense": "inn", "high_drive": "high_drive", "en": "en", "out": "out"}  # pins on the left edge

# LAYERS
PIN, LABEL = 2, 25  # datatypes of a metal's pin shapes and labels
LEF_LAYER = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5", "TM1": "TopMetal1",
             "TM2": "TopMetal2"}
LEF_SPACE = {"M1": 0.18, "M2": 0.21, "M3": 0.21, "M4": 0.21, "M5": 0.21, "TM1": 1.64, "TM2": 2.0}  # kit's tech LEF

# PLACES, in um
GAP = 10.0  # from the core's box to the bias's
JOG_EDGE, JOG_PITCH = 2.0, 1.5  # first jog column from the core's box, and the columns' pitch
STRIP_SPACE = 1.0  # from the lower of the two cells to the vss strip
PIN_LENGTH = 2.0  # of a pin along its wire, from the macro's edge
GRID = 0.005  # the kit's manufacturing grid

# WIRE WIDTHS
# The output slews 500 pF to 2 nF, so out and the supplies carry up to about 2 mA (vdd also the idle current).
# Supplies get SPINE (2 um) of Metal2, 4 mA at 2 mA/um, as the cells' spines; out keeps its trunk's 1 um of Metal4,
# 2 mA. The bias lines carry no DC current and keep their trunks' and pins' widths, the jogs PAD["M3"]. The cmo
# tie carries only the Miller current, tens of uA, on a column of PAD["M5"].
SUPPLY = SPINE
LINE = PAD["M3"]
TIE = PAD["M5"]


class MacroError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def at(box):
    return f"({um(box.left):g}, {um(box.bottom):g}; {um(box.right):g}, {um(box.top):g})"


def read_cell(layout, path, name):
    """Reads the GDS at path into layout, renaming cells whose names are taken, and returns the cell called name."""
    if not os.path.isfile(path):
        raise MacroError(f"no GDS at {path}")
    own = db.Layout()
    own.read(path)
    if abs(own.dbu - layout.dbu) > 1e-9:
        raise MacroError(f"{path} has a database unit of {own.dbu} um, not {layout.dbu}")
    if not own.has_cell(name):
        raise MacroError(f"{path} holds no cell {name}")
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    layout.read(path, options)
    return layout.cell(name)


def labels(cell, trans=db.Trans()):
    """{text: [(metal, point)]} of the labels in cell itself on a metal's label layer, moved by trans."""
    layout, found = cell.layout(), {}
    for name in METALS:
        index = layout.find_layer(db.LayerInfo(LAYER[name][0], LABEL))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((name, trans * shape.text.trans.disp.to_p()))
    return found


def thin(x1, y1, x2, y2):
    return db.Region(db.Box(x1, y1, x2, y2))


def run_at_y(polygon, point, y):
    """(left, right) in nm of the polygon's run along the line at y (nm) through point.x."""
    for piece in (db.Region(polygon) & thin(polygon.bbox().left - 1, y, polygon.bbox().right + 1, y + 1)).merged().each():
        if piece.bbox().left <= point.x <= piece.bbox().right:
            return piece.bbox().left, piece.bbox().right
    raise MacroError(f"the polygon at {at(polygon.bbox())} has no run at y {um(y):g} through x {um(point.x):g}")


def run_at_x(polygon, point, x):
    """(bottom, top) in nm of the polygon's run along the line at x (nm) through point.y."""
    for piece in (db.Region(polygon) & thin(x, polygon.bbox().bottom - 1, x + 1, polygon.bbox().top + 1)).merged().each():
        if piece.bbox().bottom <= point.y <= piece.bbox().top:
            return piece.bbox().bottom, piece.bbox().top
    raise MacroError(f"the polygon at {at(polygon.bbox())} has no run at x {um(x):g} through y {um(point.y):g}")


Horizontal = collections.namedtuple("Horizontal", "y width left right")  # um
Vertical = collections.namedtuple("Vertical", "bottom top low high")  # um; low and high: (left, right) at each end
Line = collections.namedtuple("Line", "core_y core_width core_right bias_y bias_width bias_left")  # um


class Piece:
    """A labelled wire of a placed cell: the merged polygon under its label, on the label's metal."""

    def __init__(self, point, polygon):
        self.point, self.polygon = point, polygon

    def horizontal(self):
        """The horizontal wire through the label: its centre line and width there, and its run along that line."""
        bottom, top = run_at_x(self.polygon, self.point, self.point.x)
        left, right = run_at_y(self.polygon, self.point, (bottom + top) // 2)
        return Horizontal(um(bottom + top) / 2, um(top - bottom), um(left), um(right))

    def vertical(self):
        """The vertical wire through the label: its run along x, and its sides at each end."""
        bottom, top = run_at_x(self.polygon, self.point, self.point.x)
        low = run_at_y(self.polygon, self.point, bottom + 1)
        high = run_at_y(self.polygon, self.point, top - 2)
        return Vertical(um(bottom), um(top), (um(low[0]), um(low[1])), (um(high[0]), um(high[1])))


class Macro:
    """The top cell with the two cells placed and joined."""

    def __init__(self, core_path, bias_path):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        core = read_cell(self.layout, core_path, CORE)
        bias = read_cell(self.layout, bias_path, BIAS)
        self.draw = Core(self.layout, TOP)
        self.top = self.draw.top

        # PLACEMENT
        # The core stays where its script drew it; everything is moved to the macro's lower-left corner at the end.
        core_box, bias_box = core.bbox(), bias.bbox()
        dx = nm(snap(um(core_box.right) + GAP - um(bias_box.left)))
        dy = nm(snap(um(core_box.bottom - bias_box.bottom)))
        self.place = {CORE: db.Trans(), BIAS: db.Trans(dx, dy)}
        self.cells = {CORE: core, BIAS: bias}
        for name, trans in self.place.items():
            self.top.insert(db.CellInstArray(self.cells[name].cell_index(), trans))
        self.boxes = {name: self.cells[name].bbox().transformed(trans) for name, trans in self.place.items()}

        # PIECES
        self.labels = {name: labels(cell, self.place[name]) for name, cell in self.cells.items()}
        self.metal = {}
        for name in METALS:
            index = self.layout.find_layer(db.LayerInfo(*LAYER[name]))
            self.metal[name] = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index)).merged()

    # LABELS AND PIECES
    def places(self, cell, text):
        found = self.labels[cell].get(text)
        if not found:
            raise MacroError(f"{cell} has no label {text} on a metal's label layer ({LABEL})")
        return found

    def piece(self, cell, text):
        metal, point = self.places(cell, text)[0]
        for polygon in self.metal[metal].each():
            if polygon.inside(point) or any(edge.contains(point) for edge in polygon.each_edge()):
                return Piece(point, polygon)
        raise MacroError(f"no {metal} polygon under the label {text} of {cell}")

    # DRAWING
    def wire(self, net, name, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.draw.metal(name, um(box.left), um(box.bottom), um(box.right), um(box.top), net)
        return box

    def pin(self, port, name, box):
        """The pin shape of port over its wire, with the port's label at its centre."""
        self.top.shapes(self.layout.layer(LAYER[name][0], PIN)).insert(box)
        self.draw.label(name, um(box.center().x), um(box.center().y), port)

    # ROUTES
    def build(self):
        core_box, bias_box = self.boxes[CORE], self.boxes[BIAS]
        bottom = min(um(core_box.bottom), um(bias_box.bottom)) - STRIP_SPACE
        top = max(um(core_box.top), um(bias_box.top))

        # CMO TIE
        # The column keeps Metal5's space from the core's box, so from all of the core's metal.
        out_y = self.piece(CORE, "out").horizontal().y
        column = snap(um(core_box.left) - SPACE["M5"] - TIE / 2)
        left = snap(column - TIE / 2)  # the macro's left edge
        sheet = self.piece(CORE, "cmo").vertical()
        tie_y = snap(sheet.top - TIE / 2 - 0.5)
        stub = db.Box(nm(column - TIE / 2), nm(tie_y - TIE / 2), nm(sheet.low[0] + TIE), nm(tie_y + TIE / 2))

        # LEFT PORTS
        for port, text in LEFT_PORTS.items():
            trunk = self.piece(CORE, text).horizontal()
            box = self.wire(port, "M4", left, trunk.y - trunk.width / 2, trunk.left + trunk.width, trunk.y + trunk.width / 2)
            self.pin(port, "M4", db.Box(box.left, box.bottom, box.left + nm(PIN_LENGTH), box.top))
        self.draw.stack(column, out_y, "M4", "M5", "out")
        self.wire("out", "M5", column - TIE / 2, tie_y - TIE / 2, column + TIE / 2, out_y + TIE / 2)
        self.wire("out", "M5", um(stub.left), um(stub.bottom), um(stub.right), um(stub.top))

        # VSS
        strip = (bottom - SUPPLY, bottom)
        spines = {cell: self.piece(cell, "vss").vertical() for cell in (CORE, BIAS)}
        for (x1, x2), spine_bottom in ((spine.low, spine.bottom) for spine in spines.values()):
            self.wire("vss", "M2", x1, strip[0], x2, spine_bottom + (x2 - x1))  # from the strip's bottom into the spine
        box = self.wire("vss", "M2", spines[CORE].low[0], strip[0], spines[BIAS].low[1], strip[1])
        self.pin("vss", "M2", box)

        # VDD
        core_vdd, bias_vdd = self.piece(CORE, "vdd").vertical(), self.piece(BIAS, "vdd").vertical()
        middle = snap((um(core_box.right) + um(bias_box.left)) / 2)
        spine = (middle - SUPPLY / 2, middle + SUPPLY / 2)
        self.wire("vdd", "M2", spine[0], min(core_vdd.top, bias_vdd.top) - SUPPLY, spine[1], top)
        self.wire("vdd", "M2", core_vdd.high[0], core_vdd.top - SUPPLY, spine[1], core_vdd.top)  # stubs at the tops
        self.wire("vdd", "M2", spine[0], bias_vdd.top - SUPPLY, bias_vdd.high[1], bias_vdd.top)
        self.pin("vdd", "M2", db.Box(nm(spine[0]), nm(top - PIN_LENGTH), nm(spine[1]), nm(top)))

        # BIAS LINES AND EN
        lines = {}
        for line in JOINED:
            trunk, pin = self.piece(CORE, line).horizontal(), self.piece(BIAS, line).horizontal()
            lines[line] = Line(trunk.y, trunk.width, trunk.right, pin.y, pin.width, pin.left)
        for index, line in enumerate(self.jog_order(lines)):
            core_y, core_width, core_right, bias_y, bias_width, bias_left = lines[line]
            x = snap(um(core_box.right) + JOG_EDGE + index * JOG_PITCH)
            self.wire(line, "M4", core_right - core_width, core_y - core_width / 2, x + LINE / 2, core_y + core_width / 2)
            if nm(core_y) != nm(bias_y):
                self.draw.stack(x, core_y, "M3", "M4", line)
                self.draw.stack(x, bias_y, "M3", "M4", line)
                self.wire(line, "M3", x - LINE / 2, core_y, x + LINE / 2, bias_y)
            self.wire(line, "M4", x - LINE / 2, bias_y - bias_width / 2, bias_left + bias_width, bias_y + bias_width / 2)
        self.move()

    def jog_order(self, lines):
        """The lines from the core's side of the gap to the bias's. Where a line's run from the core and another's
        run into the bias would come within spacing of each other, the first takes the column nearer the core."""
        after = {line: set() for line in lines}
        for first, one in lines.items():
            for second, other in lines.items():
                reach = (max(one.core_width, LINE) + max(other.bias_width, LINE)) / 2 + SPACE["M4"]
                if first != second and abs(one.core_y - other.bias_y) < reach:
                    after[second].add(first)
        order, left = [], sorted(lines, key=lambda line: -lines[line].core_y)
        while left:
            ready = [line for line in left if not after[line] - set(order)]
            if not ready:
                raise MacroError(f"the bias lines {', '.join(left)} each pass another's pin: no order of jog columns serves")
            order.append(ready[0])
            left.remove(ready[0])
        return order

    def move(self):
        """Moves everything so that the macro's lower-left corner is at the origin."""
        box = self.top.bbox()
        if box.left % nm(GRID) or box.bottom % nm(GRID):
            raise MacroError(f"the macro's corner ({um(box.left):g}, {um(box.bottom):g}) is off the {GRID} um grid")
        self.top.transform(db.Trans(-box.left, -box.bottom))

    def write(self, path):
        self.layout.write(path)


# ABSTRACT

def lef(gds, path):
    """Writes the LEF abstract of the top cell in gds: each pin from the top cell's pin shapes and the label in it, and
    on every metal an obstruction over the whole outline, less each pin and its space, but over any other metal
    there. The outline, not the metal's extent: where a metal is drawn only in part of the macro, a router must
    still keep its wires off the analog nets below."""
    if not os.path.isfile(gds):
        raise MacroError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(TOP):
        raise MacroError(f"{gds} holds no cell {TOP}")
    top = layout.cell(TOP)
    box = top.bbox()
    if box.left or box.bottom:
        raise MacroError(f"{TOP}'s lower-left corner is at ({um(box.left):g}, {um(box.bottom):g}), not at the origin")

    def value(number):
        return f"{number * layout.dbu:.3f}".rstrip("0").rstrip(".")

    def rect(shape):
        return f"RECT {value(shape.left)} {value(shape.bottom)} {value(shape.right)} {value(shape.top)} ;"

    def region(number, datatype, recursive=True):
        index = layout.find_layer(db.LayerInfo(number, datatype))
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index) if recursive else top.shapes(index))

    pins, texts = {}, labels(top)
    for name in METALS:
        for shape in region(LAYER[name][0], PIN, False).each():
            named = {text for text, places in texts.items() for metal, point in places
                     if metal == name and shape.bbox().contains(point)}
            if len(named) != 1:
                raise MacroError(f"the {name} pin shape at {at(shape.bbox())} holds {len(named)} port labels")
            pins.setdefault(named.pop(), []).append((name, shape.bbox()))
    missing = [port for port in PORTS if port not in pins]
    if missing:
        raise MacroError(f"{gds} has no pin shape for {', '.join(missing)}")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {TOP}", "  CLASS BLOCK ;",
             f"  FOREIGN {TOP} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {value(box.width())} BY {value(box.height())} ;",
             "  SYMMETRY X Y ;"]
    for port in [*PORTS, *sorted(set(pins) - set(PORTS))]:
        direction, use = PORTS.get(port, ("INOUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in METALS:
            shapes = [shape for metal, shape in pins[port] if metal == name]
            if shapes:
                lines.append(f"      LAYER {LEF_LAYER[name]} ;")
                lines += [f"        {rect(shape)}" for shape in sorted(shapes, key=lambda shape: (shape.left, shape.bottom))]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name in METALS:
        metal = region(*LAYER[name]).merged()
        own = db.Region([shape for port in pins.values() for metal_name, shape in port if metal_name == name])
        keep_out = own.sized(int(round(LEF_SPACE[name] / layout.dbu)))
        cover = (db.Region(box) - keep_out) + ((metal & keep_out) - own)
        rects = cover.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        lines.append(f"    LAYER {LEF_LAYER[name]} ;")
        for polygon in sorted(rects.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
            if not polygon.is_box():
                raise MacroError(f"the obstruction on {name} at {at(polygon.bbox())} is no rectangle")
            lines.append(f"      {rect(polygon.bbox())}")
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "--lef":
            lef(argv[2], argv[3])
            return 0
        if len(argv) != 4 or argv[1].startswith("-"):
            print("usage: kutvane.py CORE.gds BIAS.gds OUT.gds | kutvane.py --lef MACRO.gds OUT.lef", file=sys.stderr)
            return 2
        macro = Macro(argv[1], argv[2])
        macro.build()
        macro.write(argv[3])
    except (MacroError, RuntimeError) as error:  # KLayout raises RuntimeError on a file it cannot read
        print(f"kutvane.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
