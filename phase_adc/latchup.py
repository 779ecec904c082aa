"""Substrate tie distance of a drawn layout: the largest distance from any part of N+ Activ in the
p-substrate to a substrate tie.

The kit's latch-up rule LU.b (SG13G2 layout rules, section 7.2) asks that every part of N+ Activ in
the p-substrate lie within 20 um of a substrate tie. The kit's DRC deck flags an N+ Activ only when no
part of it comes within 20 um of a tie, so a long channel with a tie at one end passes it; this
measures every part. (The deck's LU.a, for P+ Activ in an NWell, already measures every part, so it
is not repeated here.)

Layers and derivations follow the kit's DRC deck: N+ Activ is Activ without pSD and nSD:block, a
substrate tie is Activ under pSD, and the p-substrate is all that lies outside NWell and PWell:block.

    python3 -m phase_adc.latchup build/layout/comparator.gds
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LIMIT_UM = 20.0
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
SIDES = 256       # sides of the polygon inscribed in a circle: it reads at most 1.5 nm long at 20 um
RESOLUTION_UM = 0.002


@dataclass
class Distance:
    um: float       # largest distance from a part of the diffusion to the nearest tie: inf without a tie,
                    # None when there is no such diffusion to judge
    at: tuple       # (x, y) in um inside a part about that far from every tie; None when none is apart


def regions(path):
    """N+ Activ and substrate ties in the p-substrate of the top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is not a readable layout: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]

    def layer(number):
        index = layout.find_layer(*number)
        if index is None:
            return db.Region()
        region = db.Region(top.begin_shapes_rec(index))
        region.merge()
        return region

    activ, psd, nwell = layer(ACTIV), layer(PSD), layer(NWELL)
    if activ.is_empty():
        raise ValueError(f"{path} draws no Activ, so it has no diffusion to judge")
    substrate = db.Region(top.bbox().enlarged(1000, 1000)) - nwell - layer(PWELL_BLOCK)
    n_activ = activ - psd - layer(NSD_BLOCK)
    p_activ = activ & psd
    return n_activ & substrate, p_activ & substrate, layout.dbu


def _disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])


def _uncovered(diffusion, ties, radius):
    """The parts of the diffusion farther than radius (database units) from every tie."""
    reach = db.Region()
    disc = _disc(radius)
    for tie in ties.each_merged():
        reach.insert(tie.minkowski_sum(disc, False))
    reach.merge()
    return diffusion - reach


def largest_distance(diffusion, ties, dbu):
    """Bisects the radius at which the ties' reach first covers all of the diffusion."""
    if diffusion.is_empty():
        return Distance(None, None)
    if ties.is_empty():
        return Distance(math.inf, _inside(diffusion, dbu))
    if _uncovered(diffusion, ties, 1).is_empty():
        return Distance(0.0, None)
    low = 1
    high = round(2 * (diffusion.bbox() + ties.bbox()).perimeter())
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if _uncovered(diffusion, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return Distance(high * dbu, _inside(_uncovered(diffusion, ties, low), dbu))


def _inside(region, dbu):
    """A point of the region's first polygon, in um."""
    polygon = next(region.each())
    box = polygon.bbox()
    point = box.center()
    if not polygon.inside(point):
        point = next(polygon.each_point_hull())
    return (point.x * dbu, point.y * dbu)


def measure(path):
    return largest_distance(*regions(path))


def main(paths):
    if not paths:
        print("usage: python3 -m phase_adc.latchup LAYOUT.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        distance = measure(path)
        if distance.um is None:
            print(f"{path} LU.b: no N+ Activ in the p-substrate, nothing to judge")
            continue
        met = distance.um <= LIMIT_UM
        status |= not met
        where = "" if distance.at is None else " at ({:.3f}, {:.3f})".format(*distance.at)
        print(f"{path} LU.b: {distance.um:.3f} um{where}, "
              f"{'within' if met else 'over'} {LIMIT_UM:g} um")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
