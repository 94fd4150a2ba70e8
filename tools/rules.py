# ------------------------------------------------------------------
# rules.py  own measure of LU.b and wide-metal spacing
# ------------------------------------------------------------------
# $PYTHON_EXE tools/rules.py GDS [--cell TOP] [--ground vss]
#
# Exit status: 0 when both rules hold, 1 when one is broken, 2 when the
# GDS cannot be read or has no single top cell.

import argparse
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------
# Layers of SG13G2 (GDS layer, datatype)
# ------------------------------------------------------------------
ACTIV      = (1, 0)
GATPOLY    = (5, 0)
CONT       = (6, 0)
NSD        = (7, 0)
NSD_BLOCK  = (7, 21)
PSD        = (14, 0)
NWELL      = (31, 0)
METALS     = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
              ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
VIAS       = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT_TYPES = (0, 25)

LUB_LIMIT  = 20.0
LUB_STEP   = 0.05

# Wide-metal spacing: layer, wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("Metal1",    0.30,  1.0, 0.22),
    ("Metal1",   10.0,  10.0, 0.60),
    ("Metal2",    0.39,  1.0, 0.24),
    ("Metal2",   10.0,  10.0, 0.60),
    ("Metal3",    0.39,  1.0, 0.24),
    ("Metal3",   10.0,  10.0, 0.60),
    ("Metal4",    0.39,  1.0, 0.24),
    ("Metal4",   10.0,  10.0, 0.60),
    ("Metal5",    0.39,  1.0, 0.24),
    ("Metal5",   10.0,  10.0, 0.60),
    ("TopMetal2", 5.0,  50.0, 5.00),
]
SEARCH = 2.0


class Unreadable(Exception):
    pass


