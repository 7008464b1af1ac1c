"""The post scripts on tables written like the decks' own, and on missing or garbled ones."""
from pathlib import Path

import numpy as np
import pytest

from jialf import post
from test_measure import synthetic_run

CASES = Path(__file__).resolve().parent / "cases"


def write_table(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    (Path(folder) / name).write_text(text)


def test_filter_known_answer(tmp_path, capsys):
    """The filter bench's table: clk low while the output is held (p2 of the synthetic run), high while it is garbage;
    sampling before the clk rise gives the gains, before the clk fall (a swapped edge) the garbage."""
    t, vin, vout, p2 = synthetic_run(1e-6)
    write_table(tmp_path, "filter.dat", {"time": t, "vin": vin, "vout": vout, "clk": 1.2 - p2, "vdd": np.full_like(t, 1.2)})
    assert post.main(["filter", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_fc_db"]) == pytest.approx(-3.0, abs=0.02)
    assert float(printed["gain_lo_db"]) == pytest.approx(0.0, abs=0.02)
    assert float(printed["gain_hi_db"]) == pytest.approx(-23.0, abs=0.05)


def test_missing_table_fails(tmp_path, capsys):
    assert post.main(["filter", str(tmp_path)]) == 1
    assert "= " not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["garbled_filter.dat", "truncated_filter.dat", "no_vout_filter.dat"])
def test_garbled_table_fails(tmp_path, capsys, case):
    (tmp_path / "filter.dat").write_text((CASES / case).read_text())
    assert post.main(["filter", str(tmp_path)]) == 1
    assert "= " not in capsys.readouterr().out


@pytest.mark.parametrize("cms", [(0.612, 0.590), (0.590, 0.612)])
def test_vocm_picks_the_farther_in_either_order(tmp_path, capsys, cms):
    t = np.linspace(0, 15e-6, 3000)
    write_table(tmp_path, "vocm.dat", {"time": t, "cm1": np.full_like(t, cms[0]), "cm2": np.full_like(t, cms[1]),
                                       "tclk": np.full_like(t, 1e-6)})
    assert post.main(["vocm", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vocm_mv"]) == pytest.approx(612.0, abs=0.01)


def test_startup_time(tmp_path, capsys):
    """Common modes that enter the window at 20 us and stay: t_start is the first p2 end after that."""
    t = np.linspace(0, 60e-6, 60001)
    p2 = np.where(((t / 1e-6) % 1.0 > 0.5) & (t > 10e-6), 1.2, 0.0)
    cm = np.where(t < 20e-6, 0.3, 0.605)
    write_table(tmp_path, "startup.dat", {"time": t, "cm1": cm, "cm2": np.full_like(t, 0.6), "p2": p2,
                                          "vdd": np.full_like(t, 1.2)})
    assert post.main(["startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_start_us"]) == pytest.approx(21.0, abs=0.01)


@pytest.mark.parametrize("late", ["cm1", "cm2"])
def test_startup_waits_for_the_later_common_mode(tmp_path, capsys, late):
    """One common mode enters the window at 20 us, the other at 30 us, in either order: t_start is the first
    p2 end after 30 us (a measure that reads one OTA only gives 21 us for one of the two orders)."""
    t = np.linspace(0, 60e-6, 60001)
    p2 = np.where(((t / 1e-6) % 1.0 > 0.5) & (t > 10e-6), 1.2, 0.0)
    early, slow = np.where(t < 20e-6, 0.3, 0.605), np.where(t < 30e-6, 0.9, 0.595)
    cms = {"cm1": slow, "cm2": early} if late == "cm1" else {"cm1": early, "cm2": slow}
    write_table(tmp_path, "startup.dat", {"time": t, **cms, "p2": p2, "vdd": np.full_like(t, 1.2)})
    assert post.main(["startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_start_us"]) == pytest.approx(31.0, abs=0.01)


def thd_run(tclk, harmonics, settle, count=80, early=None):
    """A record like benches/model/thd_tran.sp's: p2 high over the second half of each period, a tone in bin 1
    of `count` samples at the input and at the output, the output held from the end of phase 1 to the end of
    the period with the harmonics {order: amplitude relative to the tone} added, garbage (its negative) in
    phase 1. `early` harmonics are added only before period post.THD_SETTLE (a start transient that the
    long window leaves out and the short one sees)."""
    periods, per = settle + count + 3, 200
    t = np.arange(periods * per) * tclk / per
    phase = (t / tclk) % 1.0
    p2 = np.where((phase > 0.52) & (phase < 0.98), 1.2, 0.0)
    n_at = np.floor(t / tclk)
    vin = 0.2 * np.sin(2 * np.pi * t / (count * tclk))
    held = 0.1 * np.sin(2 * np.pi * n_at / count + 0.4)
    held += sum(0.1 * a * np.sin(2 * np.pi * h * n_at / count + 0.1 * h) for h, a in harmonics.items())
    for h, a in (early or {}).items():
        held += np.where(n_at < post.THD_SETTLE, 0.1 * a * np.sin(2 * np.pi * h * n_at / count), 0.0)
    vout = np.where(phase >= 0.5, held, -held)
    return {"time": t, "vin": vin, "vout": vout, "p2": p2, "vdd": np.full_like(t, 1.2)}


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("tclk", [1e-6, 4e-6])
def test_thd_known_answer(tmp_path, capsys, tclk):
    """HD2 at 1e-3 and HD3 at 3e-4 of the tone: THD = 20 log10(sqrt(1e-6 + 9e-8)) = -59.63 dB in both windows; the
    tone's gain is 0.1/0.2 = -6.02 dB. Sampling at the wrong edge of p2 or counting from the record's start would
    not read these."""
    write_table(tmp_path, "thd_tran.dat", thd_run(tclk, {2: 1e-3, 3: 3e-4}, post.THD_SETTLE, post.THD_COUNT))
    assert post.main(["thd", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["thd_tran_db"] == pytest.approx(-59.63, abs=0.02)
    assert printed[f"thd_tran_{post.THD_SETTLE_SHORT}_db"] == pytest.approx(-59.63, abs=0.02)
    assert printed["gain_tone_db"] == pytest.approx(-6.02, abs=0.01)


def test_thd_two_windows_known_answer(tmp_path, capsys):
    """A start transient at HD4's bin, 1e-2 of the tone, until period THD_SETTLE (60): the long window reads the
    steady HD3 alone (1e-3: -60.00 dB); the short one (after 25) holds the transient in 35 of its 80 samples and
    reads the THD of those samples, summed by hand below (above -45 dB). Two windows that read the same table
    at the same place would not give both."""
    run = thd_run(1e-6, {3: 1e-3}, post.THD_SETTLE, post.THD_COUNT, early={4: 1e-2})
    write_table(tmp_path, "thd_tran.dat", run)
    assert post.main(["thd", str(tmp_path)]) == 0
    printed = printed_figures(capsys)
    assert printed["thd_tran_db"] == pytest.approx(-60.0, abs=0.02)
    # the short window by hand: samples 25..104 of the held output, harmonics 2..9 of bin 1
    n = np.arange(post.THD_SETTLE_SHORT, post.THD_SETTLE_SHORT + post.THD_COUNT)
    y = 0.1 * np.sin(2 * np.pi * n / 80 + 0.4) + 1e-4 * np.sin(2 * np.pi * 3 * n / 80 + 0.3)
    y += np.where(n < post.THD_SETTLE, 1e-3 * np.sin(2 * np.pi * 4 * n / 80), 0.0)
    want = post.thd_db(y, 1)
    assert want > -45
    assert printed[f"thd_tran_{post.THD_SETTLE_SHORT}_db"] == pytest.approx(want, abs=0.02)


def test_thd_too_short_a_record_fails(tmp_path, capsys):
    """A record that holds the short window (25 + 80 periods) but not the long one (60 + 80) gives no figure."""
    run = thd_run(1e-6, {3: 1e-3}, post.THD_SETTLE, post.THD_COUNT)
    short = run["time"] < (post.THD_SETTLE + post.THD_COUNT - 5) * 1e-6
    assert short.sum() / 200 > post.THD_SETTLE_SHORT + post.THD_COUNT + 5          # 200 points a period
    write_table(tmp_path, "thd_tran.dat", {k: v[short] for k, v in run.items()})
    assert post.main(["thd", str(tmp_path)]) == 1
    assert "= " not in capsys.readouterr().out


@pytest.mark.parametrize("case", ["garbled_filter.dat", "no_vout_filter.dat"])
def test_thd_garbled_table_fails(tmp_path, capsys, case):
    (tmp_path / "thd_tran.dat").write_text((CASES / case).read_text())
    assert post.main(["thd", str(tmp_path)]) == 1
    assert "= " not in capsys.readouterr().out


def test_startup_that_never_settles_fails(tmp_path, capsys):
    t = np.linspace(0, 60e-6, 60001)
    p2 = np.where(((t / 1e-6) % 1.0 > 0.5) & (t > 10e-6), 1.2, 0.0)
    write_table(tmp_path, "startup.dat", {"time": t, "cm1": np.full_like(t, 0.5), "cm2": np.full_like(t, 0.6),
                                          "p2": p2, "vdd": np.full_like(t, 1.2)})
    assert post.main(["startup", str(tmp_path)]) == 1
    assert "t_start_us" not in capsys.readouterr().out


def test_unknown_job_is_refused():
    assert post.main(["nonsense"]) == 2


WINDOW = {"vcmi_lo": 0.55, "vcmi_hi": 0.70, "vincm_lo": 0.55, "vincm_hi": 0.65}


def write_vcmi_run(folder, name, cm1, cm2, sum1, sum2, vcmi, vincm, drop=()):
    """A vcmi-bench table: constant levels over 20 periods of 1 us (vcmo 0.60 V)."""
    t = np.linspace(0, 20e-6, 4001)
    columns = {"time": t, "cm1": np.full_like(t, cm1), "cm2": np.full_like(t, cm2), "sum1": np.full_like(t, sum1),
               "sum2": np.full_like(t, sum2), "tclk": np.full_like(t, 1e-6), "vcmi_v": np.full_like(t, vcmi),
               "vcmo_v": np.full_like(t, 0.6), "vincm_v": np.full_like(t, vincm)}
    write_table(folder, name, {key: value for key, value in columns.items() if key not in drop})


def test_vcmi_known_answer(tmp_path):
    """Both corners, unequal levels: the farther output CM, the summing nodes, and the charge balance's levels
    (OTA1: 2*vcmi - (vin_cm + cm2)/2; OTA2: (cm1 + 2*vcmi - cm2)/2, with the core's equal counts)."""
    write_vcmi_run(tmp_path, "vocm_hi.dat", 0.625, 0.612, 0.820, 0.705, 0.70, 0.55)
    write_vcmi_run(tmp_path, "vocm_lo.dat", 0.590, 0.596, 0.480, 0.552, 0.55, 0.65)
    got = post.vcmi_figures(tmp_path, WINDOW)
    assert got["vocm_hi_mv"] == pytest.approx(625.0, abs=0.01)
    assert got["vocm_lo_mv"] == pytest.approx(590.0, abs=0.01)
    assert got["vocm2_hi_mv"] == pytest.approx(612.0, abs=0.01)
    assert got["vsum1_hi_mv"] == pytest.approx(820.0, abs=0.01)
    assert got["vsum2_lo_mv"] == pytest.approx(552.0, abs=0.01)
    assert got["vsum1_hi_calc_mv"] == pytest.approx(819.0, abs=0.01)
    assert got["vsum2_hi_calc_mv"] == pytest.approx(706.5, abs=0.01)
    assert got["vsum1_lo_calc_mv"] == pytest.approx(477.0, abs=0.01)
    assert got["vsum2_lo_calc_mv"] == pytest.approx(547.0, abs=0.01)


@pytest.mark.parametrize("cms", [(0.612, 0.625), (0.625, 0.612)])
def test_vcmi_picks_the_farther_in_either_order(tmp_path, cms):
    write_vcmi_run(tmp_path, "vocm_hi.dat", *cms, 0.82, 0.70, 0.70, 0.55)
    write_vcmi_run(tmp_path, "vocm_lo.dat", cms[1] - 0.03, cms[0] - 0.03, 0.48, 0.55, 0.55, 0.65)
    got = post.vcmi_figures(tmp_path, WINDOW)
    assert got["vocm_hi_mv"] == pytest.approx(625.0, abs=0.01)
    assert got["vocm_lo_mv"] == pytest.approx(582.0, abs=0.01)


@pytest.mark.parametrize("fault", ["vcmi", "vincm", "column", "missing"])
def test_vcmi_refuses_a_wrong_or_garbled_run(tmp_path, capsys, fault):
    """A run at another level than the window's corner, a table without a column, or no table: no figures."""
    write_vcmi_run(tmp_path, "vocm_lo.dat", 0.59, 0.596, 0.48, 0.552, 0.55, 0.65)
    if fault == "vcmi":
        write_vcmi_run(tmp_path, "vocm_hi.dat", 0.625, 0.612, 0.82, 0.705, 0.60, 0.55)
    elif fault == "vincm":
        write_vcmi_run(tmp_path, "vocm_hi.dat", 0.625, 0.612, 0.82, 0.705, 0.70, 0.60)
    elif fault == "column":
        write_vcmi_run(tmp_path, "vocm_hi.dat", 0.625, 0.612, 0.82, 0.705, 0.70, 0.55, drop=("sum2",))
    with pytest.raises((post.MeasureError, post.WaveError)):
        post.vcmi_figures(tmp_path, WINDOW)
    (tmp_path / "vocm_lo.dat").unlink()
    assert post.main(["vcmi", str(tmp_path)]) == 1
    assert "= " not in capsys.readouterr().out


def test_window_bounds(tmp_path):
    path = tmp_path / "window.spi"
    path.write_text("* window\n.param vcmi_lo = 0.55 vcmi_hi = 0.70\n.param vincm_lo = 0.5 vincm_hi = 0.65\n")
    assert post.window_bounds(path) == {"vcmi_lo": 0.55, "vcmi_hi": 0.70, "vincm_lo": 0.5, "vincm_hi": 0.65}
    path.write_text("* window\n.param vcmi_lo = 0.55 vcmi_hi = 0.70\n.param vincm_lo = 0.5\n")
    with pytest.raises(post.MeasureError):
        post.window_bounds(path)
    assert set(post.window_bounds()) == {"vcmi_lo", "vcmi_hi", "vincm_lo", "vincm_hi"}
