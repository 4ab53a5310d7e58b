#!/usr/bin/env python3
"""Latch-up and wide-metal rule check"""

import math
import sys
from pathlib import Path

import klayout.db as db

# IHP SG13G2 GDS layers, as in the kit's DRC layer definitions
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b, largest distance from N+ Activ in PWell to a pSD-PWell tie
TIE_DISTANCE = 20.0

# Wide-metal spacing: name, layer, width over, run over, space at least
WIDE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in zip(range(2, 6), [METAL2, METAL3, METAL4, METAL5]):
    WIDE_RULES += [
        (f"M{number}.e", layer, 0.39, 1.0, 0.24),
        (f"M{number}.f", layer, 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

# Search range beside a wide line, in um
SEARCH = 2.0
SEARCH_TOPMETAL = 10.0

# Vertices of the disk that grows the ties
# Its vertices lie on the circle, so the growth falls short by at most
# 1 - cos(pi/256) of the radius (1.5 nm at 20 um) and the distance is never understated.
DISK_VERTICES = 256

# Bisection step of the tie distance, in um
RESOLUTION = 0.002


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError("the file is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"the file can't be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError("the top cell is empty")

    # Flatten the top cell
    top.flatten(-1, True)
    return layout, top


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    try:
        region = db.Region(top.shapes(index))
    except RuntimeError as error:
        raise RuleError(f"layer {layer[0]}/{layer[1]} can't be read ({error})") from None
    region.merge()
    return region


def read_layers(layout, top):
    layers = {ACTIV, CONT, NSD_BLOCK, PSD, INDUCTOR, NWELL, PWELL_BLOCK, DIGISUB}
    layers |= {rule[1] for rule in WIDE_RULES}
    regions = {layer: layer_region(layout, top, layer) for layer in layers}
    if all(regions[layer].is_empty() for layer in [ACTIV] + [rule[1] for rule in WIDE_RULES]):
        raise RuleError("no Activ and no metal, nothing to check")
    return regions


def substrate(regions, layout):
    # Form PWell as the kit does, outside NWell, PWell block and the DigiSub border
    digisub = regions[DIGISUB]
    border = digisub - digisub.sized(-1)
    extent = db.Region(layout.top_cells()[0].bbox()).sized(1)
    return extent - regions[PWELL_BLOCK] - regions[NWELL] - border


def grown(ties, distance, dbu):
    radius = distance / dbu
    disk = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)
    ])

    # Sweep the disk along every tie edge
    # A sweep along edges, not a sum with whole rings, keeps the holes of guard rings open.
    sweeps = db.Region()
    for edge in ties.edges().each():
        sweeps.insert(disk.minkowski_sum(edge, False))
    return (ties + sweeps).merged()


def latchup(regions, layout):
    dbu = layout.dbu
    pwell = substrate(regions, layout)

    # Select N+ areas and contacted ties
    # N+ is Activ without pSD or nSD block. A tie is pSD Activ in PWell that holds a contact,
    # which is stricter than the kit, whose deck counts an uncontacted tie too.
    nplus = (regions[ACTIV] - regions[PSD] - regions[NSD_BLOCK]) & pwell
    ties = ((regions[ACTIV] & regions[PSD]) & pwell).interacting(regions[CONT])
    result = {"areas": nplus.count(), "ties": ties.count(), "distance": None, "far": []}
    if nplus.is_empty():
        return result
    if ties.is_empty():
        result["distance"] = math.inf
        result["far"] = [polygon.bbox() for polygon in nplus.each()]
        return result

    # List areas beyond the limit
    # Every part of an area must lie within the limit. The kit's deck flags only areas
    # that don't reach the grown ties at all.
    outside = nplus - grown(ties, TIE_DISTANCE, dbu)
    result["far"] = [polygon.bbox() for polygon in nplus.interacting(outside).each()]

    # Bisect the largest distance
    low, high = 0.0, (nplus + ties).bbox().to_dtype(dbu).perimeter() / 2
    if (nplus - ties).is_empty():
        high = 0.0
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    result["distance"] = high
    return result


def widest(metal):
    """Return the widest line width in database units."""
    if metal.is_empty():
        return 0

    # Double the metal so a shrink by whole units resolves every width
    double = metal.transformed(db.ICplxTrans(2.0))
    low, high = 0, 2 * min(metal.bbox().width(), metal.bbox().height()) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if double.sized(-middle).is_empty():
            high = middle
        else:
            low = middle
    return low + 1


