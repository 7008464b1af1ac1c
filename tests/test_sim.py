"""scripts/sim.py (make typ/corners): a bench with no figures fails, rows of the other range are marked."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sim  # noqa: E402

RANGES = {"idd_narrow": {1.0}, "gain_fc": {0.0, 1.0}}


def test_figures_pass_and_other_range_rows_are_marked():
    text = ("filter tt narrow=0.0: gain_lo_db=-0.0029, gain_fc_db=-3.0146, idd_ua=89.6\n"
            "row gain_fc, met on the schematic: -3.0146 dB (at least -3.5) at tt narrow=0.0\n"
            "row idd_narrow, missed on the schematic: 89.6 uA (at most 50) at tt narrow=0.0\n")
    problems, notes = sim.check(text, ["filter"], 0.0, RANGES)
    assert problems == []
    assert len(notes) == 1 and "idd_narrow" in notes[0]


def test_missing_layout_is_no_figures():
    # the line signoff printed when make typ ran before the GDS was drawn (a clean clone)
    text = "filter tt narrow=0.0: layout of ota_core: there is no file build/gds/ota_core.gds\n"
    problems, _ = sim.check(text, ["filter"], 0.0, RANGES)
    assert len(problems) == 1


def test_failed_samples_none_and_absent_bench_fail():
    text = ("vocm tt narrow=0.0: vocm_mv=600.4\n"
            "vocm tt narrow=0.0 mismatch: 10 of 10 runs failed: ngspice: timestep too small\n"
            "filter tt narrow=0.0: gain_fc_db=none\n")
    problems, _ = sim.check(text, ["vocm", "filter", "startup"], 0.0, RANGES)
    assert len(problems) == 3


def test_expected_runs_count_corners_and_samples():
    # vocm feeds vocm_mismatch (10 samples, at tt only); filter feeds no sampled row
    assert sim.expected_runs(["filter", "vocm"], ["tt"]) == 12
    assert sim.expected_runs(["filter", "vocm"], ["ss_cold", "ff_hot"]) == 4
    assert sim.expected_runs(["vocm"], ["tt"], samples=0) == 1


def test_progress_prints_ended_runs_only(tmp_path, capsys):
    import progress
    ended, running = tmp_path / "spec/filter/tt_narrow_0.0", tmp_path / "spec/filter/ss_cold_narrow_0.0"
    for run in (ended, running):
        run.mkdir(parents=True)
        (run / "run.sp").write_text("* deck\n")
    (ended / "run.log").write_text("ngspice says\ngain_fc_db = -3.01\nidd_ua = 114.6\n")
    done = set()
    assert progress.report(tmp_path, done, 3, 0.0) == 2
    out = capsys.readouterr().out
    assert "tt_narrow_0.0 ended: gain_fc_db=-3.01, idd_ua=114.6 (2 of 3 left)" in out
    assert "ss_cold" not in out
    (running / "run.log").write_text("gain_fc_db = -3.02\n")
    progress.report(tmp_path, done, 3, 0.0)
    assert "ss_cold_narrow_0.0 ended: gain_fc_db=-3.02 (1 of 3 left)" in capsys.readouterr().out


def test_progress_waits_for_the_post_script(tmp_path, capsys, monkeypatch):
    """A deck whose figures come from its post script: nothing is printed until post.log is there, then the
    post script's figures; a run that prints nothing at all is printed after WAIT_S with no figure."""
    import progress
    run, silent = tmp_path / "spec/vocm/tt_narrow_0.0", tmp_path / "spec/vocm/ss_hot_narrow_0.0"
    for folder in (run, silent):
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* deck\n")
        (folder / "run.log").write_text("ngspice says\n")
    done, waiting = set(), {}
    progress.report(tmp_path, done, 2, 0.0, waiting)
    assert "ended" not in capsys.readouterr().out
    (run / "post.log").write_text("vocm_mv = 603.59\n")
    progress.report(tmp_path, done, 2, 0.0, waiting)
    out = capsys.readouterr().out
    assert "tt_narrow_0.0 ended: vocm_mv=603.59" in out and "ss_hot" not in out
    monkeypatch.setattr(progress, "WAIT_S", 0.0)
    progress.report(tmp_path, done, 2, 0.0, waiting)
    assert "ss_hot_narrow_0.0 ended: no figure in its log" in capsys.readouterr().out
