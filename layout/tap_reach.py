# Latch-up reach of the drawn blocks' taps
#
# The kit's latch-up rules bound the space from any part of N+ Activ in the substrate to a
# substrate tie (LU.b) and from any part of P+ Activ in an N-well to a well tie (LU.a) at 20 um.
# The kit's rule deck flags only an Activ shape with no tie within 20 um of any of its parts, so a
# tall device with one small tap at its foot passes there. This script measures the farthest point
# of each such Activ from the nearest tie, to 0.05 um, and fails a block where it is over 20 um.
#
#   python layout/tap_reach.py build/gds/clamp.gds ...
import math
import os
import sys

import klayout.db as db

LIMIT = 20.0
STEP = 0.05
# The reach is drawn as a 128-gon inscribed in the circle, so it never reaches further than the
# circle: a point that it leaves out may still be within the radius, never the other way round.
SIDES = 128

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


def regions(path):
    """N+ Activ in the substrate, substrate ties, P+ Activ in N-wells and well ties, as the kit's
    deck derives them (P+ is Activ under pSD, N+ the rest of Activ outside nSD blocks)."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def layer(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    activ, psd, nwell = layer(ACTIV), layer(PSD), layer(NWELL)
    substrate = db.Region(top.bbox()) - layer(PWELL_BLOCK) - nwell
    plus_p = activ & psd
    plus_n = activ - psd - layer(NSD_BLOCK)
    return layout.dbu, {
        "LU.b": (plus_n & substrate, plus_p & substrate, "N+ Activ in the substrate", "substrate tie"),
        "LU.a": (plus_p & nwell, plus_n & nwell, "P+ Activ in an N-well", "well tie"),
    }


def reach(ties, radius):
    """Every point within radius (database units) of a tie."""
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    area = db.Region()
    for polygon in ties.each_merged():
        area.insert(polygon.minkowski_sum(disk, False))
    area.merge()
    return area


def farthest(activ, ties, dbu):
    """Distance (um) from the nearest tie of the farthest point of activ, to STEP, and the centre
    of the part left out at LIMIT; inf where there is activ and no tie; None for no activ."""
    if activ.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, activ.bbox().center()
    outside = activ - reach(ties, LIMIT / dbu)
    at = outside.bbox().center() if not outside.is_empty() else None
    low, high = 0.0, LIMIT
    while not outside.is_empty():
        low, high = high, 2 * high
        outside = activ - reach(ties, high / dbu)
        if high > 1e4:
            return math.inf, at
    while high - low > STEP:
        middle = (low + high) / 2
        if (activ - reach(ties, middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, at


def check(path):
    """Lines of the report for one GDS, and whether every part is within LIMIT."""
    name = os.path.splitext(os.path.basename(path))[0]
    dbu, rules = regions(path)
    lines, good = [], True
    for rule, (activ, ties, what, tie) in rules.items():
        distance, at = farthest(activ, ties, dbu)
        if distance is None:
            lines.append(f"{name}: {rule}: no {what}")
            continue
        verdict = "pass" if distance <= LIMIT else "FAIL"
        good &= distance <= LIMIT
        where = f", the farthest part near ({at.x * dbu:.3f}, {at.y * dbu:.3f})" if at else ""
        lines.append(f"{name}: {rule}: {verdict}: every part of {what} within {distance:.2f} um of a "
                     f"{tie} (limit {LIMIT:g} um){where}")
    return lines, good


def main(paths):
    if not paths:
        raise SystemExit("usage: tap_reach.py GDS...")
    good = True
    for path in paths:
        lines, ok = check(path)
        print("\n".join(lines))
        good &= ok
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
