#!/usr/bin/env python3
"""Figures of the cosim bench"""

import os
import sys
from pathlib import Path

from measure import MIN_CYCLES, TARGET_HZ, MeasureError, crossings, print_figures, read_waveform, threshold

# benches/cosim.sp releases RST_N at 1 us and joins the pins into one word
RESET_RELEASE = 1e-6
ICODE_MASK = 63
SCODE_SHIFT = 6
SCODE_MASK = 7
DONE_BIT = 512
ERR_BIT = 1024
COARSE_BIT = 2048
PEN_BIT = 4096
WORD_LIMIT = 8192

# The pins cross half the supply within a few samples of each other, so a word must hold this
# long to count as a change.
HOLD = 5e-9

# The clock settles for about 1 us after the final code's step, so the final frequency comes from
# the run's last cycles, which must begin this long after DONE.
FINAL_CYCLES = 40
SETTLED_AFTER = 1e-6


def stable_words(times, values):
    """The words that hold for HOLD or longer, each with the time it began."""
    words = []
    for time, value in zip(times, values):
        word = round(value)
        if abs(value - word) > 1e-6 or not 0 <= word < WORD_LIMIT:
            raise MeasureError(f"cosim_word.txt: {value:g} at {time:g} s is not a word of the pins")
        words.append(word)
    kept = []
    start = 0
    for index in range(1, len(words) + 1):
        if index < len(words) and words[index] == words[start]:
            continue
        # Keep a run that holds, or the last one, which the run's end cuts
        end = times[index] if index < len(words) else times[-1]
        held = end - times[start] >= HOLD or index == len(words)
        if held and (not kept or kept[-1][1] != words[start]):
            kept.append((times[start], words[start]))
        start = index
    return kept


def fields(word):
    return word & ICODE_MASK, (word >> SCODE_SHIFT) & SCODE_MASK, bool(word & DONE_BIT), bool(word & ERR_BIT)


def describe(word):
    icode, scode, done, err = fields(word)
    coarse = int(bool(word & COARSE_BIT))
    return f"icode {icode} scode {scode} coarse {coarse}" + " PEN" * bool(word & PEN_BIT) + " DONE" * done + " ERR" * err


def measure_cosim(folder):
    word_times, word_values = read_waveform(Path(folder, "cosim_word.txt"))
    clk_times, clk_values = read_waveform(Path(folder, "cosim_clk.txt"))

    # Print the trace of the pins
    trace = stable_words(word_times, word_values)
    for time, word in trace:
        print(f"cosim: {time * 1e6:9.4f} us  {describe(word)}")

    # Find DONE
    rises = [time for time, word in trace if word & DONE_BIT]
    if not rises:
        raise MeasureError(f"DONE never rose in the run, which ends at {word_times[-1] * 1e6:.3f} us")
    done_at = rises[0]
    icode, scode, _, err = fields(trace[-1][1])
    if not fields(trace[-1][1])[2]:
        raise MeasureError(f"DONE fell again at {trace[-1][0] * 1e6:.3f} us")
    print(f"cosim: final {describe(trace[-1][1])}")

    # Find the clock's rising edges after DONE
    window = [value for time, value in zip(clk_times, clk_values) if time >= done_at]
    if len(window) < 2:
        raise MeasureError(f"no clock samples after DONE at {done_at * 1e6:.3f} us")
    edges = crossings(clk_times, clk_values, threshold(window), True, done_at)
    if len(edges) < FINAL_CYCLES + MIN_CYCLES + 2:
        raise MeasureError(f"only {max(len(edges) - 1, 0)} whole cycles after DONE, "
                           f"need {FINAL_CYCLES + MIN_CYCLES + 1}")

    # Take the frequency right after DONE and over the last cycles
    at_done = MIN_CYCLES / (edges[MIN_CYCLES] - edges[0])
    last = edges[-FINAL_CYCLES - 1:]
    if last[0] - done_at < SETTLED_AFTER:
        raise MeasureError(f"the last {FINAL_CYCLES} cycles begin {(last[0] - done_at) * 1e6:.3f} us after DONE, "
                           f"before the clock has settled")
    final = FINAL_CYCLES / (last[-1] - last[0])
    return {
        "cosim_done_us": (done_at - RESET_RELEASE) * 1e6,
        "cosim_icode": icode,
        "cosim_scode": scode,
        "cosim_err": int(err),
        "cosim_f_mhz": final / 1e6,
        "cosim_err_pct": 100 * (final / TARGET_HZ - 1),
        "cosim_f_at_done_mhz": at_done / 1e6,
        "cosim_at_done_err_pct": 100 * (at_done / TARGET_HZ - 1),
    }


def main():
    print(f"cosim: reading the waveforms in {os.environ.get('SIGNOFF_DIR', '.')}")
    return print_figures("cosim_post.py", measure_cosim)


if __name__ == "__main__":
    sys.exit(main())
