#!/usr/bin/env python3
"""moltro yield summary"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

# Limits of the specification's rows that each sample is held to
FUNCTION_PCT = 1.0
DRIFT_PCT = 3.0
# Codes that COARSE adds to ICODE, so that the two ranges read as one scale
COARSE_CODES = 24
# Figures each sample's logs must hold, by bench
NEEDED = {
    "top": ("icode", "scode", "coarse", "freq_err_pct", "step_pct"),
    "drift": ("icode", "scode", "coarse", "drift_pct"),
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class YieldError(Exception):
    pass


def read_figures(folder, names):
    """Figures printed as 'name = value' in a sample's run.log and post.log."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            raise YieldError(f"{path}: missing")
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) in names:
                try:
                    value = float(match.group(2))
                except ValueError as error:
                    raise YieldError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from error
                if not math.isfinite(value):
                    raise YieldError(f"{path}: {match.group(1)} is not finite")
                found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise YieldError(f"{folder}: no {', '.join(missing)}")
    return found


def read_samples(run, bench, corner, count):
    """Each sample's figures from a 'signoff sim --samples' folder, in sample order."""
    base = Path(run) / "spec" / bench
    folders = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(SAMPLE.search(path.name).group(1)))
    if len(folders) != count:
        raise YieldError(f"{base}: {len(folders)} samples of {bench} at {corner}, expected {count}")
    return {int(SAMPLE.search(path.name).group(1)): read_figures(path, NEEDED[bench]) for path in folders}


def end_code(figures):
    """True where the search ended at an end of its range and missed by more than half a step."""
    at_end = figures["icode"] in (0, 63)
    return at_end and abs(figures["freq_err_pct"]) > figures["step_pct"] / 2


def summarise(top, drift):
    """Spread of the codes and the samples that miss, over both benches' samples."""
    codes = [figures["icode"] for figures in top.values()]
    scale = [figures["icode"] + COARSE_CODES * figures["coarse"] for figures in top.values()]
    misses = {"err": [], "function": [], "drift": []}
    for sample, figures in top.items():
        if end_code(figures):
            misses["err"].append(sample)
        if abs(figures["freq_err_pct"]) > FUNCTION_PCT:
            misses["function"].append(sample)
    for sample, figures in drift.items():
        if figures["drift_pct"] > DRIFT_PCT:
            misses["drift"].append(sample)
    return {
        "icode_min": min(codes),
        "icode_max": max(codes),
        "scale_min": min(scale),
        "scale_max": max(scale),
        "scale_sigma": statistics.stdev(scale) if len(scale) > 1 else 0.0,
        "scodes": sorted({int(figures["scode"]) for figures in top.values()}),
        "coarse_high": sum(1 for figures in top.values() if figures["coarse"] >= 0.5),
        "worst_err_pct": max(abs(figures["freq_err_pct"]) for figures in top.values()),
        "worst_drift_pct": max(figures["drift_pct"] for figures in drift.values()),
        "misses": misses,
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Summarise mismatch samples of top and drift at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--top", required=True, help="the --out folder of the top bench's samples")
    parser.add_argument("--drift", required=True, help="the --out folder of the drift bench's samples")
    args = parser.parse_args(argv[1:])
    try:
        print(f"yield: reading {args.samples} samples of top and drift at {args.corner}")
        top = read_samples(args.top, "top", args.corner, args.samples)
        drift = read_samples(args.drift, "drift", args.corner, args.samples)
        summary = summarise(top, drift)
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    misses = summary["misses"]
    print(f"{args.corner}: ICODE {summary['icode_min']:.0f}..{summary['icode_max']:.0f}, "
          f"ICODE + {COARSE_CODES} COARSE {summary['scale_min']:.0f}..{summary['scale_max']:.0f} "
          f"(sigma {summary['scale_sigma']:.2f}), SCODE {','.join(map(str, summary['scodes']))}, "
          f"COARSE high in {summary['coarse_high']} of {args.samples}, "
          f"worst error {summary['worst_err_pct']:.2f} %, worst drift {summary['worst_drift_pct']:.2f} %")
    for kind, what in (("err", "ended at an end code (ERR)"), ("function", f"outside +-{FUNCTION_PCT:g} %"),
                       ("drift", f"drift over {DRIFT_PCT:g} %")):
        listed = ", ".join(str(sample) for sample in misses[kind]) or "none"
        print(f"{args.corner}: {len(misses[kind])} samples {what}: {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
