"""The range-change comparison on synthetic runs with a known answer, and on missing or garbled tables."""
import numpy as np
import pytest

from jialf import range_change
from test_post import write_table

TCLK = 1e-6


def run(err_at, rdy_low=(10.2e-6, 20.2e-6), end=40e-6, stay=False, tone=0.3):
    """A table as the deck writes it: p2 high in the second half of each 1 us period, vout a tone plus
    `err_at(t)`, rdy low over `rdy_low`; the first pin change (tw) at 10.1 us, the clock change at 10 us."""
    t = np.linspace(0, end, int(end / 1e-9) // 10 + 1)
    p2 = np.where((t / TCLK) % 1.0 >= 0.5, 1.2, 0.0)
    vout = tone * np.sin(2 * np.pi * 3.125e3 * t) + (0 if stay else err_at(t))
    rdy = np.where((t >= rdy_low[0]) & (t < rdy_low[1]), 0.0, 1.2)
    columns = {"time": t, "vout": vout, "p2": p2, "rdy": rdy, "vdd": np.full_like(t, 1.2),
               "tc": np.full_like(t, 10.0e-6), "tw": np.full_like(t, 10.1e-6)}
    return columns


def figures(tmp_path, capsys, changed, stayed):
    (tmp_path / "c").mkdir()
    (tmp_path / "s").mkdir()
    write_table(tmp_path / "c", "range_change.dat", changed)
    write_table(tmp_path / "s", "range_change.dat", stayed)
    code = range_change.main([str(tmp_path / "c"), str(tmp_path / "s")])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_known_error(tmp_path, capsys):
    """An error of 8 mV that halves every period after rdy returns (21 us), and a large one while rdy = 0."""
    def err(t):
        return np.where(t < 20.2e-6, 0.2, 0.008 * 0.5 ** np.floor((t - 21e-6) / TCLK).clip(0))
    code, f = figures(tmp_path, capsys, run(err), run(err, stay=True))
    assert code == 0
    assert float(f["rdy_kept_samples"]) == 0      # the edge at 10 us lies before the change at 10.0 us
    assert float(f["err_first_mv"]) == pytest.approx(8.0, abs=0.01)
    assert float(f["err_max_mv"]) == pytest.approx(8.0, abs=0.01)
    assert float(f["err_max_pct"]) == pytest.approx(1.0, abs=0.002)
    assert float(f["rdy_back_us"]) == pytest.approx(11.0, abs=0.01)   # first p2 end with rdy = 1: 21 us
    assert float(f["samples"]) == 20


def test_samples_kept_while_rdy_is_still_high(tmp_path, capsys):
    """rdy falls only at 12.2 us: the p2 ends at 11 and 12 us count, with their error (50 mV, then 30 mV)."""
    def err(t):
        return np.where(t < 11.5e-6, 0.05, np.where(t < 12.5e-6, 0.03, 0.0))
    code, f = figures(tmp_path, capsys, run(err, rdy_low=(12.2e-6, 20.2e-6)), run(err, stay=True))
    assert code == 0
    assert float(f["rdy_kept_samples"]) == 2
    assert float(f["rdy_kept_err_mv"]) == pytest.approx(50.0, abs=0.01)
    assert float(f["err_max_mv"]) == pytest.approx(50.0, abs=0.01)
    assert float(f["err_first_mv"]) == pytest.approx(0.0, abs=0.01)


def test_phase_begun_before_the_change_is_the_old_range(tmp_path, capsys):
    """The clock changes at 9.7 us, inside the phase 2 that ends at 10 us: that phase holds the old range's
    output (200 mV off the run that stays, here) and is not compared, though it ends after the change; the
    phases from 10.5 us on are."""
    def err(t):
        return np.where(t < 10.0e-6, 0.2, 0.0)
    changed = run(err, rdy_low=(12.2e-6, 20.2e-6))
    changed["tc"] = np.full_like(changed["time"], 9.7e-6)
    code, f = figures(tmp_path, capsys, changed, run(err, stay=True))
    assert code == 0
    assert float(f["rdy_kept_samples"]) == 2          # the p2 ends at 11 and 12 us, not the one at 10 us
    assert float(f["rdy_kept_err_mv"]) == pytest.approx(0.0, abs=0.01)


def test_worst_sample_not_first(tmp_path, capsys):
    """After rdy returns the error is 1 mV, then 6 mV, then 2 mV; while rdy was still high, 30 mV then 50 mV:
    the largest of each group is not its first sample."""
    def err(t):
        kept = np.where(t < 11.5e-6, 0.03, 0.05)
        after = np.where(t < 21.5e-6, 0.001, np.where(t < 22.5e-6, 0.006, 0.002))
        return np.where(t < 12.5e-6, kept, np.where(t < 20.2e-6, 0.2, after))
    code, f = figures(tmp_path, capsys, run(err, rdy_low=(12.2e-6, 20.2e-6)), run(err, stay=True))
    assert code == 0
    assert float(f["rdy_kept_samples"]) == 2
    assert float(f["rdy_kept_err_mv"]) == pytest.approx(50.0, abs=0.01)
    assert float(f["err_first_mv"]) == pytest.approx(1.0, abs=0.01)
    assert float(f["err_max_mv"]) == pytest.approx(50.0, abs=0.01)


def test_worst_after_return_not_first(tmp_path, capsys):
    """No sample kept with rdy high; after rdy returns 1 mV, 6 mV, 2 mV: err_max 6 mV, err_first 1 mV."""
    def err(t):
        after = np.where(t < 21.5e-6, 0.001, np.where(t < 22.5e-6, 0.006, 0.002))
        return np.where(t < 20.2e-6, 0.2, after)
    code, f = figures(tmp_path, capsys, run(err), run(err, stay=True))
    assert code == 0
    assert float(f["rdy_kept_samples"]) == 0
    assert float(f["err_first_mv"]) == pytest.approx(1.0, abs=0.01)
    assert float(f["err_max_mv"]) == pytest.approx(6.0, abs=0.01)
    assert float(f["err_max_pct"]) == pytest.approx(0.75, abs=0.002)


def test_rdy_never_returns_fails(tmp_path, capsys):
    code, f = figures(tmp_path, capsys, run(lambda t: 0 * t, rdy_low=(10.2e-6, 1.0)), run(lambda t: 0 * t, stay=True))
    assert code == 1 and not f


def test_stayed_too_short_fails(tmp_path, capsys):
    code, f = figures(tmp_path, capsys, run(lambda t: 0 * t), run(lambda t: 0 * t, stay=True, end=30e-6))
    assert code == 1 and not f


def test_missing_and_garbled_fail(tmp_path, capsys):
    assert range_change.main([str(tmp_path), str(tmp_path)]) == 1
    (tmp_path / "range_change.dat").write_text("time vout p2\n0 0.1 x\n1e-6 0.2 0\n")
    assert range_change.main([str(tmp_path), str(tmp_path)]) == 1
    assert "= " not in capsys.readouterr().out
