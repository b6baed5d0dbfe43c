"""Latch-up and wide-metal spacing check"""

import sys

import klayout.db as db

# Layer numbers from the layer definitions of the kit's KLayout DRC deck
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Wide-metal rules: name, metal, width above, parallel run above, least space (um)
# The kit leaves inductor areas out of TM2.bR. The macro holds no inductor, so none are left out here.
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 64


def fail(message):
    print(f"kit_rules: {message}")
    print("kit_rules: not measured")
    sys.exit(2)


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    # Read a layer flat
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    try:
        shapes = db.Region(top.begin_shapes_rec(index))
    except Exception as error:
        fail(f"cannot read layer {layer[0]}/{layer[1]}: {error}")
    shapes.merge()
    return shapes


def grown(shapes, distance):
    # Grow by a Euclidean distance
    # The circle's points lie on the circle, so with 64 points the growth falls short by at
    # most 0.12 % and distances are overstated by as much. More points cost time as their square.
    if distance <= 0:
        return shapes.dup()
    circle = db.Polygon.ellipse(db.Box(-distance, -distance, distance, distance), CIRCLE_POINTS)
    return shapes.minkowski_sum(circle).merged()


def latchup(layout, top, um):
    violations = []

    # Derive N+ areas and substrate ties
    # As in the kit's deck, N+ Activ is Activ outside pSD and nSD:block, and PWell is
    # everywhere outside NWell and PWell:block. A tie is pSD Activ in PWell. The kit
    # counts any such Activ as a tie, but here only a piece that holds a contact does.
    activ = region(layout, top, ACTIV)
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = (activ - (region(layout, top, PSD) + region(layout, top, NSD_BLOCK))) - outside
    ties = ((activ & region(layout, top, PSD)) - outside).merged()
    ties = ties.interacting(region(layout, top, CONT))
    print(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} contacted substrate ties")
    if nplus.is_empty():
        print("LU.b: no N+ area outside NWell, nothing to measure")
        return violations
    if ties.is_empty():
        print("LU.b: no substrate tie, every N+ area violates")
        for area in nplus.each():
            violations.append(("LU.b", area.bbox().center(), "N+ Activ with no substrate tie in the layout"))
        return violations

    # Flag N+ beyond the limit
    limit = round(LATCHUP_DISTANCE * um)
    beyond = nplus - grown(ties, limit)
    for part in beyond.each():
        violations.append(("LU.b", part.bbox().center(),
                           f"N+ Activ more than {LATCHUP_DISTANCE:g} um from a contacted substrate tie"))

    # Bisect the largest distance from N+ to a tie to 10 nm
    low, high = (0, limit) if beyond.is_empty() else (limit, int((nplus + ties).bbox().perimeter() // 2) + 1)
    while high - low > max(1, um // 100):
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    print(f"LU.b: largest distance from N+ to a tie {high / um:.3f} um (limit {LATCHUP_DISTANCE:g} um)")
    return violations


def run_beside(edge, wide_edges, other):
    # Yield the parts of an edge on a wide boundary with their run along the other edge
    nearby = db.Edges([shape.edge for shape in wide_edges.each_touching(edge.bbox())])
    for part in (db.Edges([edge]) & nearby).each():
        length = part.length()
        if length == 0:
            continue
        dx, dy = (part.p2.x - part.p1.x) / length, (part.p2.y - part.p1.y) / length
        ends = [(point.x - part.p1.x) * dx + (point.y - part.p1.y) * dy for point in (other.p1, other.p2)]
        yield part, min(length, max(ends)) - max(0, min(ends))


def wide_spacing(layout, top, um):
    violations = []
    for name, metal_name, width, run, space in WIDE_RULES:
        metal = region(layout, top, METALS[metal_name])
        if metal.is_empty():
            print(f"{name}: no {metal_name}")
            continue

        # Open away the parts not wider than the limit
        half = round(width * um / 2)
        wide = metal.sized(-half).sized(half)
        wide_edges = db.Shapes()
        wide_edges.insert(wide.edges())

        # Measure spaces over a long run, searching to twice the limit
        # The kit's deck measures metal against its own wide part, where KLayout's shielding
        # hides a space between two wide lines. Here every space of the metal is measured and
        # kept where one side lies on a wide part over the run.
        spaces = []
        for pair in metal.space_check(round(2 * space * um), False, db.Region.Euclidian,
                                      None, round(run * um) + 1, None).each():
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                for part, overlap in run_beside(edge, wide_edges, other):
                    if overlap > run * um:
                        spaces.append(db.EdgePair(part, other))
        smallest = min((pair.distance() for pair in spaces), default=None)
        found = f"{smallest / um:.3f} um" if smallest is not None else f"none below {2 * space:g} um"
        print(f"{name}: {wide.count()} {metal_name} shapes wider than {width:g} um, "
              f"smallest space beside them over a run above {run:g} um {found} (limit {space:g} um)")

        # Flag spaces under the limit, each place once
        places = {}
        for pair in spaces:
            if pair.distance() < round(space * um):
                places.setdefault(pair.bbox().center(), pair.distance())
        for where, distance in places.items():
            violations.append((name, where, f"space {distance / um:.3f} um beside {metal_name} wider than "
                                            f"{width:g} um over a run above {run:g} um, limit {space:g} um"))
    return violations


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: kit_rules.py GDS [TOPCELL]")
        sys.exit(2)
    path = arguments[0]
    layout, top = load(path, arguments[1] if len(arguments) == 2 else None)
    um = round(1 / layout.dbu)
    print(f"kit_rules: {path}, top cell {top.name}, database unit {layout.dbu:g} um")

    # Measure both rules
    violations = latchup(layout, top, um) + wide_spacing(layout, top, um)

    # Report violations
    for rule, where, text in violations:
        print(f"violation {rule} at ({where.x / um:.3f}, {where.y / um:.3f}) um: {text}")
    print(f"kit_rules: {len(violations)} violations")
    sys.exit(1 if violations else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
