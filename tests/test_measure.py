"""Clock measurement tests."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402


def square(period, high, cycles, step, delay=0.0, edge=0.1e-9, vdd=1.8):
    """Sample a trapezoid clock: delay, then `cycles` periods."""
    times, values = [], []
    time = 0.0
    while time < delay + cycles * period:
        phase = (time - delay) % period if time >= delay else -1
        if phase < 0:
            value = 0.0
        elif phase < edge:
            value = vdd * phase / edge
        elif phase < high:
            value = vdd
        elif phase < high + edge:
            value = vdd * (1 - (phase - high) / edge)
        else:
            value = 0.0
        times.append(time)
        values.append(value)
        time += step
    return times, values


def write(path, times, values):
    path.write_text("".join(f"{t:.12e} {v:.6e}\n" for t, v in zip(times, values)))


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder / deck)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / deck.replace(".sp", ".txt")


# Synthetic signals

def test_sine_frequency_exact():
    period = 10e-9
    times = [n * 0.05e-9 for n in range(int(40 * period / 0.05e-9))]
    values = [0.9 + 0.9 * math.sin(2 * math.pi * t / period) for t in times]
    assert measure.frequency(times, values) == pytest.approx(1 / period, rel=1e-4)


def test_coarse_step_still_exact():
    # A 0.37 ns step over a 10 ns period: only interpolation gets 1e-4
    times, values = square(10e-9, 5e-9, 40, 0.37e-9, edge=1e-9)
    assert measure.frequency(times, values) == pytest.approx(100e6, rel=1e-4)


def test_not_twice_the_frequency():
    times, values = square(10e-9, 3e-9, 40, 0.02e-9)
    found = measure.frequency(times, values)
    assert found == pytest.approx(100e6, rel=1e-4)
    assert abs(found / 200e6 - 1) > 0.4


def test_duty_edges_not_swapped():
    times, values = square(10e-9, 3e-9, 40, 0.02e-9, edge=0.1e-9)
    assert measure.duty(times, values) == pytest.approx(30.0, abs=0.2)


def test_start_skips_settling():
    slow_t, slow_v = square(20e-9, 10e-9, 10, 0.02e-9)
    fast_t, fast_v = square(10e-9, 5e-9, 40, 0.02e-9)
    times = slow_t + [t + 200e-9 for t in fast_t]
    values = slow_v + fast_v
    assert measure.frequency(times, values, start=201e-9) == pytest.approx(100e6, rel=1e-4)
    assert measure.frequency(times, values) < 95e6


def test_too_few_cycles_fails():
    times, values = square(10e-9, 5e-9, 20, 0.02e-9)
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        measure.frequency(times, values)


def test_flat_signal_fails():
    times = [n * 1e-9 for n in range(100)]
    with pytest.raises(measure.MeasureError, match="no clock"):
        measure.frequency(times, [0.9] * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_departure_either_order(order):
    values = [99.0, 100.0, 102.5, 101.0][::order]
    assert measure.worst_departure_pct(100.0, values) == pytest.approx(2.5)
    values = [97.0, 100.0, 102.5][::order]
    assert measure.worst_departure_pct(100.0, values) == pytest.approx(-3.0)


def test_worst_departure_needs_values():
    with pytest.raises(measure.MeasureError):
        measure.worst_departure_pct(100.0, [])


# ngspice PULSE sources of known period

def test_ngspice_pulse_100mhz(tmp_path):
    times, values = measure.read_waveform(run_ngspice("pulse_period.sp", tmp_path))
    assert measure.frequency(times, values, start=5e-9) == pytest.approx(100e6, rel=1e-4)
    # 2.8 ns flat plus half of each 0.2 ns edge
    assert measure.duty(times, values, start=5e-9) == pytest.approx(30.0, abs=0.2)


def test_ngspice_pulse_slow_unequal_edges(tmp_path):
    times, values = measure.read_waveform(run_ngspice("pulse_slow.sp", tmp_path))
    assert measure.frequency(times, values) == pytest.approx(1 / 37e-9, rel=1e-4)
    # 25.25 ns flat plus half of the 1 ns rise and the 0.3 ns fall
    assert measure.duty(times, values) == pytest.approx(100 * 25.9 / 37, abs=0.2)


# Missing and garbled inputs

@pytest.mark.parametrize("name", ["garbled_text.txt", "garbled_time.txt", "garbled_columns.txt",
                                  "garbled_nan.txt", "empty.txt", "absent.txt"])
def test_bad_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_waveform(CASES / name)


def test_header_line_is_read(tmp_path):
    times, values = square(10e-9, 5e-9, 35, 0.05e-9)
    path = tmp_path / "named.txt"
    write(path, times, values)
    path.write_text(" time v(clk)\n" + path.read_text())
    found_t, _ = measure.read_waveform(path)
    assert len(found_t) == len(times)


# Bench entry points

def write_clock(folder, name, period, cycles=40):
    write(folder / f"{name}.txt", *square(period, period / 2, cycles, 0.05e-9))


def test_top_figures(tmp_path):
    for name, period in (("top_final", 10.02e-9), ("top_other", 9.93e-9), ("top_range0", 14e-9), ("top_range63", 7e-9)):
        write_clock(tmp_path, name, period, 120 if "range" not in name else 8)
    figures = measure.measure_top(tmp_path)
    assert figures["freq_err_pct"] == pytest.approx(100 * (1 / 10.02e-9 / 100e6 - 1), abs=0.01)
    assert figures["step_pct"] == pytest.approx(100 * (10.02 / 9.93 - 1), abs=0.01)
    assert figures["range_code0_mhz"] == pytest.approx(1e3 / 14, rel=1e-3)
    assert figures["range_code63_mhz"] == pytest.approx(1e3 / 7, rel=1e-3)


def test_top_kept_code_must_be_nearer(tmp_path):
    for name, period in (("top_final", 10.2e-9), ("top_other", 9.95e-9), ("top_range0", 14e-9), ("top_range63", 7e-9)):
        write_clock(tmp_path, name, period, 120)
    with pytest.raises(measure.MeasureError, match="further from target"):
        measure.measure_top(tmp_path)


def test_top_range_needs_four_cycles(tmp_path):
    for name, period in (("top_final", 10.02e-9), ("top_other", 9.93e-9), ("top_range63", 7e-9)):
        write_clock(tmp_path, name, period, 120)
    # Three whole cycles after the 10 ns skip are too few
    write(tmp_path / "top_range0.txt", *square(30e-9, 15e-9, 4, 0.05e-9))
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        measure.measure_top(tmp_path)


def test_top_missing_waveform_fails(tmp_path):
    write(tmp_path / "top_final.txt", *square(10e-9, 5e-9, 70, 0.05e-9))
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.measure_top(tmp_path)


def write_push(folder, periods, enable_period=10.05e-9):
    write_clock(folder, "push_1v80", periods["1v80"], 40)
    for supply in ("1v75", "1v85"):
        write_clock(folder, f"push_{supply}", periods[supply], 13)
    write_clock(folder, "push_en1v70", enable_period, 13)


def test_push_picks_worst_side(tmp_path):
    write_push(tmp_path, {"1v75": 10.1e-9, "1v80": 10e-9, "1v85": 9.97e-9})
    assert measure.measure_push(tmp_path)["push_pct"] == pytest.approx(100 * (1 - 10 / 10.1), abs=0.01)
    write_push(tmp_path, {"1v75": 9.97e-9, "1v80": 10e-9, "1v85": 10.1e-9})
    assert measure.measure_push(tmp_path)["push_pct"] == pytest.approx(100 * (1 - 10 / 10.1), abs=0.01)


def test_push_enable_departure_signed(tmp_path):
    write_push(tmp_path, {"1v75": 10e-9, "1v80": 10e-9, "1v85": 10e-9}, enable_period=10.05e-9)
    figures = measure.measure_push(tmp_path)
    assert figures["en_departure_pct"] == pytest.approx(100 * (10 / 10.05 - 1), abs=0.005)
    assert figures["f_en1v70_mhz"] == pytest.approx(1e3 / 10.05, rel=1e-4)
    write_push(tmp_path, {"1v75": 10e-9, "1v80": 10e-9, "1v85": 10e-9}, enable_period=9.95e-9)
    assert measure.measure_push(tmp_path)["en_departure_pct"] > 0.4


def test_push_needs_enable_run(tmp_path):
    write_push(tmp_path, {"1v75": 10e-9, "1v80": 10e-9, "1v85": 10e-9})
    (tmp_path / "push_en1v70.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.measure_push(tmp_path)


def test_drift_short_runs(tmp_path):
    periods = {"-40": 10.2e-9, "-10": 10.1e-9, "27": 10e-9, "60": 9.98e-9, "95": 10.05e-9, "125": 10.15e-9}
    for temp, period in periods.items():
        write_clock(tmp_path, f"drift_{temp}", period, 13)
        write_clock(tmp_path, f"drift_fixed_{temp}", period * (1 + 0.001 * (int(temp) - 27)), 7)
    figures = measure.measure_drift(tmp_path)
    assert figures["drift_pct"] == pytest.approx(100 * (1 - 10 / 10.2), abs=0.005)
    assert figures["drift_fixed_pct"] == pytest.approx(100 * (1 - 10 / (10.15 * 1.098)), abs=0.01)
    assert figures["f_m40_mhz"] == pytest.approx(1e3 / 10.2, rel=1e-4)


def test_startup_from_3us(tmp_path):
    write_clock(tmp_path, "startup_final", 10e-9, 13)
    # 3 us at a slow 20 ns period, then the final 10.05 ns period
    slow_t, slow_v = square(20e-9, 10e-9, 150, 0.05e-9)
    fast_t, fast_v = square(10.05e-9, 5e-9, 14, 0.05e-9)
    write(tmp_path / "startup_ramp.txt", slow_t + [t + 3e-6 for t in fast_t], slow_v + fast_v)
    figures = measure.measure_startup(tmp_path)
    assert figures["settle_err_pct"] == pytest.approx(100 * (1 - 10 / 10.05), abs=0.005)


# Slope codes

@pytest.mark.parametrize("order", [1, -1])
def test_best_slope_either_order(order):
    drifts = dict(list({0: 4.0, 1: 3.1, 2: 2.2, 3: 1.4, 4: 1.9, 5: 2.6, 6: 3.3, 7: 4.1}.items())[::order])
    assert measure.best_slope(drifts) == 3


def test_best_slope_needs_codes():
    with pytest.raises(measure.MeasureError):
        measure.best_slope({})


def test_slope_figures(tmp_path):
    # SCODE s drifts by |s - 6| * 0.5 % at -40 C, flat elsewhere
    for code in range(8):
        for temp in measure.DRIFT_TEMPS:
            period = 10e-9 * (1 + (0.005 * abs(code - 6) if temp == "-40" else 0))
            write_clock(tmp_path, f"slope_s{code}_{temp}", period, 13)
    figures = measure.measure_slope(tmp_path)
    assert figures["best_scode"] == 6
    assert figures["drift_s4_pct"] == pytest.approx(100 * (1 - 1 / 1.01), abs=0.005)
    assert figures["best_drift_pct"] == pytest.approx(0, abs=0.005)


# Settling of a DAC step

def exponential_step(start, end, tau, step_at=1.5e-6, stop=6.5e-6, dt=1e-9):
    times = [n * dt for n in range(int(stop / dt) + 1)]
    values = [start if t < step_at else end + (start - end) * math.exp(-(t - step_at) / tau) for t in times]
    return times, values


@pytest.mark.parametrize("start, end", [(1.0, 1.0082), (1.0082, 1.0)])
def test_one_code_step_settles_in_tau_ln2(start, end):
    times, values = exponential_step(start, end, 0.27e-6)
    lsb, residual, settle = measure.step_settling(times, values, 1.5e-6, 1)
    assert lsb == pytest.approx(0.0082, rel=1e-3)
    assert settle == pytest.approx(0.27e-6 * math.log(2), rel=0.01)
    # The residual keeps the sign of the start's side
    assert residual == pytest.approx((start - end) * math.exp(-1 / 0.27), rel=0.01)


def test_full_scale_step_uses_its_own_lsb():
    times, values = exponential_step(0.75, 0.75 + 63 * 0.0082, 0.27e-6)
    lsb, _, settle = measure.step_settling(times, values, 1.5e-6, 63)
    assert lsb == pytest.approx(0.0082, rel=1e-3)
    assert settle == pytest.approx(0.27e-6 * math.log(126), rel=0.01)


def test_ringing_counts_the_last_exit():
    # A kick the wrong way, then a decaying swing: settled only after the last excursion
    times = [n * 1e-9 for n in range(6501)]
    values = []
    for t in times:
        if t < 1.5e-6:
            values.append(1.0)
        else:
            age = t - 1.5e-6
            values.append(1.01 - 0.05 * math.exp(-age / 0.3e-6) * math.cos(2 * math.pi * age / 0.4e-6))
    lsb, _, settle = measure.step_settling(times, values, 1.5e-6, 1)
    # |0.05 exp(-t/0.3us) cos| first stays under 5 mV after the swing near 0.6 us
    assert 0.55e-6 < settle < 0.75e-6
    assert settle > 0.3e-6 * math.log(10) - 0.2e-6


def test_unsettled_step_fails():
    times, values = exponential_step(1.0, 1.5, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_settling(times, values, 1.5e-6, 63)


def test_flat_output_fails():
    times = [n * 1e-9 for n in range(6501)]
    with pytest.raises(measure.MeasureError, match="did not step"):
        measure.step_settling(times, [1.0] * len(times), 1.5e-6, 1)


def test_dac_step_figures(tmp_path):
    write(tmp_path / "dacstep_31_32.txt", *exponential_step(1.008, 1.016, 0.27e-6))
    write(tmp_path / "dacstep_0_63.txt", *exponential_step(0.75, 1.266, 0.27e-6))
    figures = measure.measure_dac_step(tmp_path)
    assert figures["mid_lsb_mv"] == pytest.approx(8.0, rel=1e-3)
    assert figures["full_lsb_mv"] == pytest.approx(516 / 63, rel=1e-3)
    assert figures["mid_settle_ns"] == pytest.approx(270 * math.log(2), rel=0.01)
    assert figures["mid_residual_lsb"] == pytest.approx(-math.exp(-1 / 0.27), rel=0.01)


def test_dac_step_missing_run_fails(tmp_path):
    write(tmp_path / "dacstep_31_32.txt", *exponential_step(1.008, 1.016, 0.27e-6))
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.measure_dac_step(tmp_path)


def test_main_fails_on_missing_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "nothing"))
    assert measure.main(["measure.py", "top"]) == 1
    assert "no such waveform" in capsys.readouterr().err
    assert measure.main(["measure.py", "bogus"]) == 2


def test_value_at_interpolates_and_refuses_outside():
    times, values = [0.0, 1e-6, 2e-6], [1.0, 3.0, 2.0]
    assert measure.value_at(times, values, 0.5e-6) == pytest.approx(2.0)
    assert measure.value_at(times, values, 1.5e-6) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.value_at(times, values, 2.5e-6)