# ------------------------------------------------------------------
# Input
# ------------------------------------------------------------------
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Unreadable(f"{path} cannot be read: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"{path} cannot be read: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise Unreadable(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------
# N+ is Activ with nSD, or Activ that neither pSD nor nSD:block covers,
# as the kit's deck defines NAct. A tie is the rest of Activ outside
# NWell that holds a contact and lies on the ground net.
def ground_ties(layout, top, ground):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(spec, name):
        index = layout.find_layer(*spec)
        if index is None:
            index = layout.layer(*spec)
        return l2n.make_polygon_layer(index, name)

    activ = polygons(ACTIV, "activ")
    nsd = polygons(NSD, "nsd")
    nsd_block = polygons(NSD_BLOCK, "nsd_block")
    psd = polygons(PSD, "psd")
    nwell = polygons(NWELL, "nwell")
    cont = polygons(CONT, "cont")
    nplus = activ & (nsd + (activ - (psd + nsd_block)))
    tie = ((activ - nplus) - nwell).interacting(cont)
    l2n.register(tie, "tie")

    conductors = [polygons(spec, name) for name, spec in METALS]
    vias = [polygons(spec, f"via{number}") for number, spec in enumerate(VIAS)]
    l2n.connect(tie)
    l2n.connect(cont)
    l2n.connect(tie, cont)
    l2n.connect(cont, conductors[0])
    for number, (name, spec) in enumerate(METALS):
        l2n.connect(conductors[number])
        for datatype in TEXT_TYPES:
            index = layout.find_layer(spec[0], datatype)
            if index is not None:
                l2n.connect(conductors[number], l2n.make_text_layer(index, f"{name}_text{datatype}"))
        if number < len(VIAS):
            l2n.connect(vias[number])
            l2n.connect(conductors[number], vias[number])
            l2n.connect(vias[number], conductors[number + 1])
    l2n.extract_netlist()

    ties = db.Region()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is not None:
        for net in circuit.each_net():
            if net.name == ground:
                ties += l2n.shapes_of_net(net, tie, True)
    return ties.merged()


def point_distance(point, polygons):
    best = math.inf
    for polygon, edges, box in polygons:
        if box.contains(point) and polygon.inside(point):
            return 0.0
        for edge in edges:
            best = min(best, edge.euclidian_distance(point))
    return best


def latchup_worst(layout, top, ground):
    activ = flat(layout, top, ACTIV)
    nsd = flat(layout, top, NSD)
    psd = flat(layout, top, PSD)
    nsd_block = flat(layout, top, NSD_BLOCK)
    nwell = flat(layout, top, NWELL)
    nplus = ((activ & (nsd + (activ - (psd + nsd_block)))) - nwell).merged()
    if nplus.is_empty():
        return 0.0, 0

    ties = ground_ties(layout, top, ground)
    if ties.is_empty():
        return math.inf, nplus.count()
    tie_shapes = [(polygon, list(polygon.each_edge()), polygon.bbox()) for polygon in ties.each()]

    # Every vertex, and a grid over the area, of each N+ polygon
    dbu = layout.dbu
    step = max(1, int(round(LUB_STEP / dbu)))
    worst = 0.0
    for polygon in nplus.each():
        points = [point for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            points += [point for point in polygon.each_point_hole(hole)]
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                point = db.Point(x, y)
                if polygon.inside(point):
                    points.append(point)
        for point in points:
            worst = max(worst, point_distance(point, tie_shapes) * dbu)
    return worst, nplus.count()


# ------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------
def projected_run(segment, other):
    direction = other.d()
    length2 = direction.sq_length()
    if length2 == 0:
        return 0.0
    ends = []
    for point in (segment.p1, segment.p2):
        offset = point - other.p1
        ends.append(min(1.0, max(0.0, (offset.x * direction.x + offset.y * direction.y) / length2)))
    return abs(ends[0] - ends[1]) * math.sqrt(length2)


# A space counts when the part of its edge that lies on a wide line faces
# the other edge over more than the run.
def beside_wide(pair, wide_edges, run):
    for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for segment in (db.Edges([own]) & wide_edges).each():
            if projected_run(segment, other) > run:
                return True
    return False


def wide_spacing(layout, top, rule):
    name, width, run, space = rule
    spec = dict(METALS)[name]
    metal = flat(layout, top, spec)
    dbu = layout.dbu
    half = int(round(width / 2.0 / dbu))
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return None, 0

    run_dbu = int(round(run / dbu))
    pairs = metal.space_check(int(round((space + SEARCH) / dbu)),
                              metrics=db.Metrics.Projection, min_projection=run_dbu + 1)
    wide_edges = wide.edges()

    found = None
    violations = 0
    for pair in pairs.each():
        if not beside_wide(pair, wide_edges, run_dbu):
            continue
        distance = pair.distance() * dbu
        found = distance if found is None else min(found, distance)
        if distance < space - dbu / 2.0:
            violations += 1
    return found, violations


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    try:
        layout, top = read_layout(args.gds, args.cell)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    lub, areas = latchup_worst(layout, top, args.ground)
    print(f"cell = {top.name}")
    print(f"nplus_areas = {areas}")

    violations = 0
    worst = None
    for rule in WIDE_RULES:
        name, width, run, space = rule
        found, count = wide_spacing(layout, top, rule)
        shown = "none" if found is None else f"{found:.3f}"
        print(f"wide_space {name} wider {width:g} run {run:g}: required {space:.2f}, "
              f"nearest {shown}, violations {count}")
        violations += count
        if found is not None and (worst is None or found - space < worst[0] - worst[3]):
            worst = (found, name, width, space)

    print(f"lub_worst_um = {lub:.2f}" if math.isfinite(lub) else "lub_worst_um = inf")
    print(f"wide_space_violations = {violations}")
    if worst is None:
        print(f"wide_space_worst_um = none (no wide line has a neighbour within {SEARCH:g} um of its space)")
    else:
        print(f"wide_space_worst_um = {worst[0]:.3f} ({worst[1]} wider than {worst[2]:g} um, "
              f"required {worst[3]:.2f})")

    if not lub <= LUB_LIMIT or violations:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
