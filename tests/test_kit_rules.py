"""Tests of scripts/kit_rules.py (LU.b and wide-metal spacing on IHP SG13G2) on layouts built here.

Each layout is a clean base (an N+ area 1 um from its tie, a PMOS-like area and an ntap in an NWell,
wide lines beside neighbours just outside each rule) plus at most one fault. The clean base holds
near misses: a gap under the space over a run just at the limit, lines exactly at the width limit.
The script runs as a subprocess of the Python that runs these tests; it must have klayout.
"""
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "kit_rules.py"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)
WIDE = ["m1_wide_space", "m1_wide10_space"] + [f"m{n}_{k}" for n in (2, 3, 4, 5)
                                               for k in ("wide_space", "wide10_space")] + ["tm2_wide_space"]


def pair(shapes, ld, x, y, width, length, gap, nwidth, run):
    """A horizontal line (width x length, um) at (x, y) and a neighbour above it: gap, nwidth, run."""
    shapes[ld] += [(x, y, x + length, y + width), (x, y + width + gap, x + run, y + width + gap + nwidth)]


def clean_shapes():
    s = {ld: [] for ld in (ACTIV, PSD, NWELL, M1, M2, M3, TM2)}
    s[ACTIV] += [(0, 0, 2, 1), (3, 0, 4, 1)]           # N+ area, its far end 3 um from its tie
    s[PSD] += [(2.9, -0.1, 4.1, 1.1)]
    s[NWELL] += [(8, -2, 16, 4)]
    s[ACTIV] += [(9, 0, 11, 1), (13, 0, 14, 1)]         # P+ in the NWell (no tie) and an ntap (no N+ area)
    s[PSD] += [(8.9, -0.1, 11.1, 1.1)]
    pair(s, M1, 0, 10, 1.0, 5, 0.20, 0.16, 1.0)          # gap 0.20 < 0.22, run 1.0 not above 1
    pair(s, M1, 0, 14, 1.0, 5, 0.22, 0.16, 4.0)          # gap at the space
    pair(s, M1, 0, 18, 0.3, 5, 0.19, 0.3, 4.0)           # both lines 0.3: not wider than 0.3
    pair(s, M3, 0, 22, 0.5, 5, 0.24, 0.2, 4.0)           # gap at the space
    pair(s, M3, 0, 26, 0.39, 5, 0.22, 0.39, 4.0)         # both lines 0.39: not wider
    pair(s, M2, 20, 0, 12, 20, 0.5, 0.2, 10.0)           # 12 um wide, gap 0.5 < 0.6, run 10 not above
    pair(s, TM2, 0, 40, 6, 60, 4, 2, 50.0)               # 6 um wide, gap 4 < 5, run 50 not above
    s[M1] += [(10, 10, 15, 11), (12, 11, 12.2, 14), (20, 10, 21, 15), (20, 10, 25, 10.2)]  # T, L: no gap
    return s


def write(path, shapes, top="ota_core", extra_top=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def run(*args):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {k: float(v) for k, v in re.findall(r"^kit_rules\.(\w+) = (\S+)", done.stdout, re.M)}
    return done.returncode, figures, done.stdout + done.stderr


def test_clean_layout_passes(tmp_path):
    code, fig, out = run(write(tmp_path / "clean.gds", clean_shapes()))
    assert code == 0, out
    assert fig["lu_b_violations"] == 0 and fig["lu_b_beyond_margin"] == 0
    assert fig["lu_b_worst_um"] == pytest.approx(3.0, abs=0.03)
    assert all(fig[name] == 0 for name in WIDE), out
    assert "kit_rules: pass" in out


@pytest.mark.parametrize("x, worst, fails", [(29, 26.0, 1), (19, 16.0, 0)])
def test_lu_b_distance(tmp_path, x, worst, fails):
    """A 1 um N+ area 25 um from the tie (its far end 26) fails; one 15 um away passes, beyond the margin."""
    s = clean_shapes()
    s[ACTIV].append((x, 0, x + 1, 1))
    code, fig, out = run(write(tmp_path / "lu.gds", s))
    assert code == fails, out
    assert fig["lu_b_violations"] == fails and fig["lu_b_beyond_margin"] == 1
    assert fig["lu_b_worst_um"] == pytest.approx(worst, abs=0.05)
    assert all(fig[name] == 0 for name in WIDE), out


def test_lu_b_every_part_of_an_area(tmp_path):
    """A strip from 1 um to 21 um away from the tie: its last 1 um is beyond 20 um. (The kit's deck
    flags only an N+ area with no tie within 20 um at all, so it passes this one.)"""
    s = clean_shapes()
    s[ACTIV].append((5, 0, 25, 1))
    code, fig, out = run(write(tmp_path / "strip.gds", s))
    assert code == 1 and fig["lu_b_violations"] == 1, out
    assert fig["lu_b_worst_um"] == pytest.approx(21.0, abs=0.05)


def test_lu_b_nearest_tie_counts_in_both_orders(tmp_path):
    """Two ties 3 um and 28 um from the N+ area's far end, the near one drawn first or last."""
    for ties in ([(3, 0, 4, 1), (30, 0, 31, 1)], [(30, 0, 31, 1), (3, 0, 4, 1)]):
        s = {ACTIV: [(0, 0, 2, 1)] + ties, PSD: [(t[0] - 0.1, -0.1, t[2] + 0.1, 1.1) for t in ties],
             M1: [(0, 5, 1, 6)]}
        code, fig, out = run(write(tmp_path / "two.gds", s))
        assert code == 0 and fig["lu_b_worst_um"] == pytest.approx(3.0, abs=0.03), out


def test_lu_b_tie_ring_far_away(tmp_path):
    """A tie ring 60 um square round an N+ area at its centre: 29 um to the ring, inside its hole."""
    ring = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 1, 1, 59), (59, 1, 60, 59)]
    s = {ACTIV: ring + [(29.5, 29.5, 30.5, 30.5)], PSD: ring, M1: [(0, 70, 1, 71)]}
    code, fig, out = run(write(tmp_path / "ring.gds", s))
    assert code == 1 and fig["lu_b_violations"] == 1, out
    assert fig["lu_b_worst_um"] == pytest.approx(29.0, abs=0.05)


