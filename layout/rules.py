"""Latch-up tie distance (LU.b) and wide-metal spacing of an SG13G2 layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# kit layer map (sg13g2.lyp)
ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, IND = (31, 0), (46, 21), (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B = 20.0
CIRCLE = 128  # sides of the disc that grows the ties: 0.03 % short between its corners

# rule, layer, min space, beside a line wider than, over a parallel run above (um)
WIDE_SPACE = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for n in range(2, 6):
    WIDE_SPACE += [(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0),
                   (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0)]
WIDE_SPACE += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]


class Unreadable(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise Unreadable(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unreadable(f"no cell {top_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable(f"{path} has top cells {names}: name one with --top")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def grown(region, distance):
    """Region grown by a Euclidean distance, with a disc inscribed in the circle."""
    disc = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE)),
                                round(distance * math.sin(2 * math.pi * k / CIRCLE)))
                       for k in range(CIRCLE)])
    return region.minkowski_sum(disc)


def lu_b(layout, top):
    """Worst distance (um) from N+ in PWell to a ptap, and N+ areas beyond LU.b."""
    activ, psd = flat(layout, top, ACTIV), flat(layout, top, PSD)
    outside_pwell = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK) - outside_pwell).merged()
    ptap = (activ & psd) - outside_pwell
    if nplus.is_empty():
        return None, 0
    if ptap.is_empty():
        return math.inf, nplus.count()

    # smallest reach of the ties that covers all N+, by halving in database units
    limit = round(LU_B / layout.dbu)
    box = (nplus + ptap).bbox()
    low, high = 0, math.ceil(1.01 * math.hypot(box.width(), box.height())) + 1
    beyond = nplus - ptap
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond - grown(ptap, middle)
        if rest.is_empty():
            high = middle
        else:
            low, beyond = middle, rest
    if high <= limit:
        return high * layout.dbu, 0
    return high * layout.dbu, nplus.interacting(nplus - grown(ptap, limit)).count()


def wide_space(layout, top, layer, space, wide, run):
    """Gaps under the space beside wide lines, and the smallest gap up to twice the space."""
    metal = flat(layout, top, METAL[layer])
    lines = metal - flat(layout, top, IND) if layer == "TopMetal2" else metal
    # wide parts: what survives shrinking by half the width, grown back
    half = round(wide / 2 / layout.dbu)
    wide_lines = lines.sized(-half).sized(half)

    def gaps(distance):
        return metal.separation_check(wide_lines, round(distance / layout.dbu), False,
                                      db.Metrics.Euclidian, None,
                                      round(run / layout.dbu) + 1, None)

    # one count per gap, which the check reports from both of its sides
    violations = gaps(space).polygons(1).merged().count()
    near = [pair.distance() * layout.dbu for pair in gaps(2 * space).each()]
    return violations, min(near, default=None)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    args = parser.parse_args()
    try:
        layout, top = load(args.gds, args.top)
    except Unreadable as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    used = [ACTIV, *METAL.values()]
    if all(flat(layout, top, layer).is_empty() for layer in used):
        print(f"rules.py: no Activ or metal of the kit in {top.name}", file=sys.stderr)
        return 2

    failed = []
    worst, areas = lu_b(layout, top)
    figure = "none" if worst is None else f"{worst:.3f}"
    print(f"LU.b    lu_b_worst_um = {figure}  limit {LU_B} um  violating_areas = {areas}")
    if areas:
        failed.append("LU.b")

    for rule, layer, space, wide, run in WIDE_SPACE:
        violations, smallest = wide_space(layout, top, layer, space, wide, run)
        figure = "none" if smallest is None else f"{smallest:.3f}"
        print(f"{rule:7} violations = {violations}  min_space_um = {figure}  "
              f"limit {space} um beside width > {wide} um, run > {run} um, "
              f"gaps seen up to {2 * space:g} um")
        if violations:
            failed.append(rule)

    print(f"verdict: {'FAIL ' + ' '.join(failed) if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
