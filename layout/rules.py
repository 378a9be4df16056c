"""Own measurement of two kit rules on a drawn layout: substrate tie reach (LU.b) and the space beside wide metal."""

import math
import os
import sys

import klayout.db as db

TOP = "kutvane"  # the macro; a GDS with one top cell is measured whatever its name

# LAYERS
ACTIV, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (6, 0), (7, 21), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# WIDE-LINE RULES
# (width above, run above, space) in um. The 0.6 um case holds on Metal1 as well (M1.f). Spaces are measured
# exactly, to the database unit (1 nm in the drawn cells).
WIDE = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
SEARCH = 2.0  # um beyond each rule's space within which a neighbour is looked for

# TIE REACH
# The reach is bisected down to STEP. Ties are grown by an inscribed polygon of SIDES sides, so the figure reads
# at most STEP plus 0.03 % above the true farthest distance and never below it.
STEP = 0.05
SIDES = 128


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    named = [cell for cell in tops if cell.name == TOP]
    if named:
        return layout, named[0]
    if len(tops) == 1:
        return layout, tops[0]
    if not tops:
        raise RuleError(f"{path} has no top cell")
    raise RuleError(f"{path} has {len(tops)} top cells and none is {TOP}")


class Shapes:
    """Merged, flattened shapes of the top cell by layer, with distances in database units."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu

    def units(self, value):
        return int(round(value / self.dbu))

    def region(self, name, spec, required=True):
        index = self.layout.find_layer(db.LayerInfo(*spec))
        found = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        if required and found.is_empty():
            raise RuleError(f"no shapes on {name} ({spec[0]}/{spec[1]}) under {self.top.name}")
        return found.merged()


def disk(radius):
    """A polygon inside the circle of this radius, vertices rounded toward the centre."""
    points = []
    for i in range(SIDES):
        angle = 2 * math.pi * i / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_reach(shapes):
    """Farthest distance in um from any point of N+ active outside NWell to contacted P+ active outside NWell."""
    active = shapes.region("Activ", ACTIV)
    p_select = shapes.region("pSD", PSD)
    well = shapes.region("NWell", NWELL)
    contacts = shapes.region("Cont", CONT)
    block = shapes.region("nSD:block", NSD_BLOCK, required=False)

    n_plus = active - p_select - block - well
    ties = ((active & p_select) - well).interacting(contacts)
    if n_plus.is_empty():
        raise RuleError("no N+ active outside NWell")
    if ties.is_empty():
        raise RuleError("N+ active outside NWell but no substrate tie")

    # BISECTION
    step = max(shapes.units(STEP), 1)
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, 2 * int(math.hypot(box.width(), box.height())) + step
    while high - low > step:
        middle = (low + high) // 2
        if (n_plus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle

    # FARTHEST PART
    farthest = next((n_plus - ties.minkowski_sum(disk(max(low, 1)))).each(), None)
    if farthest is not None:
        spot = farthest.bbox().center()
        print(f"rules.py: farthest N+ from a tie near ({spot.x * shapes.dbu:.2f}, {spot.y * shapes.dbu:.2f}) um",
              file=sys.stderr)
    return high * shapes.dbu


def wide_space(shapes):
    """Smallest space beside a wide line less the rule's space, in um, with where it is."""
    worst = None
    for name, spec in METALS.items():
        metal = shapes.region(name, spec)
        edges = metal.edges()
        for width, run, space in WIDE[name]:
            # A line exactly at the threshold shrinks to nothing, so only wider parts are left.
            half = shapes.units(width / 2)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            # Only the sides of a wide part that are metal edges count; where the opening cut a narrow
            # branch off, the cut runs through metal and faces nothing.
            sides = wide.edges() & edges
            pairs = sides.separation_check(edges, shapes.units(space + SEARCH), False, db.Metrics.Projection,
                                           None, shapes.units(run) + 1, None)
            for pair in pairs.each():
                margin = pair.distance() * shapes.dbu - space
                if worst is None or margin < worst[0]:
                    worst = (margin, name, width, space, pair.bbox().center())
    if worst is None:
        print(f"rules.py: no wide line has a neighbour within {SEARCH} um beyond its rule; "
              f"the figure {SEARCH} is a lower bound", file=sys.stderr)
        return SEARCH
    margin, name, width, space, spot = worst
    print(f"rules.py: smallest space beside a wide line on {name} (wider than {width} um): {margin + space:.3f} um "
          f"against {space} um near ({spot.x * shapes.dbu:.3f}, {spot.y * shapes.dbu:.3f}) um", file=sys.stderr)
    return margin


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py MACRO.gds", file=sys.stderr)
        return 2
    try:
        shapes = Shapes(*load(argv[1]))
        reach = tie_reach(shapes)
        margin = wide_space(shapes)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    print(f"lu_b_max_um = {reach:.3f}")
    print(f"wide_space_margin_um = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