@pytest.mark.parametrize("rule, ld, width, length, gap, neighbour, run_um", [
    ("m1_wide_space", M1, 1.0, 5, 0.20, 0.2, 1.5),      # M1.e: 0.20 < 0.22 over 1.5 um
    ("m1_wide_space", M1, 1.0, 5, 0.20, 1.0, 1.5),      # the same beside a wide neighbour (the kit's deck misses it)
    ("m3_wide_space", M3, 0.5, 5, 0.22, 0.2, 3.0),      # M3.e: 0.22 < 0.24
    ("m2_wide10_space", M2, 12, 20, 0.5, 0.2, 15.0),    # M2.f: 0.5 < 0.6 beside a 12 um line over 15 um
    ("tm2_wide_space", TM2, 6, 60, 4, 2, 55.0),         # TM2.bR: 4 < 5 over 55 um
])
def test_one_wide_metal_violation(tmp_path, rule, ld, width, length, gap, neighbour, run_um):
    s = clean_shapes()
    pair(s, ld, 100, 0, width, length, gap, neighbour, run_um)
    code, fig, out = run(write(tmp_path / f"{rule}.gds", s))
    assert code == 1, out
    assert {k: v for k, v in fig.items() if k in WIDE and v} == {rule: 1}, out
    assert fig["lu_b_violations"] == 0
    assert f"FAIL: {rule}" in out


def test_named_top_cell_among_two(tmp_path):
    path = write(tmp_path / "two_tops.gds", clean_shapes(), extra_top="spare")
    code, _, out = run(path)
    assert code == 2 and "top cells: ota_core, spare" in out.replace("spare, ota_core", "ota_core, spare")
    assert run(path, "ota_core")[0] == 0
    code, _, out = run(path, "no_such_cell")
    assert code == 2 and "no cell no_such_cell" in out


def test_missing_file_fails(tmp_path):
    code, fig, out = run(tmp_path / "ota_core.gds")
    assert code == 2 and not fig and "no such layout file" in out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, fig, out = run(path)
    assert code == 2 and not fig and "can't read" in out


def test_truncated_gds_fails(tmp_path):
    good = write(tmp_path / "clean.gds", clean_shapes()).read_bytes()
    (tmp_path / "cut.gds").write_bytes(good[: len(good) // 2])
    code, fig, out = run(tmp_path / "cut.gds")
    assert code == 2 and not fig and "can't read" in out


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    code, fig, out = run(tmp_path / "empty.gds")
    assert code == 2 and not fig and "top cells: none" in out


def test_nokit_layers_fail(tmp_path):
    """A layout drawn on another kit's layers (the made-up nokit): no Activ, so nothing is measured."""
    code, fig, out = run(write(tmp_path / "nokit.gds", {(65, 20): [(0, 0, 2, 1)], (68, 20): [(0, 0, 5, 1)]}))
    assert code == 2 and not fig and "no Activ" in out


def test_no_metal_fails(tmp_path):
    s = {k: v for k, v in clean_shapes().items() if k in (ACTIV, PSD, NWELL)}
    code, fig, out = run(write(tmp_path / "nometal.gds", s))
    assert code == 2 and not fig and "no Metal1" in out
