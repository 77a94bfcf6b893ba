#!/usr/bin/env python3
# ==============================================================================
# rules.py -- latch-up tie distance and wide-metal spacing
# ==============================================================================

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules in um
# ------------------------------------------------------------------------------
TIE_DISTANCE = 20.0

# (width above, parallel run above, least space) for each metal
WIDE_SPACE = {
    "Metal1": [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def um(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b: N+ active outside a well within reach of a substrate tie
# ------------------------------------------------------------------------------

def tie_violations(layout, top):
    """Pieces of N+ active outside every N-well that lie farther than the
    tie distance from every contacted p+ tie outside the wells."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0
    reach = ties.sized(um(layout, TIE_DISTANCE), um(layout, TIE_DISTANCE), 2)
    return (nplus - reach).count()


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def wide_space_violations(layout, top, name):
    """Spacing errors beside lines wider than each rule's width, over a
    parallel run longer than its run."""
    metal = region(layout, top, METALS[name])
    count = 0
    for width, run, space in WIDE_SPACE[name]:
        half = um(layout, width / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection,
                                  None, um(layout, run))
        band = wide.sized(1)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                inside = db.Edges([edge]) & band
                if inside.length() > um(layout, run):
                    count += 1
                    break
    return count


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path):
    layout, top = load(path)
    if region(layout, top, ACTIV).is_empty():
        raise RuleError(f"{path}: no active area, not a drawn block")
    return {
        "lu_b": tie_violations(layout, top),
        "wide_space": sum(wide_space_violations(layout, top, name)
                          for name in METALS),
    }


def main(paths):
    if not paths:
        raise RuleError("no GDS given")
    totals = {"lu_b": 0, "wide_space": 0}
    for path in paths:
        cell = path.rsplit("/", 1)[-1].removesuffix(".gds")
        counts = check(path)
        for rule, value in counts.items():
            print(f"{rule}_{cell} = {value}")
            totals[rule] += value
    for rule, value in totals.items():
        print(f"{rule}_violations = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
