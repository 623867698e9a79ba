#!/usr/bin/env python3
"""moltro slope table writer"""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

SLOPE_CODES = 8
BOUNDS = SLOPE_CODES - 1
# The logic's probe count is 11 bits wide; a bound at the top stands for "never": PCLK stays
# under 160 MHz, 640 counts in the 4 us window
COUNT_MAX = 2047
# Corners whose probe counts lie within this share of each other read as one transistor corner
# and share one SCODE (percent)
GROUP_PCT = 1.0
# Leaves of the drawn core, simulated after extraction where they have a layout
DRAWN = ("sensor", "moltro_core")


class TableError(Exception):
    pass


def read_corner(path):
    """Figures of the slope bench from the output of 'signoff sim ... slope --corner C'."""
    text = Path(path).read_text() if Path(path).is_file() else None
    if text is None:
        raise TableError(f"{path}: no such log")
    for line in text.splitlines():
        found = re.match(r"^slope (\S+?)(?: \S+)*: (.*)$", line)
        if not found:
            continue
        figures = {}
        for pair in found.group(2).split(","):
            name, _, value = pair.strip().partition("=")
            try:
                figures[name] = float(value)
            except ValueError as error:
                raise TableError(f"{path}: '{pair.strip()}' is not name=number") from error
            if not math.isfinite(figures[name]):
                raise TableError(f"{path}: '{pair.strip()}' is not a finite number")
        needed = ["probe_count", "coarse", "icode_pass1", "best_scode"]
        needed += [f"drift_s{code}_pct" for code in range(SLOPE_CODES)]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise TableError(f"{path}: the slope bench printed no {', '.join(missing)}")
        count = figures["probe_count"]
        if count != int(count) or not 0 < count < COUNT_MAX:
            raise TableError(f"{path}: probe_count {count:g} is no count of a running index ring")
        return {
            "netlist": netlist_of(path, text),
            "corner": found.group(1),
            "count": int(count),
            "coarse": int(round(figures["coarse"])),
            "icode": int(round(figures["icode_pass1"])),
            "scode": int(round(figures["best_scode"])),
            "drift": [figures[f"drift_s{code}_pct"] for code in range(SLOPE_CODES)],
        }
    raise TableError(f"{path}: no line of slope figures")


def group_corners(points):
    """Corners in order of probe count, those within GROUP_PCT of a group's first joined to it."""
    if not points:
        raise TableError("no corners to build from")
    groups = []
    for point in sorted(points, key=lambda point: (point["count"], point["corner"])):
        if groups and point["count"] <= groups[-1][0]["count"] * (1 + GROUP_PCT / 100):
            groups[-1].append(point)
        else:
            groups.append([point])
    return groups


def choose_codes(groups):
    """SCODE of each group, non-decreasing with the count: least worst drift, then least sum."""
    best = None
    for codes in itertools.combinations_with_replacement(range(SLOPE_CODES), len(groups)):
        drifts = [point["drift"][code] for code, group in zip(codes, groups) for point in group]
        # Prefer, among equals, the codes nearest each group's own best
        distance = sum(abs(code - min(range(SLOPE_CODES), key=lambda c: max(p["drift"][c] for p in group)))
                       for code, group in zip(codes, groups))
        key = (round(max(drifts), 6), round(sum(drifts), 6), distance)
        if best is None or key < best[0]:
            best = (key, list(codes))
    return best[1]


def build_bounds(points):
    """Seven non-decreasing probe counts: SCODE is the number of them at or below a part's count.

    Each group of corners gets its chosen SCODE; between two groups SCODE follows the count on a
    straight line, rounded to the nearest code, and it holds its end values beyond them.
    """
    groups = group_corners(points)
    codes = choose_codes(groups)
    anchors = [(sum(point["count"] for point in group) / len(group), code) for group, code in zip(groups, codes)]
    bounds = []
    for level in range(1, SLOPE_CODES):
        if level <= anchors[0][1]:
            bounds.append(0)
        elif level > anchors[-1][1]:
            bounds.append(COUNT_MAX)
        else:
            (low_count, low_code), (high_count, high_code) = next(
                (low, high) for low, high in zip(anchors, anchors[1:]) if low[1] < level <= high[1])
            share = (level - 0.5 - low_code) / (high_code - low_code)
            bounds.append(math.ceil(low_count + share * (high_count - low_count)))
    assignment = {point["corner"]: code for group, code in zip(groups, codes) for point in group}
    return bounds, assignment


def slope_code(bounds, count):
    """SCODE for a probe count, as the logic and the decks read the bounds."""
    return sum(1 for bound in bounds if bound <= count)


def netlist_of(path, text):
    """Say whether the run simulated the drawn core extracted or as its schematic."""
    summary = re.search(r"^Not a sign-off\.(.*)$", text, re.M)
    if summary is None:
        raise TableError(f"{path}: no run summary ('Not a sign-off. ...') to tell the netlist")
    listed = re.search(r"Schematic of ([^;]*);", summary.group(1))
    schematic = {name.strip() for name in listed.group(1).split(",")} if listed else set()
    if any(cell in schematic for cell in DRAWN):
        return "the schematic"
    return "the extracted core"


