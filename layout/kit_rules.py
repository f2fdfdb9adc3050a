"""Our own measurement of the kit rules LU.b and the wide-metal spacing on a GDS.

Run with KLayout's Python (klayout.db): python3 layout/kit_rules.py IN.gds [--rule lu_b|wide_space]
"""
import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
PWELL_BLOCK, DIGISUB = (46, 21), (60, 0)
INDUCTOR = (27, 0)

LU_B_LIMIT = 20.0

METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

# (rule, width above, parallel run above, space), all in um
LOWER_METAL = [("wide", 0.39, 1.0, 0.24), ("10um", 10.0, 10.0, 0.6)]
WIDE_RULES = {
    "metal1": [("wide", 0.3, 1.0, 0.22), ("10um", 10.0, 10.0, 0.6)],
    "metal2": LOWER_METAL, "metal3": LOWER_METAL, "metal4": LOWER_METAL, "metal5": LOWER_METAL,
    "topmetal2": [("wide", 5.0, 50.0, 5.0)],
}

# The tie is grown by a polygon inscribed in a circle, so a point it covers is truly within the
# radius; the shortfall at 20 um is 20 (1 - cos(pi/256)) = 1.5 nm.
CIRCLE_POINTS = 256
LU_B_RESOLUTION = 0.002


class RuleError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, needs exactly one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def grown(ties, radius, dbu):
    steps = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    points = [db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a))) for a in steps]
    return ties.minkowski_sum(db.Polygon(points)).merged()


def lu_b(layout, top):
    dbu = layout.dbu
    get = lambda layer: region(layout, top, layer)

    # the kit's derivations: P-well is the extent outside n-well, P-well block and the DigiSub border
    digisub = get(DIGISUB)
    pwell = db.Region(top.bbox()) - get(PWELL_BLOCK) - get(NWELL) - (digisub - digisub.sized(-1))
    activ = get(ACTIV)
    nplus = (activ - (get(PSD) + get(NSD_BLOCK))) & pwell
    ties = (activ & get(PSD)) & pwell

    if nplus.is_empty():
        raise RuleError("no N+ area outside n-well, LU.b not measured")
    if ties.is_empty():
        raise RuleError("no substrate tie, LU.b not measured")

    # Bisect on the tie's reach until every point of N+ is covered. Note that the kit's deck flags an
    # N+ area only when no part of it is in reach, so a long strip can pass there and fail here.
    extent = (nplus.bbox() + ties.bbox()).to_dtype(dbu)
    low, high = 0.0, math.hypot(extent.width(), extent.height()) + 1
    while high - low > LU_B_RESOLUTION:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle

    over = (nplus - grown(ties, LU_B_LIMIT, dbu)).merged()
    boxes = sorted(polygon.bbox().to_dtype(dbu) for polygon in over.each())
    return high, boxes


def spaces(metal, width, run, dbu, search):
    """Spaces below search between metal and its parts wider than width, over a run above run."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return wide, []

    # KLayout's shielding also hides a wide line's space to its own copy in the wide layer, so two
    # wide lines side by side went unseen. We check unshielded and drop the pairs with metal between,
    # whole, even where the rest of such a run would still be long enough to count.
    pairs = metal.separation_check(wide, round(search / dbu), False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    clear = [pair for pair in pairs.each() if (db.Region(pair.polygon(0)) & metal).is_empty()]
    return wide, clear


def wide_space(layout, top):
    dbu = layout.dbu
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    metals["topmetal2"] -= region(layout, top, INDUCTOR)
    if all(metal.is_empty() for metal in metals.values()):
        raise RuleError("no shape on Metal1 to Metal5 or TopMetal2, wide-metal spacing not measured")

    results = []
    for name, rules in WIDE_RULES.items():
        for rule, width, run, space in rules:
            search = 2 * space
            wide, pairs = spaces(metals[name], width, run, dbu, search)
            distances = [pair.distance() * dbu for pair in pairs]

            # one marker per violation, as both lines of a pair can be wide
            markers = db.Region()
            for pair in pairs:
                if pair.distance() < round(space / dbu):
                    markers.insert(pair.polygon(0))
            violations = markers.merged().count()

            results.append({"layer": name, "rule": rule, "space": space, "search": search,
                            "wide": wide.count(), "nearest": min(distances, default=None),
                            "violations": violations})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--rule", choices=["lu_b", "wide_space"], action="append")
    args = parser.parse_args(argv)
    rules = args.rule or ["lu_b", "wide_space"]

    failed = False
    try:
        layout, top = read_top(args.gds)

        if "lu_b" in rules:
            distance, boxes = lu_b(layout, top)
            print(f"lu_b_max_um = {distance:.3f}")
            print(f"lu_b_regions_over_{LU_B_LIMIT:g}um = {len(boxes)}")
            for box in boxes:
                print(f"lu_b_over = {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
            failed |= bool(boxes)

        if "wide_space" in rules:
            total = 0
            for result in wide_space(layout, top):
                key = f"{result['layer']}_{result['rule']}"
                nearest = result["nearest"]
                print(f"{key}_parts = {result['wide']}")
                print(f"{key}_space_min_um = "
                      + (f"{nearest:.3f}" if nearest is not None else f"none below {result['search']:g}"))
                print(f"{key}_space_violations = {result['violations']}")
                total += result["violations"]
            print(f"wide_space_violations = {total}")
            failed |= total > 0
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
