"""Latch-up tie distance (LU.b) and wide-line spacing on an SG13G2 layout."""
import argparse
import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LAYERS
# Drawing purposes as the kit's KLayout technology names them (SG13G2 layer properties)
ACTIVE = (1, 0)              # Activ
N_IMPLANT_BLOCK = (7, 21)    # nSD, block
P_IMPLANT = (14, 0)          # pSD
NWELL = (31, 0)              # NWell
PWELL_BLOCK = (46, 21)       # PWell, block
METAL1 = (8, 0)              # Metal1
METAL2 = (10, 0)             # Metal2
METAL3 = (30, 0)             # Metal3
METAL4 = (50, 0)             # Metal4
METAL5 = (67, 0)             # Metal5
TOP_METAL2 = (134, 0)        # TopMetal2

# LATCH-UP
# SG13G2 Layout Rules, 7.2
TIE_DISTANCE_UM = 20.0
# The tie's reach is a 64-gon drawn inside the true circle with its vertices on the circle, so
# distances along x and y are exact and diagonal ones are judged up to 24 nm short.
CIRCLE_VERTICES = 64

# WIDE-LINE SPACING
# SG13G2 Layout Rules, 5.16, 5.17 and 5.25
# rule, layer name, layer, line wider than (um), run longer than (um), least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", METAL2, 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", METAL3, 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", METAL4, 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", METAL5, 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", TOP_METAL2, 5.0, 50.0, 5.00),
]

# Every layer that a rule measures must hold shapes, unless the caller names it as not drawn
MEASURED = {"Activ": ACTIVE, **{name: layer for _, name, layer, *_ in WIDE_RULES}}


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} can't be read: {error}") from None
    if not layout.has_cell(top_name):
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path} has no cell {top_name} (top cells: {names})")
    return layout, layout.cell(top_name)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def check_layers(layout, top, absent):
    unknown = sorted(set(absent) - set(MEASURED))
    if unknown:
        raise LayoutError(f"unknown layer {', '.join(unknown)}; the measured layers are {', '.join(MEASURED)}")
    for name, layer in MEASURED.items():
        empty = region(layout, top, layer).is_empty()
        if name in absent and not empty:
            raise LayoutError(f"{name} ({layer[0]}/{layer[1]}) is named as not drawn, but {top.name} draws it")
        if name not in absent and empty:
            raise LayoutError(f"{name} ({layer[0]}/{layer[1]}) is empty in {top.name}; "
                              f"name it with --absent if the layout draws none")


def place(box, dbu):
    return (f"x {box.left * dbu:.3f} to {box.right * dbu:.3f}, "
            f"y {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um")


# LU.B

def tie_reach(ties, dbu):
    radius = TIE_DISTANCE_UM / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
              for k in range(CIRCLE_VERTICES)]
    return ties.minkowski_sum(db.Polygon(points))


def check_latchup(layout, top):
    dbu = layout.dbu
    active = region(layout, top, ACTIVE)
    p_implant = region(layout, top, P_IMPLANT)
    outside_substrate = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)

    n_active = (active - p_implant - region(layout, top, N_IMPLANT_BLOCK)) - outside_substrate
    if n_active.is_empty():
        print("LU.b: no N+ active outside NWell")
        print("LU.b violations = 0")
        return 0
    if p_implant.is_empty():
        raise LayoutError("N+ active is drawn but pSD (14/0) is empty, so no substrate tie can be told apart")

    ties = (active & p_implant) - outside_substrate
    far = n_active - tie_reach(ties, dbu) if not ties.is_empty() else n_active.dup()
    far.merge()
    for polygon in far.each():
        print(f"LU.b: N+ active {polygon.area() * dbu * dbu:.3f} um2 lies more than "
              f"{TIE_DISTANCE_UM:g} um from a substrate tie, {place(polygon.bbox(), dbu)}")
    print(f"LU.b violations = {far.count()} ({n_active.count()} N+ areas, {ties.count()} ties)")
    return far.count()


# WIDE-LINE SPACING

def run_length(pair):
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length
    ends = sorted(((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy) for point in (second.p1, second.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def check_wide_rule(layout, top, rule, layer_name, layer, width_um, run_um, space_um):
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        print(f"{rule}: {layer_name} not drawn")
        print(f"{rule} violations = 0")
        return 0

    # The kit's own deck finds the wide part of a line by an opening of half the width
    half_width = round(width_um / 2 / dbu)
    wide = metal.sized(-half_width).sized(half_width) & metal
    # Projection at least run + 1 grid step: the rule applies above the run, not at it
    pairs = metal.separation_check(wide, round(space_um / dbu), False, db.Metrics.Euclidian, None,
                                   round(run_um / dbu) + 1, None)

    markers = db.Region([pair.polygon(1) for pair in pairs.each()])
    markers.merge()
    for marker in markers.each():
        inside = [pair for pair in pairs.each() if pair.bbox().enlarged(1, 1).overlaps(marker.bbox())]
        space = min(pair.distance() for pair in inside) * dbu
        run = max(run_length(pair) for pair in inside) * dbu
        extent = db.Box()
        for pair in inside:
            extent += pair.bbox()
        print(f"{rule}: {layer_name} space {space:.3f} um < {space_um:.2f} um beside a line wider than "
              f"{width_um:g} um, run {run:.3f} um, {place(extent, dbu)}")
    print(f"{rule} violations = {markers.count()}")
    return markers.count()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=pathlib.Path, default=ROOT / "build" / "gds" / "vco_core.gds")
    parser.add_argument("top", nargs="?", default="vco_core")
    parser.add_argument("--absent", action="append", default=[], metavar="LAYER",
                        help=f"a measured layer that the layout draws nothing on ({', '.join(MEASURED)})")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
        top.flatten(True)
        check_layers(layout, top, arguments.absent)
        violations = check_latchup(layout, top)
        for rule in WIDE_RULES:
            violations += check_wide_rule(layout, top, *rule)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"violations = {violations} in {arguments.top}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