def check_bounds(bounds):
    if len(bounds) != BOUNDS or any(not 0 <= bound <= COUNT_MAX or bound != int(bound) for bound in bounds):
        raise TableError(f"the table must hold {BOUNDS} counts from 0 to {COUNT_MAX}")
    if bounds != sorted(bounds):
        raise TableError("the bounds must not decrease")


def corner_rows(points, bounds, prefix):
    """One header row a corner: count, codes, its best SCODE and drift, the table's and drift."""
    lines = [f"{prefix} corner          probe count  COARSE  pass-1 ICODE  best SCODE  drift   table SCODE  drift"]
    for point in sorted(points, key=lambda point: (point["count"], point["corner"])):
        chosen = slope_code(bounds, point["count"])
        lines.append(f"{prefix} {point['corner']:<15} {point['count']:>11} {point['coarse']:>7} {point['icode']:>13} "
                     f"{point['scode']:>11} {point['drift'][point['scode']]:>5.2f} % {chosen:>12} "
                     f"{point['drift'][chosen]:>5.2f} %")
    return lines


def render(points, bounds, sources):
    check_bounds(bounds)
    lines = [
        "* moltro slope table",
        "* Generated by model/slope_table.py from the slope bench's output at " + ", ".join(sources) + ";",
        "* run 'make slope_table' to regenerate it, and edit the generator, not this file.",
        f"* Figures are from {points[0]['netlist']}; the probe count is the index ring's in the logic's",
        "* 4 us window at 27 C, and the drift is over -40 to 125 C from the 27 C calibration.",
        "*",
    ]
    lines += corner_rows(points, bounds, "*")
    lines += [
        "*",
        "* SCODE is the number of bounds at or below the probe count. Corners whose counts lie within",
        f"* {GROUP_PCT:g} % share one SCODE, the one of least worst drift; between corners SCODE follows the",
        f"* count on a straight line. A bound of {COUNT_MAX} is never reached.",
        "",
        "compose slope_bounds values " + " ".join(str(bound) for bound in bounds),
    ]
    return "\n".join(lines) + "\n"


def render_sv(points, bounds, sources, logs=()):
    """The bounds as a SystemVerilog function for rtl/moltro_cal.sv."""
    check_bounds(bounds)
    lines = [
        "// moltro slope table",
        "// Generated by model/slope_table.py from the slope bench's output at " + ", ".join(sources) + ",",
        f"// figures from {points[0]['netlist']}; run 'make slope_table' to regenerate it, and edit",
        "// the generator, not this file. benches/slope_table.inc holds the same bounds.",
    ]
    lines += [f"// read from {log}" for log in logs]
    lines += ["//"]
    lines += corner_rows(points, bounds, "//")
    lines += [
        "",
        "// SCODE from the index ring's count in the 4 us window: the number of bounds at or below it",
        "function automatic logic [2:0] slope_code(input logic [10:0] count);",
        "  slope_code = 3'd0;",
    ]
    lines += [f"  if (count >= 11'd{bound}) slope_code = 3'd{level};" for level, bound in enumerate(bounds, 1)]
    lines += ["endfunction"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Write the slope bounds from the slope bench's corner logs.")
    parser.add_argument("logs", nargs="+", help="output of 'signoff sim ... slope --corner C', one a corner")
    parser.add_argument("-o", "--output", default="benches/slope_table.inc")
    parser.add_argument("--sv", help="also write the bounds as a SystemVerilog include, e.g. rtl/moltro_slope_table.svh")
    args = parser.parse_args(argv[1:])
    try:
        points = []
        for path in args.logs:
            point = read_corner(path)
            print(f"slope_table: {point['corner']}: probe count {point['count']}, COARSE {point['coarse']}, "
                  f"pass-1 ICODE {point['icode']}, SCODE {point['scode']}, drift {point['drift'][point['scode']]:.2f} %")
            points.append(point)
        names = [point["corner"] for point in points]
        if len(set(names)) != len(names):
            raise TableError(f"a corner appears twice: {', '.join(names)}")
        netlists = {point["netlist"] for point in points}
        if len(netlists) != 1:
            raise TableError("the corners ran on different netlists: " + " and ".join(sorted(netlists)))
        bounds, assignment = build_bounds(points)
        text = render(points, bounds, names)
        sv_text = render_sv(points, bounds, names, args.logs) if args.sv else None
    except TableError as error:
        print(f"slope_table: {error}", file=sys.stderr)
        return 1
    for point in points:
        code = assignment[point["corner"]]
        print(f"slope_table: {point['corner']}: table SCODE {code}, drift {point['drift'][code]:.2f} %")
    print(f"slope_table: bounds {' '.join(str(bound) for bound in bounds)}")
    Path(args.output).write_text(text)
    print(f"slope_table: wrote {args.output}")
    if sv_text is not None:
        Path(args.sv).write_text(sv_text)
        print(f"slope_table: wrote {args.sv}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
