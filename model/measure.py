#!/usr/bin/env python3
"""Clock measurement from ngspice waveforms."""

import math
import os
import sys
from pathlib import Path

# Whole cycles for a frequency: long runs of the trim, short runs from the operating point,
# the intercept range's ends, and the fixed-VCTRL reference core
MIN_CYCLES = 30
SHORT_CYCLES = 8
RANGE_CYCLES = 4
FIXED_CYCLES = 4

# Skip the ring's first cycles in runs from the operating point (seconds); benches/trim.inc
# counts its long runs from the same time
RUN_START = 10e-9
# The supply ramp ends at 1 us; the start-up row looks 2 us later
STARTUP_RAMP_START = 3e-6
# The DAC step bench moves the code pins at 1.5 us and looks 1 us later
DAC_STEP_AT = 1.5e-6
DAC_RESIDUAL_AFTER = 1e-6

TARGET_HZ = 100e6
DRIFT_TEMPS = ["-40", "-10", "27", "60", "95", "125"]
PUSH_SUPPLIES = ["1v75", "1v85"]
SLOPE_CODES = range(8)
DAC_STEPS = {"mid": (31, 32), "full": (0, 63)}


class MeasureError(Exception):
    pass


def read_waveform(path):
    """Read a two-column ngspice wrdata file: time, value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        # Skip the vector-name header that 'set wr_vecnames' writes
        if number == 1 and not _is_number(words[0]):
            continue
        if len(words) != 2 or not all(map(_is_number, words)):
            raise MeasureError(f"{path}:{number}: not a 'time value' pair: {line.strip()[:60]}")
        time, value = float(words[0]), float(words[1])
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        if times and time <= times[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: no waveform in the file")
    return times, values


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(times, values, level, rising=True, start=0.0):
    """Times where the waveform crosses level, linearly interpolated between points."""
    found = []
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def threshold(values):
    """Mid-swing level of a rail-to-rail clock."""
    low, high = min(values), max(values)
    if high - low < 0.2:
        raise MeasureError(f"no clock: the signal swings only {high - low:.3f} V")
    return (low + high) / 2


def frequency(times, values, start=0.0, cycles=MIN_CYCLES):
    """Frequency from rising crossings over whole cycles after start; at least `cycles` of them."""
    window = [v for t, v in zip(times, values) if t >= start]
    if len(window) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    edges = crossings(times, values, threshold(window), True, start)
    if len(edges) - 1 < cycles:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole cycles after {start:g} s, need {cycles}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(times, values, start=0.0, cycles=MIN_CYCLES):
    """High time over period, in percent, from each rising edge to the next falling one."""
    window = [v for t, v in zip(times, values) if t >= start]
    level = threshold(window)
    rises = crossings(times, values, level, True, start)
    falls = crossings(times, values, level, False, start)
    highs = []
    for rise, following in zip(rises, rises[1:]):
        inside = [fall for fall in falls if rise < fall < following]
        if len(inside) != 1:
            raise MeasureError("edges do not alternate")
        highs.append((inside[0] - rise) / (following - rise))
    if len(highs) < cycles:
        raise MeasureError(f"only {len(highs)} whole cycles after {start:g} s, need {cycles}")
    return 100 * sum(highs) / len(highs)


def worst_departure_pct(reference, others):
    """Largest |f/f_ref - 1| in percent, signed as found."""
    if not others:
        raise MeasureError("no frequencies to compare")
    worst = max(others, key=lambda f: abs(f / reference - 1))
    return 100 * (worst / reference - 1)


def value_at(times, values, when):
    """Waveform value at a time, linearly interpolated."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= when:
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def step_settling(times, values, step_at, codes, after=DAC_RESIDUAL_AFTER, tail=0.2e-6):
    """Settling of a code step: LSB, residual `after` the step, and time to stay within half an LSB.

    The level before the step is the mean before step_at and the final level the mean of the
    last `tail` seconds, so the run must end settled. Returns (lsb, residual, settle_time) in volts
    and seconds; the residual is signed, final level subtracted.
    """
    if codes <= 0:
        raise MeasureError("a step needs at least one code")
    before = [v for t, v in zip(times, values) if t < step_at]
    ending = [v for t, v in zip(times, values) if t >= times[-1] - tail]
    if not before or len(ending) < 2 or times[-1] - tail <= step_at:
        raise MeasureError("the run does not hold a level before the step and a settled tail after it")
    initial = sum(before) / len(before)
    final = sum(ending) / len(ending)
    lsb = abs(final - initial) / codes
    if lsb == 0:
        raise MeasureError("the output did not step")
    band = lsb / 2
    residual = value_at(times, values, step_at + after) - final

    # Find the last point outside the band, then interpolate where it comes in
    outside = [index for index, (t, v) in enumerate(zip(times, values)) if t >= step_at and abs(v - final) > band]
    if not outside:
        raise MeasureError("the output never left half an LSB of its final level")
    last = outside[-1]
    if last == len(times) - 1 or times[last] >= times[-1] - tail:
        raise MeasureError("the output is still outside half an LSB at the end of the run")
    level = final + band if values[last] > final else final - band
    share = (level - values[last]) / (values[last + 1] - values[last])
    entered = times[last] + share * (times[last + 1] - times[last])
    return lsb, residual, entered - step_at