def wide_space(regions, layout, rule):
    name, layer, width, run, space = rule
    dbu = layout.dbu
    metal = regions[layer]
    search = SEARCH_TOPMETAL if layer == TOPMETAL2 else SEARCH

    # Open the metal by half the width, as the kit does
    # Lines exactly at the width vanish, so only wider lines remain.
    half = round(width / 2 / dbu)
    base = metal - regions[INDUCTOR] if layer == TOPMETAL2 else metal
    wide = base.sized(-half).sized(half)

    # Measure space beside wide lines over a run above the limit
    # The kit's deck checks the metal against its wide part, which misses a notch between
    # a wide line and a narrow arm of the same polygon. Check the narrow remainder against
    # the wide part and the wide part against itself instead.
    options = {"metrics": db.Metrics.Projection, "min_projection": round(run / dbu) + 1,
               "zero_distance_mode": db.ZeroDistanceMode.NeverIncludeZeroDistance}
    narrow = metal - wide
    pairs = narrow.separation_check(wide, round(search / dbu), **options)
    pairs += wide.space_check(round(search / dbu), **options)
    spaces = [pair.distance() * dbu for pair in pairs.each()]
    close = [pair for pair in pairs.each() if pair.distance() * dbu < space - 1e-6]
    return {
        "lines": wide.count(),
        "widest": widest(base) * dbu,
        "smallest": min(spaces) if spaces else None,
        "close": [pair.bbox() for pair in close],
        "search": search,
    }


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def location(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.center().x:.2f}, {box.center().y:.2f})"


def places(boxes, what, dbu):
    # List the first five violations and count the rest
    text = "".join(f"\n    {what} at {location(box, dbu)}" for box in boxes[:5])
    if len(boxes) > 5:
        text += f"\n    and {len(boxes) - 5} more"
    return text


def check(path):
    """Return the figure, count and verdict of every rule on one GDS."""
    layout, top = load(path)
    regions = read_layers(layout, top)
    cell = top.name
    dbu = layout.dbu
    lines = []

    # Check LU.b
    tie = latchup(regions, layout)
    if tie["areas"] == 0:
        text = "no N+ area outside NWell"
        passed = True
    elif tie["distance"] == math.inf:
        text = f"{plural(tie['areas'], 'N+ area')} and no substrate tie"
        passed = False
    else:
        passed = not tie["far"]
        text = (f"largest distance {tie['distance']:.2f} um (limit {TIE_DISTANCE:g} um), "
                f"{plural(tie['areas'], 'N+ area')}, {plural(tie['ties'], 'tie')}")
    text += places(tie["far"], f"N+ area beyond {TIE_DISTANCE:g} um", dbu)
    lines.append({"rule": "LU.b", "figure": tie["distance"], "count": tie["areas"],
                  "passed": passed, "text": f"{cell} LU.b {text}"})

    # Check wide-metal spacing
    for rule in WIDE_RULES:
        name, layer, width, run, space = rule
        found = wide_space(regions, layout, rule)
        if found["widest"] == 0:
            text = "no shapes on the layer"
        elif found["lines"] == 0:
            text = f"no line wider than {width:g} um, widest {found['widest']:.3f} um"
        elif found["smallest"] is None:
            text = (f"{plural(found['lines'], 'wide line')}, no neighbour within "
                    f"{found['search']:g} um over a run above {run:g} um")
        else:
            text = (f"smallest space {found['smallest']:.3f} um (limit {space:g} um), "
                    f"{plural(found['lines'], 'wide line')}")
        text += places(found["close"], f"space below {space:g} um", dbu)
        lines.append({"rule": name, "figure": found["smallest"], "count": found["lines"],
                      "passed": not found["close"], "text": f"{cell} {name} {text}"})
    return lines


def main():
    paths = sys.argv[1:]
    if not paths:
        sys.exit("usage: check_rules.py CELL.gds [CELL.gds ...]")
    checks = 0
    violations = 0
    errors = 0
    for path in paths:
        print(f"check_rules: reading {path}", flush=True)
        try:
            results = check(path)
        except RuleError as error:
            print(f"check_rules: ERROR {path}: {error}", flush=True)
            errors += 1
            continue
        for result in results:
            checks += 1
            violations += not result["passed"]
            print(f"{'pass' if result['passed'] else 'FAIL'} {result['text']}", flush=True)
    verdict = "PASS" if violations == 0 and errors == 0 else "FAIL"
    print(f"check_rules: {verdict}, {len(paths)} files, {checks} checks, "
          f"{violations} violations, {errors} errors", flush=True)
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
