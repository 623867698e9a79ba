"""cosim bench figure tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cosim_post  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import square, write  # noqa: E402

STEP = 0.1e-9


def word_of(icode, scode, done=False, err=False, coarse=False, pen=False):
    return icode + 64 * scode + 512 * done + 1024 * err + 2048 * coarse + 4096 * pen


def word_wave(changes, end):
    """Sample a word that takes each (time, word) of changes, on the bench's 100 ps grid."""
    times, values = [], []
    time, index = 0.0, 0
    while time < end:
        while index + 1 < len(changes) and changes[index + 1][0] <= time:
            index += 1
        times.append(time)
        values.append(float(changes[index][1]))
        time += STEP
    return times, values


def settling_clock(slow_until, slow_period, period, end, step=STEP / 4, vdd=1.8):
    """Sample a 50 % clock whose period is slow_period before slow_until and period after."""
    times, values = [], []
    time, phase = 0.0, 0.0
    while time < end:
        times.append(time)
        values.append(vdd if phase % 1 < 0.5 else 0.0)
        phase += step / (slow_period if time < slow_until else period)
        time += step
    return times, values


def write_run(folder, changes, end, period=10e-9):
    write(folder / "cosim_word.txt", *word_wave(changes, end))
    write(folder / "cosim_clk.txt", *square(period, period / 2, int(end / period), STEP / 4))


# Synthetic runs

CALIBRATION = [(0.0, word_of(32, 6)), (3.0e-6, word_of(32, 6, pen=True)), (4.0e-6, word_of(48, 2)),
               (4.5e-6, word_of(16, 2, coarse=True)), (5.8e-6, word_of(31, 2, coarse=True)),
               (6.0e-6, word_of(31, 2, done=True, coarse=True))]


def test_figures_of_a_calibration(tmp_path):
    write_run(tmp_path, CALIBRATION, 8e-6, period=10.05e-9)
    figures = cosim_post.measure_cosim(tmp_path)
    assert figures["cosim_done_us"] == pytest.approx(5.0, abs=0.001)
    assert (figures["cosim_icode"], figures["cosim_scode"], figures["cosim_err"]) == (31, 2, 0)
    assert figures["cosim_f_mhz"] == pytest.approx(100 / 1.005, rel=1e-4)
    assert figures["cosim_err_pct"] == pytest.approx(100 * (1 / 1.005 - 1), abs=1e-3)
    assert figures["cosim_f_at_done_mhz"] == pytest.approx(100 / 1.005, rel=1e-4)


def test_final_frequency_after_settling(tmp_path):
    # Slow for 0.5 us after DONE: the last cycles read the settled clock, the first ones the slow one
    write(tmp_path / "cosim_word.txt", *word_wave(CALIBRATION, 8e-6))
    write(tmp_path / "cosim_clk.txt", *settling_clock(6.5e-6, 10.4e-9, 10e-9, 8e-6))
    figures = cosim_post.measure_cosim(tmp_path)
    assert figures["cosim_f_mhz"] == pytest.approx(100, rel=1e-4)
    assert figures["cosim_f_at_done_mhz"] == pytest.approx(100 / 1.04, rel=1e-4)


def test_run_too_short_after_done(tmp_path):
    write_run(tmp_path, CALIBRATION, 7.1e-6)
    with pytest.raises(MeasureError, match="before the clock has settled"):
        cosim_post.measure_cosim(tmp_path)


def test_short_glitch_is_no_change():
    # Bits crossing 1 ns apart make a passing word that the trace leaves out
    times, values = word_wave([(0.0, word_of(32, 6)), (1e-6, word_of(0, 6)), (1.001e-6, word_of(48, 6))], 2e-6)
    assert [word for _, word in cosim_post.stable_words(times, values)] == [word_of(32, 6), word_of(48, 6)]


def test_no_done_fails(tmp_path):
    changes = [(0.0, word_of(32, 6)), (3e-6, word_of(63, 7, err=True))]
    write_run(tmp_path, changes, 4e-6)
    with pytest.raises(MeasureError, match="DONE never rose"):
        cosim_post.measure_cosim(tmp_path)


def test_too_few_cycles_after_done(tmp_path):
    changes = [(0.0, word_of(32, 6)), (3.9e-6, word_of(31, 6, done=True))]
    write_run(tmp_path, changes, 4e-6)
    with pytest.raises(MeasureError, match="whole cycles"):
        cosim_post.measure_cosim(tmp_path)


def test_not_a_word():
    with pytest.raises(MeasureError, match="not a word"):
        cosim_post.stable_words([0.0, 1e-9], [416.0, 416.5])
    with pytest.raises(MeasureError, match="not a word"):
        cosim_post.stable_words([0.0, 1e-9], [416.0, 8192.0])


def test_trace_names_coarse_and_the_probe():
    assert cosim_post.describe(word_of(48, 2, pen=True)) == "icode 48 scode 2 coarse 0 PEN"
    assert cosim_post.describe(word_of(31, 2, done=True, coarse=True)) == "icode 31 scode 2 coarse 1 DONE"


def test_missing_files_exit_nonzero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "cosim_post.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, timeout=60)
    assert done.returncode != 0
    assert "no such waveform" in done.stderr