def _waveform(folder, name):
    return read_waveform(Path(folder, name))


def _frequency_of(folder, name, start=RUN_START, cycles=SHORT_CYCLES):
    times, values = _waveform(folder, name)
    return frequency(times, values, start, cycles)


def nearer_code_kept(final, other, target=TARGET_HZ):
    """The kept run must be at least as near to target as its neighbour."""
    if abs(final - target) > abs(other - target) * (1 + 1e-4):
        raise MeasureError(f"the kept code runs at {final / 1e6:.4f} MHz, further from target than its "
                           f"neighbour at {other / 1e6:.4f} MHz")


def measure_top(folder):
    final = _frequency_of(folder, "top_final.txt", cycles=MIN_CYCLES)
    other = _frequency_of(folder, "top_other.txt", cycles=MIN_CYCLES)
    nearer_code_kept(final, other)
    times, values = _waveform(folder, "top_final.txt")
    return {
        "f_mhz": final / 1e6,
        "freq_err_pct": 100 * (final / TARGET_HZ - 1),
        "step_pct": 100 * abs(other / final - 1),
        "duty_pct": duty(times, values, RUN_START),
        # Short runs over a few cycles: the range's ends, ICODE 0 with COARSE low and ICODE 63
        # with COARSE high, not accurate frequencies
        "range_code0_mhz": _frequency_of(folder, "top_range0.txt", cycles=RANGE_CYCLES) / 1e6,
        "range_code63_mhz": _frequency_of(folder, "top_range63.txt", cycles=RANGE_CYCLES) / 1e6,
    }


def drift_of(folder, pattern, cycles):
    """Frequencies at the drift temperatures and the worst departure from 27 C, in percent."""
    found = {temp: _frequency_of(folder, pattern.format(temp=temp), cycles=cycles) for temp in DRIFT_TEMPS}
    return found, abs(worst_departure_pct(found["27"], list(found.values())))


def measure_drift(folder):
    trimmed, drift = drift_of(folder, "drift_{temp}.txt", SHORT_CYCLES)
    fixed, drift_fixed = drift_of(folder, "drift_fixed_{temp}.txt", FIXED_CYCLES)
    figures = {"drift_pct": drift, "drift_fixed_pct": drift_fixed}
    # Name cold temperatures with m: a figure name holds no minus sign
    for temp in DRIFT_TEMPS:
        label = temp.replace("-", "m")
        figures[f"f_{label}_mhz"] = trimmed[temp] / 1e6
        figures[f"f_fixed_{label}_mhz"] = fixed[temp] / 1e6
    return figures


def measure_push(folder):
    nominal = _frequency_of(folder, "push_1v80.txt", cycles=MIN_CYCLES)
    found = {supply: _frequency_of(folder, f"push_{supply}.txt") for supply in PUSH_SUPPLIES}
    figures = {"push_pct": abs(worst_departure_pct(nominal, list(found.values())))}
    figures |= {"f_1v80_mhz": nominal / 1e6}
    figures |= {f"f_{supply}_mhz": value / 1e6 for supply, value in found.items()}
    # EN held at 1.70 V while VDD is 1.8 V, against EN on VDD
    low_enable = _frequency_of(folder, "push_en1v70.txt")
    figures["f_en1v70_mhz"] = low_enable / 1e6
    figures["en_departure_pct"] = 100 * (low_enable / nominal - 1)
    return figures


def measure_startup(folder):
    final = _frequency_of(folder, "startup_final.txt")
    early = _frequency_of(folder, "startup_ramp.txt", STARTUP_RAMP_START)
    return {"settle_err_pct": abs(100 * (early / final - 1)), "f_final_mhz": final / 1e6, "f_2us_mhz": early / 1e6}


def best_slope(drifts):
    """SCODE of least drift; a tie goes to the lower code."""
    if not drifts:
        raise MeasureError("no slope codes to compare")
    return min(sorted(drifts), key=lambda code: drifts[code])


def measure_slope(folder):
    drifts = {code: drift_of(folder, f"slope_s{code}_{{temp}}.txt", SHORT_CYCLES)[1] for code in SLOPE_CODES}
    best = best_slope(drifts)
    figures = {f"drift_s{code}_pct": value for code, value in drifts.items()}
    figures["best_scode"] = best
    figures["best_drift_pct"] = drifts[best]
    return figures


def measure_dac_step(folder):
    figures = {}
    for name, (first, second) in DAC_STEPS.items():
        times, values = _waveform(folder, f"dacstep_{first}_{second}.txt")
        lsb, residual, settle = step_settling(times, values, DAC_STEP_AT, abs(second - first))
        figures[f"{name}_lsb_mv"] = 1e3 * lsb
        figures[f"{name}_residual_mv"] = 1e3 * residual
        figures[f"{name}_residual_lsb"] = residual / lsb
        figures[f"{name}_settle_ns"] = 1e9 * settle
    return figures


BENCHES = {"top": measure_top, "drift": measure_drift, "push": measure_push, "startup": measure_startup,
           "slope": measure_slope, "dac_step": measure_dac_step}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads the waveforms in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return print_figures(f"measure.py {argv[1]}", BENCHES[argv[1]])


def print_figures(label, measure):
    """Measure the run in $SIGNOFF_DIR and print its figures; 1 when it can't be measured."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
