"""LU.b and the wide-metal spacing rules of SG13G2, measured on a drawn GDS."""

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

# Every layer that a drawn MOS core must have; the other metals may be empty.
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["m1"]}

LATCHUP_UM = 20.0
# the disc is a 256-gon through the circle, so a point may be read up to 1.5 nm far at 20 um
DISC_SIDES = 256
RESOLUTION_UM = 0.001

# name, metal, width above (um), parallel run above (um), least space (um)
SPACING = [
    ("m1_e", "m1", 0.3, 1.0, 0.22),
    ("m1_f", "m1", 10.0, 10.0, 0.6),
    ("m2_e", "m2", 0.39, 1.0, 0.24),
    ("m2_f", "m2", 10.0, 10.0, 0.6),
    ("m3_e", "m3", 0.39, 1.0, 0.24),
    ("m3_f", "m3", 10.0, 10.0, 0.6),
    ("m4_e", "m4", 0.39, 1.0, 0.24),
    ("m4_f", "m4", 10.0, 10.0, 0.6),
    ("m5_e", "m5", 0.39, 1.0, 0.24),
    ("m5_f", "m5", 10.0, 10.0, 0.6),
    ("tm2_br", "tm2", 5.0, 50.0, 5.0),
]
# The space beside a wide line is reported up to this many times the rule. A figure equal
# to the cap means that nothing is closer.
PROBE = 4


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    # KLayout writes reader warnings to stdout, where they would mix with the figures
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {str(error).splitlines()[0]}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, need one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_SIDES))) for k in range(DISC_SIDES)]
    return db.Polygon(points)


def uncovered(nplus, ties, reach):
    return nplus - ties.minkowski_sum(disc(reach))


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return {"lu_b_violations": 0, "lu_b_worst_um": 0.0}
    if ties.is_empty():
        raise RuleError("N+ outside NWell but no substrate tie (Activ in pSD outside NWell)")

    far = uncovered(nplus, ties, LATCHUP_UM / dbu)
    violations = nplus.interacting(far).count()

    # farthest N+ point from its nearest tie, by bisection on the disc's radius
    low = 0
    high = round(2 * LATCHUP_UM / dbu)
    while not uncovered(nplus, ties, high).is_empty():
        high *= 2
    step = round(RESOLUTION_UM / dbu)
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return {"lu_b_violations": violations, "lu_b_worst_um": high * dbu}


def spacing(layout, top):
    dbu = layout.dbu
    figures = {}
    empty = []
    for name, metal, width, run, space in SPACING:
        lines = region(layout, top, METALS[metal])
        if lines.is_empty():
            empty.append(metal)
            figures[f"{name}_violations"] = 0
            figures[f"{name}_space_um"] = PROBE * space
            continue
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        pairs = lines.separation_check(wide, round(PROBE * space / dbu), False, db.Region.Euclidian,
                                       None, round(run / dbu) + 1, None)
        distances = [pair.distance() * dbu for pair in pairs.each()]
        limit = round(space / dbu)
        figures[f"{name}_violations"] = sum(1 for pair in pairs.each() if pair.distance() < limit)
        figures[f"{name}_space_um"] = min(distances, default=PROBE * space)
    for metal in sorted(set(empty)):
        print(f"rules: no shapes on {metal}, its rules have nothing to check", file=sys.stderr)
    figures["wide_space_violations"] = sum(figures[f"{name}_violations"] for name, *_ in SPACING)
    return figures


def measure(path):
    layout, top = load(path)
    missing = [name for name, layer in REQUIRED.items() if region(layout, top, layer).is_empty()]
    if missing:
        raise RuleError(f"{path}: no shapes on {', '.join(missing)}")
    figures = latchup(layout, top)
    figures.update(spacing(layout, top))
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1])
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name.endswith("_violations"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
