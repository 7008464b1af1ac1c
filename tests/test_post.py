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
    t, vin, vout, p2 = synthetic_run(1e-6)
    write_table(tmp_path, "filter.dat", {"time": t, "vin": vin, "vout": vout, "p2": p2, "vdd": np.full_like(t, 1.2)})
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


def test_startup_that_never_settles_fails(tmp_path, capsys):
    t = np.linspace(0, 60e-6, 60001)
    p2 = np.where(((t / 1e-6) % 1.0 > 0.5) & (t > 10e-6), 1.2, 0.0)
    write_table(tmp_path, "startup.dat", {"time": t, "cm1": np.full_like(t, 0.5), "cm2": np.full_like(t, 0.6),
                                          "p2": p2, "vdd": np.full_like(t, 1.2)})
    assert post.main(["startup", str(tmp_path)]) == 1
    assert "t_start_us" not in capsys.readouterr().out


def test_unknown_job_is_refused():
    assert post.main(["nonsense"]) == 2
