# Yield summary tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import yield_summary as ys  # noqa: E402


def write_sample(run, bench, corner, number, run_log, post_log):
    folder = Path(run) / "spec" / bench / f"{corner}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    (folder / "post.log").write_text(post_log)


def top_logs(icode, scode, coarse, error, step=0.9):
    return (f"trim: pass 1\nicode = {icode}\nscode = {scode}\ncoarse = {coarse}\n",
            f"freq_err_pct = {error}\nstep_pct = {step}\n")


def drift_logs(icode, drift):
    return f"icode = {icode}\nscode = 2\ncoarse = 1\n", f"drift_pct = {drift}\n"


# Build two samples of each bench, the second worse, written in either order
@pytest.fixture(params=[(1, 2), (2, 1)])
def runs(tmp_path, request):
    top, drift = tmp_path / "top", tmp_path / "drift"
    samples = {1: (top_logs(40, 2, 1, 0.3), drift_logs(40, 1.2)),
               2: (top_logs(63, 3, 1, -1.4), drift_logs(63, 3.4))}
    for number in request.param:
        (top_run, top_post), (drift_run, drift_post) = samples[number]
        write_sample(top, "top", "ss_cold", number, top_run, top_post)
        write_sample(drift, "drift", "ss_cold", number, drift_run, drift_post)
    return top, drift


def test_summary_spread_and_misses(runs):
    top, drift = runs
    summary = ys.summarise(ys.read_samples(top, "top", "ss_cold", 2), ys.read_samples(drift, "drift", "ss_cold", 2))
    assert (summary["icode_min"], summary["icode_max"]) == (40, 63)
    assert (summary["scale_min"], summary["scale_max"]) == (64, 87)
    assert summary["scale_sigma"] == pytest.approx(16.263, abs=1e-3)
    assert summary["scodes"] == [2, 3]
    assert summary["coarse_high"] == 2
    assert summary["worst_err_pct"] == pytest.approx(1.4)
    assert summary["worst_drift_pct"] == pytest.approx(3.4)
    assert summary["misses"] == {"err": [2], "function": [2], "drift": [2]}


def test_end_code_within_half_a_step_is_no_error():
    assert not ys.end_code({"icode": 63, "freq_err_pct": -0.4, "step_pct": 0.9})
    assert ys.end_code({"icode": 0, "freq_err_pct": 0.5, "step_pct": 0.9})
    assert not ys.end_code({"icode": 31, "freq_err_pct": 5.0, "step_pct": 0.9})


def test_main_prints_each_corner_line(runs, capsys):
    top, drift = runs
    assert ys.main(["yield_summary.py", "--corner", "ss_cold", "--samples", "2",
                    "--top", str(top), "--drift", str(drift)]) == 0
    out = capsys.readouterr().out
    assert "ss_cold: ICODE 40..63" in out
    assert "ss_cold: 1 samples drift over 3 %: 2" in out


def test_missing_sample_fails(runs):
    top, _ = runs
    with pytest.raises(ys.YieldError, match="2 samples of top at ss_cold, expected 16"):
        ys.read_samples(top, "top", "ss_cold", 16)


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, "top", "tt", 1, "icode = 31\nscode = 6\n", "freq_err_pct = 0.1\nstep_pct = 0.9\n")
    with pytest.raises(ys.YieldError, match="no coarse"):
        ys.read_samples(tmp_path, "top", "tt", 1)


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, "drift", "tt", 1, "icode = 31\nscode = 6\ncoarse = 0\n", "drift_pct = nan\n")
    with pytest.raises(ys.YieldError, match="not finite"):
        ys.read_samples(tmp_path, "drift", "tt", 1)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "top" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("icode = 31\n")
    with pytest.raises(ys.YieldError, match="post.log: missing"):
        ys.read_samples(tmp_path, "top", "tt", 1)
