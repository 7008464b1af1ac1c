#!/usr/bin/env python3
"""Measure two IHP SG13G2 kit rules on a GDS, apart from the kit's DRC run.

    python3 scripts/kit_rules.py LAYOUT.gds [TOPCELL]

LU.b: every part of an N+ active area outside an NWell lies within 20 um of a substrate
tie (P+ active outside an NWell). Wide-metal spacing: the space beside a line wider than a
limit, over a parallel run longer than a limit. One line "kit_rules.NAME = N" a rule; exit 1
when any count is above zero, 2 when the layout can't be measured (never a pass then).

Coding checked against the kit's KLayout deck ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/
drc/ihp-sg13g2.drc and rule_decks/, values in rule_decks/sg13g2_tech_default.json):
  lu_b_*            LU.b   (feol/7_2_latchup.drc; N+, pwell and ptap as the deck derives them)
  m1_wide_space     M1.e   (beol/5_16_metal1.drc)  width > 0.3,  run > 1,  space 0.22
  m1_wide10_space   M1.f                           width > 10,   run > 10, space 0.6
  mN_wide_space     Mn.e   (beol/5_17_metaln.drc)  width > 0.39, run > 1,  space 0.24 (N = 2..5)
  mN_wide10_space   Mn.f                           width > 10,   run > 10, space 0.6
  tm2_wide_space    TM2.bR (beol/5_25_topmetal2.drc)  width > 5, run > 50, space 5 (a recommended
                    rule there, which leaves inductor areas out; this script does not)
Like the deck, a wide part is the metal opened by half the width (sized down, then up), and a
violation is an edge pair between any metal and a wide part closer than the space whose
projection on each other exceeds the run. Two differences, both stricter than the deck:
- the deck's check is shielded, and the metal's own edges on the wide part shield it, so it
  misses the gap between two wide lines; this one is unshielded (tests/test_kit_rules.py).
- the deck's LU.b flags only an N+ area with no tie within 20 um at all; this script flags any
  part of one beyond 20 um (the rule's own words).
"""
import math
import os
import sys

import klayout.db as db

# SG13G2 GDS layers (layer, datatype), from the kit's rule_decks/layers_def.drc. nSD (7/0) is
# not read: the deck takes N+ as Activ without pSD or nSD:block.
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

LU_B_UM = 20.0     # LU_b in the kit's JSON
MARGIN_UM = 10.0   # the layout's own aim (the drawn OTA core keeps ties within 10 um); printed, gates nothing
# name, metal, width above (um), parallel run above (um), minimum space (um)
WIDE_RULES = [("m1_wide_space", "m1", 0.3, 1.0, 0.22), ("m1_wide10_space", "m1", 10.0, 10.0, 0.6)]
for _m in ("m2", "m3", "m4", "m5"):
    WIDE_RULES += [(_m + "_wide_space", _m, 0.39, 1.0, 0.24), (_m + "_wide10_space", _m, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("tm2_wide_space", "tm2", 5.0, 50.0, 5.0))


class Unmeasurable(Exception):
    """The layout can't be measured: a failure, never a pass."""


def load(path, top_name=None):
    """Read the GDS and return (layout, top cell)."""
    if not os.path.isfile(path):
        raise Unmeasurable(f"no such layout file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        raise Unmeasurable(f"can't read {path} as a layout: {err}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unmeasurable(f"{path} has no cell {top_name}")
        return layout, top
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise Unmeasurable(f"{path} needs one top cell or a name given; top cells: {names}")
    return layout, tops[0]


def region(layout, top, ld):
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disc(radius):
    """A 64-gon inscribed in a circle of this radius (dbu): never reaches beyond the true distance."""
    n = 64
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / n)),
                                round(radius * math.sin(2 * math.pi * k / n))) for k in range(n)])


def beyond(nplus, ties, dist):
    """The N+ areas that have a part farther than dist (dbu) from every tie."""
    if ties.is_empty():
        return nplus.dup()
    cover = ties.minkowski_sum(disc(dist)).merged()
    return nplus.interacting(nplus - cover)


def lu_b(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise Unmeasurable("no Activ (1/0) in the top cell: LU.b can't be measured")
    # pwell as the deck derives it: the whole cell less NWell and PWell:block
    pwell = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    psd = region(layout, top, PSD)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    nplus.merge()
    violations = beyond(nplus, ties, LU_B_UM / dbu).count()
    margin = beyond(nplus, ties, MARGIN_UM / dbu).count()
    worst = 0.0  # the least distance (to 5 nm) that covers every N+ part
    if nplus.is_empty():
        pass
    elif ties.is_empty():
        worst = math.inf
    else:
        lo, hi = 0, round(LU_B_UM / dbu)
        while not beyond(nplus, ties, hi).is_empty():
            lo, hi = hi, 2 * hi
        while hi - lo > round(0.005 / dbu):
            mid = (lo + hi) // 2
            lo, hi = (mid, hi) if not beyond(nplus, ties, mid).is_empty() else (lo, mid)
        worst = hi * dbu
    return violations, margin, worst, nplus.count(), ties.count()


def wide_space(metal, dbu, width, run, space):
    """Count the markers where metal comes closer than space to a part wider than width."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                   shielded=False)
    return pairs.polygons().merged().count()


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: " + __doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        lu_count, margin, worst, n_nplus, n_ties = lu_b(layout, top)
        metals = {m: region(layout, top, ld) for m, ld in METALS.items()}
        if all(r.is_empty() for r in metals.values()):
            raise Unmeasurable("no Metal1-5 or TopMetal2 in the top cell: the spacing rules can't be measured")
    except Unmeasurable as err:
        print(f"kit_rules: FAIL: {err}", file=sys.stderr)
        return 2
    print(f"kit_rules: {argv[1]} top cell {top.name}: {n_nplus} N+ areas outside NWell, {n_ties} substrate ties")
    counts = {"lu_b_violations": lu_count}
    print(f"kit_rules.lu_b_violations = {lu_count}")
    print(f"kit_rules.lu_b_worst_um = {worst:.3f}")
    print(f"kit_rules.lu_b_beyond_margin = {margin}  (N+ areas with a part beyond {MARGIN_UM:g} um; gates nothing)")
    for name, m, width, run, space in WIDE_RULES:
        counts[name] = wide_space(metals[m], layout.dbu, width, run, space)
        print(f"kit_rules.{name} = {counts[name]}")
    failed = [name for name, n in counts.items() if n > 0]
    print("kit_rules: FAIL: " + ", ".join(failed) if failed else "kit_rules: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
