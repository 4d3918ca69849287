"""Latch-up and wide-metal spacing checks."""

import argparse
import math
import os
import sys
import traceback

import klayout.db as db

# Kit layers, as in its KLayout layer map and DRC layer definitions
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0

# Wide-metal rules: name, layer, space, width above, run above (um)
WIDE_RULES = (
    [("M1.e", "Metal1", 0.22, 0.3, 1.0)]
    + [("Mn.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)]
    + [("M1.f" if n == 1 else "Mn.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)]
    + [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]
)

CIRCLE_SIDES = 256


class CheckError(Exception):
    pass


def load(path, cell_name):
    # Refuse anything that is not a GDS stream
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    if header != b"\x00\x06\x00\x02":
        raise CheckError(f"{path}: not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: {error}")

    # Pick the cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CheckError(f"{path}: needs exactly one top cell or --cell (top cells: {names})")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    step = 2 * math.pi / CIRCLE_SIDES
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_SIDES)])


def grown(ties, radius):
    """Ties grown by a circle: the ties, a band along every edge and a circle at every corner."""
    disc = circle(radius)
    result = ties.dup()
    result += ties.edges().extended(0, 0, radius, radius, False)
    for polygon in ties.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            result.insert(disc.moved(corner.x, corner.y))
    return result


def uncovered(area, ties, radius):
    return area - grown(ties, radius)


def reach(area, ties):
    """Smallest radius around the ties, in dbu, that covers the whole area."""
    box = area.bbox() + ties.bbox()
    low, high = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def um_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check_latchup(layout, cell, report):
    dbu = layout.dbu
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    nwell = shapes(layout, cell, "NWell")

    # Derive N+ Activ and the substrate ties
    nplus = activ - psd - shapes(layout, cell, "nSD.block") - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise CheckError(f"{cell.name}: no N+ Activ outside NWell, so LU.b has nothing to check")
    print(f"LU.b: {nplus.count()} N+ pieces, {ties.count()} substrate ties", file=sys.stderr)

    # Find the parts beyond the limit and their pieces
    if ties.is_empty():
        far = nplus.dup()
        worst = math.inf
    else:
        far = uncovered(nplus, ties, round(LU_B_UM / dbu))
        worst = reach(nplus, ties) * dbu
    pieces = list(nplus.interacting(far).each())

    # Report each piece with the part of it that lies too far
    for piece in pieces:
        if ties.is_empty():
            where = "no substrate tie in the cell"
        else:
            where = f"part beyond {LU_B_UM:g} um at {um_box((far & db.Region(piece)).bbox(), dbu)}"
        report.append(f"violation LU.b N+ Activ at {um_box(piece.bbox(), dbu)}: {where}")
    return worst, len(pieces)


def check_wide_metal(layout, cell, report):
    dbu = layout.dbu
    metals = {name: shapes(layout, cell, name) for name in {layer for _, layer, *_ in WIDE_RULES}}
    if all(metal.is_empty() for metal in metals.values()):
        raise CheckError(f"{cell.name}: no shapes on Metal1 to Metal5 or TopMetal2, so no wide-metal rule can apply")

    results = []
    for rule, layer, space, width, run in WIDE_RULES:
        metal = metals[layer]

        # Keep the parts of the layer wider than the rule's width
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Measure every facing pair that has a wide side and a long enough run. Shielding stays off
        # because the wide part's edges lie on the metal's own edges and would hide a wide neighbour.
        pairs = metal.separation_check(wide, round(2 * space / dbu), False, db.Region.Projection, None,
                                       round(run / dbu) + 1, None, False)

        # Count a pair of wide lines once, as the check finds it from each side
        found = {}
        for pair in pairs.each():
            key = frozenset(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                            for edge in (pair.first, pair.second))
            found[key] = pair
        distances = [pair.distance() * dbu for pair in found.values()]
        violations = 0
        for pair in found.values():
            if pair.distance() < round(space / dbu):
                violations += 1
                report.append(f"violation {rule} {layer} space {pair.distance() * dbu:.3f} um (at least {space:g})"
                              f" at {um_box(pair.bbox(), dbu)}")
        worst = min(distances) if distances else None
        print(f"{rule} {layer}: {len(found)} pairs within {2 * space:g} um, {violations} below {space:g}",
              file=sys.stderr)
        results.append((rule, layer, worst, violations))
    return results


def figure(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


USAGE = """\
You get one line per violation, then the figures as "name = number":

  rules.lu_b_worst_um          farthest point of N+ Activ outside NWell from a substrate tie
  rules.lu_b_violations        N+ pieces with any part farther than 20 um from a tie
  rules.<layer>_<rule>_worst_um, rules.<layer>_<rule>_violations   for each wide-metal rule
  rules.wide_metal_worst_um    smallest space found over all wide-metal rules
  rules.wide_metal_violations  wide-metal violations over all rules

A tie is Activ under pSD outside NWell. N+ Activ is Activ outside pSD, nSD block and NWell, with
the channels under the gates, so a piece is a whole merged area. The circle around a tie is drawn
as an inscribed polygon of 256 sides, so the lu_b worst figure can read high by 1 nm plus 0.008 %,
and a point up to 2 nm inside the limit on a diagonal can be flagged. The figure reads "inf" when the
cell has N+ Activ but no tie, and every piece then counts as a violation.

A wide-metal rule applies to a pair of facing edges, one of them on a line wider than the rule's
width, whose parallel run is above the rule's run. Pairs are searched up to twice the rule's
space, and a worst figure reads "none" when no pair applies within that reach. Space is measured
between facing edges only (projection), as in the kit's deck, and the run is that of the two
facing edges, so a jog in either line shortens it. A pair is also measured through a line placed
between the two, which adds a count only where the nearer pair already violates.

Exit status: 0 when both rules are met, 1 on a violation, 2 with no figures printed when the file
is missing or is not a readable GDS, when the cell is missing or not unique, or when the cell has
no N+ Activ outside NWell or no metal on any checked layer. An empty layout therefore exits 2.
"""


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS file.",
                                     epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()

    # Measure both rules before printing any figure
    report = []
    try:
        print(f"reading {arguments.gds}", file=sys.stderr)
        layout, cell = load(arguments.gds, arguments.cell)
        print(f"cell {cell.name}, flattened, dbu {layout.dbu:g} um", file=sys.stderr)
        lu_worst, lu_violations = check_latchup(layout, cell, report)
        wide = check_wide_metal(layout, cell, report)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rules: the check crashed, so nothing was measured", file=sys.stderr)
        return 2

    # Print the violations and the figures
    for line in report:
        print(line)
    print(f"rules.lu_b_worst_um = {figure(lu_worst)}")
    print(f"rules.lu_b_violations = {lu_violations}")
    for rule, layer, worst, violations in wide:
        name = f"rules.{layer.lower()}_{rule.split('.')[1].lower()}"
        print(f"{name}_worst_um = {figure(worst)}")
        print(f"{name}_violations = {violations}")
    spaces = [worst for _, _, worst, _ in wide if worst is not None]
    wide_violations = sum(violations for *_, violations in wide)
    print(f"rules.wide_metal_worst_um = {figure(min(spaces) if spaces else None)}")
    print(f"rules.wide_metal_violations = {wide_violations}")
    return 1 if lu_violations or wide_violations else 0


if __name__ == "__main__":
    sys.exit(main())
