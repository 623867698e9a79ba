#!/usr/bin/env python3
"""moltro model bench"""

import csv
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import moltro_model as mm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CAL_TEMPS = (-40, 27, 125)
CURVE_TEMPS = tuple(range(-40, 126, 5))
# Probe: the index ring's last stage over its cycles from PEN's rise, divided by the divider's
# ratio, which PCLK's first period at 27 C checks. Its stages switch in about 25 ps, so the step
# is 2 ps: against 2 ps, the ring ran 17 % slow at 50 ps, 1.5 % at 10 ps and 0.33 % at 5 ps
# (ff_hot_highrc, 27 C).
PROBE_STEP = "2p"
PROBE_NODE = "xprobe.n30"
PROBE_DIVIDE = 8
PROBE_START = 5e-9
PROBE_CYCLES = 3
# Three periods of the slowest ring (about 430 MHz, ss_cold at 125 C) end by 15 ns, and PCLK's
# second rise by 24 ns.
PROBE_RUN = 17e-9
PROBE_RATIO_RUN = 27e-9
PROBE_WINDOW = 4e-6
# Start, stop and step of the sensor's sweep at the default SCODE, and of the other SCODEs' sweeps
SENSOR_TEMPS = (-40, 125, 27.5)
SLOPE_TEMPS = (-40, 125, 55)
GRID_TEMPS = (-40, -10, 27, 60, 95, 125)
GRID_POINTS = 11
# Grid margin beyond the VCTRL that the codes reach
GRID_MARGIN = 0.03
GRID_RUN = 200e-9
GRID_START = 10e-9
GRID_CYCLES = 5
# Sized core runs: 8 periods of the 27 C frequency at 80 % of it hold the 5 cycles after 10 ns
GRID_SIZED_PERIODS = 8
GRID_SIZED_SHARE = 0.8
PUSH_STEP = 0.05
# The step response takes the chain's settling from the 63 % point of a one-code step
STEP_AT = 1.5e-6
STEP_STOP = 4.0e-6
# The DAC's kick after the step, read from its excess over the final level at these delays
KICK_AT = (0.3e-6, 0.6e-6)
# Whole-circuit runs: count 30 whole cycles after 10 ns, sized from the model's frequency
AGREE_START = 10e-9
AGREE_PERIODS = 31
# Noise: spectrum from 1 kHz, about a record of 100 000 periods, up to half the clock
NOISE_LOW = 1e3
NOISE_HIGH = 1e8
# Ring sensitivities to its bias, from runs with VBP and VBN moved by this much
BIAS_STEP = 5e-3
# Sense resistor that pins the held stage's output; far below the node's impedance at 100 MHz
PIN_OHMS = 100.0
# Poly resistor of the noise check: 40 um of res_high_po_0p35, fed through an equal, silent one
POLY_LENGTH = 40
POLY_FEED_OHMS = 40e3
POLY_RATIO_LEAST = 0.5
LIMIT_US = 200.0
# What-if of the design review's B3: offset added at VCTRL, about twice the chain's mismatch sigma
OFFSET_WHATIF = 20e-3
DECK_TIMEOUT = 1800
DRAWN = ("sensor", "moltro_core")


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {CORNER}: {text}", flush=True)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def label(temp):
    """Name a temperature in a figure: a figure name holds no minus sign."""
    return f"{temp:g}".replace("-", "m")


# ----------------------------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------------------------

def head(title, conditions=True):
    """Title, models, cells and the project's netlists that every deck includes."""
    lines = [f"* moltro model: {title}", f".include {HEADER}", f".include {NETLIST}"]
    if conditions:
        lines.append(f".include {ROOT / 'benches' / 'conditions.inc'}")
    lines += [f".include {ROOT / 'analog' / 'chain.spice'}", f".include {ROOT / 'analog' / 'moltro.spice'}"]
    return lines


def run_deck(name, lines, outputs):
    """Run one deck in SIGNOFF_DIR and check its log and outputs."""
    deck = WORK / f"{name}.sp"
    log = WORK / f"{name}.log"
    deck.write_text("\n".join(lines + ["echo model deck finished", ".endc", ".end"]) + "\n")
    for output in outputs:
        (WORK / output).unlink(missing_ok=True)
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, capture_output=True, text=True,
                              timeout=DECK_TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran over {DECK_TIMEOUT} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b|\bfatal\b|singular|timestep too small|ignored", line, re.I)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()[:100]} (see {log})")
    if "model deck finished" not in text:
        raise BenchError(f"{name}: the deck stopped early, see {log}")
    missing = [output for output in outputs if not (WORK / output).is_file()]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}")
    say(f"{name} deck ran in {time.time() - started:.1f} s")
    return text


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: the scale, then the vectors."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    rows = path.read_text().splitlines()
    if not rows:
        raise BenchError(f"{path}: empty")
    header = rows[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path}: {len(header)} columns named, expected {len(names) + 1}")
    values = []
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise BenchError(f"{path}:{number}: not a number: {row.strip()[:60]}") from error
        if len(numbers) != len(names) + 1 or not all(map(math.isfinite, numbers)):
            raise BenchError(f"{path}:{number}: expected {len(names) + 1} finite numbers")
        values.append(numbers)
    if not values:
        raise BenchError(f"{path}: no data rows")
    table = np.array(values)
    return {"scale": table[:, 0]} | {name: table[:, index + 1] for index, name in enumerate(names)}


def echoed(text, name):
    """The number that a deck echoed as 'name: value'."""
    found = re.findall(rf"^{re.escape(name)}: (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the deck echoed {len(found)} values of {name}, expected one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"{name}: '{found[0]}' is not a number") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def clock_frequency(path, start, cycles):
    try:
        times, values = measure.read_waveform(path)
        return measure.frequency(times, values, start, cycles)
    except measure.MeasureError as error:
        raise BenchError(f"{Path(path).name}: {error}") from error


# ----------------------------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------------------------

def code_drivers():
    """Code pins driven through 1 kohm from two sweep sources that hold ICODE and SCODE as numbers."""
    lines = ["vcode code 0 32", "vscode slope 0 6"]
    for bit in range(6):
        lines.append(f"bd{bit} d{bit}_src 0 v = {{vdd}}*(floor(v(code)/{2 ** bit}+0.01) - 2*floor(v(code)/{2 ** (bit + 1)}+0.01))")
        lines.append(f"rd{bit} d{bit}_src icode{bit} 1k")
    for bit in range(3):
        lines.append(f"bs{bit} s{bit}_src 0 v = {{vdd}}*(floor(v(slope)/{2 ** bit}+0.01) - 2*floor(v(slope)/{2 ** (bit + 1)}+0.01))")
        lines.append(f"rs{bit} s{bit}_src scode{bit} 1k")
    lines += ["vcoarse coarse_src 0 0", "rcoarse coarse_src coarse 1k"]
    return lines


def analog_front():
    """Sensor, DAC and chain wired as in the top, with the top's wire estimates."""
    return [
        "xsensor vref vs 0 sensor",
        "cw_vs vs 0 10f",
        "xdac vref 0 icode0 icode1 icode2 icode3 icode4 icode5 vdac vdd 0 dac",
        "cw_vdac vdac 0 8f",
        "xchain vs vcm vdac scode0 scode1 scode2 coarse vctrl vdd 0 en chain",
        "cw_vctrl vctrl 0 15f",
    ]


def references():
    """VDD, VREF and VCM through 100 ohm, and EN through 1 kohm, as in the bench conditions."""
    return [
        "vvdd vdd 0 {vdd}",
        "vvref vref_src 0 1.40",
        "rvref vref_src vref 100",
        "vvcm vcm_src 0 0.70",
        "rvcm vcm_src vcm 100",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
    ]


def run_dac():
    """The DAC at every code, loaded by A2's input network and op-amp, at three temperatures."""
    lines = head("DAC over its codes, loaded by A2", conditions=False) + [
        "* Converge to 0.1 mV: the figures are fractions of a millivolt.",
        ".option reltol=1e-4",
    ] + references() + code_drivers() + [
        "xdac vref 0 icode0 icode1 icode2 icode3 icode4 icode5 vdac vdd 0 dac",
        "cw_vdac vdac 0 8f",
        "* A2's input network and op-amp with their bias, as in the chain",
        "xbias vdd 0 en ib1 ib2 ib3 bias",
        "xnet vdac n2 v2 0 chain_dac",
        "xa2 vcm n2 v2 ib2 vdd 0 en opamp",
        "cw_v2 v2 0 5f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vdac",
    ]
    outputs = []
    for temp in CAL_TEMPS:
        lines += [f"option temp = {temp}", f"dc vcode 0 {mm.CODES - 1} 1",
                  f"wrdata dac_{label(temp)}.txt v(vdac)", "destroy $curplot"]
        outputs.append(f"dac_{label(temp)}.txt")
    run_deck("dac", lines, outputs)
    sweeps = {temp: read_columns(WORK / f"dac_{label(temp)}.txt", ["vdac"]) for temp in CAL_TEMPS}
    for temp, sweep in sweeps.items():
        if len(sweep["scale"]) != mm.CODES:
            raise BenchError(f"dac_{label(temp)}.txt: {len(sweep['scale'])} codes, expected {mm.CODES}")
    return mm.Dac(list(CAL_TEMPS), [list(sweeps[temp]["vdac"]) for temp in CAL_TEMPS])


def run_chain():
    """Sensor, DAC and chain as in the top: over temperature at every SCODE, and the DAC path's gain."""
    lines = head("sensor and chain over temperature", conditions=False) + [
        "* Converge to 0.1 mV: the figures are fractions of a millivolt.",
        ".option reltol=1e-4",
    ] + references() + code_drivers() + analog_front() + [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vs vcm vdac vctrl",
    ]
    outputs = []
    sweeps = {scode: SENSOR_TEMPS if scode == mm.DEFAULT_SCODE else SLOPE_TEMPS for scode in range(mm.SLOPE_CODES)}
    for scode, (start, stop, step) in sweeps.items():
        lines += [f"alter vscode dc = {scode}", f"dc temp {start} {stop} {step}",
                  f"wrdata chain_s{scode}.txt v(vs) v(vcm) v(vdac) v(vctrl)", "destroy $curplot"]
        outputs.append(f"chain_s{scode}.txt")
    # the range's step: COARSE 1 at the default SCODE
    start, stop, step = SENSOR_TEMPS
    lines += [f"alter vscode dc = {mm.DEFAULT_SCODE}", f"alter vcoarse dc = {VDD}", f"dc temp {start} {stop} {step}",
              "wrdata chain_c1.txt v(vs) v(vcm) v(vdac) v(vctrl)", "destroy $curplot", "alter vcoarse dc = 0"]
    outputs.append("chain_c1.txt")
    lines += [f"alter vscode dc = {mm.DEFAULT_SCODE}", "option temp = 27", f"dc vcode 0 {mm.CODES - 1} {mm.CODES - 1}",
              "wrdata chain_gain.txt v(vs) v(vcm) v(vdac) v(vctrl)"]
    outputs.append("chain_gain.txt")
    run_deck("chain", lines, outputs)

    names = ["vs", "vcm", "vdac", "vctrl"]
    results = {}
    for scode, (start, stop, step) in sweeps.items():
        results[scode] = read_columns(WORK / f"chain_s{scode}.txt", names)
        expected = np.arange(start, stop + step / 2, step)
        found = results[scode]["scale"]
        if len(found) != len(expected) or np.max(np.abs(found - expected)) > 1e-6:
            raise BenchError(f"chain_s{scode}.txt: the sweep does not hold the temperatures {list(expected)}")
    upper = read_columns(WORK / "chain_c1.txt", names)
    if len(upper["scale"]) != len(results[mm.DEFAULT_SCODE]["scale"]):
        raise BenchError("chain_c1.txt: the sweep does not hold the default SCODE's temperatures")
    ends = read_columns(WORK / "chain_gain.txt", names)
    if len(ends["scale"]) != 2:
        raise BenchError("chain_gain.txt: expected ICODE 0 and 63")
    return results, upper, ends


def build_blocks(dac, sweeps, upper, ends):
    """Fit the sensor and chain, and check the chain's equation against every chain run."""
    default = sweeps[mm.DEFAULT_SCODE]
    sensor = mm.fit_sensor(default["scale"], default["vs"])
    vcm = float(np.mean(default["vcm"]))
    gain = mm.fit_dac_gain(ends["vdac"], ends["vctrl"])
    slopes, offsets = [], []
    for scode in range(mm.SLOPE_CODES):
        sweep = sweeps[scode]
        slope, offset = mm.fit_slope(sweep["vs"], sweep["vdac"], sweep["vctrl"], vcm, gain)
        slopes.append(slope)
        offsets.append(offset)
    # the COARSE step at each temperature of the default SCODE's sweep
    coarse_volts = [float(v) for v in upper["vctrl"] - default["vctrl"]]
    chain = mm.Chain(vcm, gain, slopes, offsets, [float(t) for t in default["scale"]], coarse_volts)

    # Compare the model's VCTRL, from the DAC and sensor models, with every chain run
    worst = 0.0
    for scode, sweep in sweeps.items():
        for temp, vctrl in zip(sweep["scale"], sweep["vctrl"]):
            model = mm.chain(chain, mm.dac(dac, mm.MID_ICODE, temp), mm.sensor(sensor, temp), scode)
            worst = max(worst, abs(model - vctrl))
    for temp, vctrl in zip(upper["scale"], upper["vctrl"]):
        model = mm.chain(chain, mm.dac(dac, mm.MID_ICODE, temp), mm.sensor(sensor, temp), mm.DEFAULT_SCODE, 1, temp)
        worst = max(worst, abs(model - vctrl))
    for icode, vctrl in zip((0, mm.CODES - 1), ends["vctrl"]):
        model = mm.chain(chain, mm.dac(dac, icode, 27), mm.sensor(sensor, 27), mm.DEFAULT_SCODE)
        worst = max(worst, abs(model - vctrl))

    room = np.asarray(dac.volts[dac.temps.index(27)])
    steps = np.diff(room)
    say(f"sensor VS0 {1e3 * sensor.vs0:.2f} mV, a1 {1e3 * sensor.a1:.4f} mV/K, a2 {1e6 * sensor.a2:.3f} uV/K2")
    say(f"chain k by SCODE {', '.join(f'{k:.4f}' for k in slopes)}; DAC path gain {gain:.5f}")
    coarse_room = mm.coarse_step(chain, 27)
    lsb = (room[-1] - room[0]) / (mm.CODES - 1)
    say(f"COARSE step {1e3 * coarse_room:.2f} mV at 27 C, {coarse_room / (gain * lsb):.2f} codes; "
        f"{1e3 * min(coarse_volts):.2f} to {1e3 * max(coarse_volts):.2f} mV over temperature")
    figure("sensor_vs0_mv", 1e3 * sensor.vs0)
    figure("sensor_a1_mv_per_k", 1e3 * sensor.a1)
    figure("sensor_a2_uv_per_k2", 1e6 * sensor.a2)
    figure("sensor_fit_resid_mv", 1e3 * sensor.residual)
    figure("dac_lsb_mv", 1e3 * (room[-1] - room[0]) / (mm.CODES - 1))
    figure("dac_step_min_mv", 1e3 * float(np.min(steps)))
    figure("dac_monotonic", float(np.all(steps > 0)))
    figure("chain_dac_gain", gain)
    for scode in range(mm.SLOPE_CODES):
        figure(f"chain_k_s{scode}", slopes[scode])
    figure("chain_offset_mv", 1e3 * worst_of(offsets))
    figure("chain_coarse_mv", 1e3 * coarse_room)
    figure("chain_coarse_codes", coarse_room / (gain * lsb))
    figure("chain_coarse_span_mv", 1e3 * (max(coarse_volts) - min(coarse_volts)))
    figure("chain_model_resid_mv", 1e3 * worst)
    return sensor, chain


def worst_of(values):
    return mm.worst_magnitude(values)


# ----------------------------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------------------------

def grid_volts(sensor, dac, chain):
    low, high = mm.vctrl_span(chain, dac, sensor, [CAL_TEMPS[0], CAL_TEMPS[1], CAL_TEMPS[-1]])
    low, high = low - GRID_MARGIN, high + GRID_MARGIN
    return [round(low + (high - low) * index / (GRID_POINTS - 1), 5) for index in range(GRID_POINTS)]


def run_core(volts):
    """The drawn core on the VCTRL by temperature grid, and its supply runs at 27 C.

    The 27 C row runs first at full length; every other run lasts as many periods of its VCTRL's
    27 C frequency as GRID_SIZED_PERIODS over GRID_SIZED_SHARE, since the core slows at most
    17 % from 27 to 125 C and quickens when cold. A run that still ends short runs again at
    full length.
    """
    push_volts = [volts[1], volts[len(volts) // 2], volts[-2]]
    grid = [(f"grid_t{ti}_v{vi}.txt", temp, volt, VDD)
            for ti, temp in enumerate(GRID_TEMPS) for vi, volt in enumerate(volts)]
    push = [(f"push_v{vi}_{side}.txt", 27, volt, VDD + sign * PUSH_STEP)
            for vi, volt in enumerate(push_volts) for side, sign in (("low", -1), ("high", 1))]
    say(f"core at {len(volts)} VCTRL from {volts[0]:.3f} to {volts[-1]:.3f} V by {len(GRID_TEMPS)} temperatures")
    room = [run for run in grid if run[1] == 27]
    run_core_deck("core", [(run, GRID_RUN) for run in room])
    room_hz = {volt: clock_frequency(WORK / name, GRID_START, GRID_CYCLES) for name, _, volt, _ in room}
    rest = [run for run in grid + push if run not in room]
    run_core_deck("core_sized", [(run, min(GRID_RUN, GRID_START + GRID_SIZED_PERIODS / (GRID_SIZED_SHARE * room_hz[run[2]])))
                                 for run in rest])
    short = []
    for run in rest:
        try:
            clock_frequency(WORK / run[0], GRID_START, GRID_CYCLES)
        except BenchError:
            short.append(run)
    if short:
        say(f"{len(short)} core runs ended short: again at {1e9 * GRID_RUN:g} ns")
        run_core_deck("core_long", [(run, GRID_RUN) for run in short])

    log_hz = []
    for ti in range(len(GRID_TEMPS)):
        row = [math.log(clock_frequency(WORK / f"grid_t{ti}_v{vi}.txt", GRID_START, GRID_CYCLES))
               for vi in range(len(volts))]
        if any(b <= a for a, b in zip(row, row[1:])):
            raise BenchError(f"the core's frequency does not rise with VCTRL at {GRID_TEMPS[ti]} C")
        log_hz.append(row)
    push = []
    for vi in range(len(push_volts)):
        low = clock_frequency(WORK / f"push_v{vi}_low.txt", GRID_START, GRID_CYCLES)
        high = clock_frequency(WORK / f"push_v{vi}_high.txt", GRID_START, GRID_CYCLES)
        push.append(math.log(high / low) / (2 * PUSH_STEP))
    return mm.Core(list(volts), list(GRID_TEMPS), log_hz, VDD, push_volts, push)


def run_core_deck(name, runs):
    """One deck of core runs, each ((file, temperature, VCTRL, supply), stop time)."""
    lines = head("drawn core on a VCTRL and temperature grid", conditions=False) + [
        ".param vcontrol=1.0 vsupply={vdd}",
        "vvdd vdd 0 {vsupply}",
        "* drive VCTRL through 1 kohm",
        "vctrl ctrl_src 0 {vcontrol}",
        "rctrl ctrl_src vctrl 1k",
        "ven en_src 0 {vsupply}",
        "ren en_src en 1k",
        "xcore vctrl clk vdd 0 en moltro_core",
        "* Load CLK with the divider, a kit flop on its own supply, plus 20 fF.",
        "vvddl vddl 0 {vsupply}",
        "xdiv clk d 0 0 vddl vddl q d sky130_fd_sc_hd__dfxbp_1",
        "cclk clk 0 20f",
        "* Start the ring from one stage held low: the operating point alone leaves it metastable.",
        ".ic v(xcore.ring)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save clk",
    ]
    outputs = []
    for (output, temp, volt, supply), stop in runs:
        lines += [f"alterparam vcontrol = {volt}", f"alterparam vsupply = {supply}", "reset",
                  f"option temp = {temp}", f"tran 100p {stop:.4g}", f"wrdata {output} v(clk)", "destroy $curplot"]
        outputs.append(output)
    run_deck(name, lines, outputs)


# ----------------------------------------------------------------------------------------------
# Probe
# ----------------------------------------------------------------------------------------------

def run_probe():
    """The index ring at each calibration temperature: PCLK's frequency from its ring's."""
    lines = head("index ring (probe) over temperature", conditions=False) + [
        "vvdd vdd 0 {vdd}",
        "* PEN rises through 1 kohm at 2 ns from the operating point, which holds the ring stopped",
        "vpen pen_src 0 pwl(0 0 2n 0 3n {vdd})",
        "rpen pen_src pen 1k",
        "xprobe pen pclk vdd 0 probe",
        "cw_pclk pclk 0 10f",
        "* Load PCLK like the logic's input: a kit flop's clock pin, on its own supply, and 5 fF.",
        "vvddl vddl 0 {vdd}",
        "xload pclk d 0 0 vddl vddl q d sky130_fd_sc_hd__dfxbp_1",
        "cpclk pclk 0 5f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save pclk {PROBE_NODE}",
    ]
    outputs = []
    for temp in CAL_TEMPS:
        run = PROBE_RATIO_RUN if temp == 27 else PROBE_RUN
        lines += [f"option temp = {temp}", f"tran {PROBE_STEP} {run}",
                  f"wrdata probe_ring_{label(temp)}.txt v({PROBE_NODE})", "destroy $curplot"]
        outputs.append(f"probe_ring_{label(temp)}.txt")
        if temp == 27:
            lines.insert(-1, "wrdata probe_pclk_27.txt v(pclk)")
            outputs.append("probe_pclk_27.txt")
    run_deck("probe", lines, outputs)
    ring = {temp: clock_frequency(WORK / f"probe_ring_{label(temp)}.txt", PROBE_START, PROBE_CYCLES)
            for temp in CAL_TEMPS}

    # Check the divider's ratio from PCLK's first period
    try:
        times, values = measure.read_waveform(WORK / "probe_pclk_27.txt")
        edges = measure.crossings(times, values, measure.threshold(values), True, 0.0)
    except measure.MeasureError as error:
        raise BenchError(f"probe_pclk_27.txt: {error}") from error
    if len(edges) < 2:
        raise BenchError(f"PCLK rose {len(edges)} times in {1e9 * PROBE_RATIO_RUN:g} ns at 27 C, need 2")
    ratio = ring[27] * (edges[1] - edges[0])
    say(f"probe: ring {ring[27] / 1e6:.2f} MHz at 27 C, {ratio:.3f} ring periods a PCLK period")
    if abs(ratio / PROBE_DIVIDE - 1) > 0.02:
        raise BenchError(f"the index ring divides by {ratio:.2f}, not {PROBE_DIVIDE}")
    return {temp: frequency / PROBE_DIVIDE for temp, frequency in ring.items()}


# ----------------------------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------------------------

def run_step():
    """VCTRL after a one-code step, 31 to 32, loaded by the drawn mirror: tau at the 63 % point."""
    lines = head("DAC and chain step response") + analog_front() + [
        "* VCTRL drives the drawn mirror's gate, as in the top",
        "xmirror vctrl vbp vbn vdd 0 en mirror",
        "cw_vbp vbp 0 4f",
        "cw_vbn vbn 0 4f",
        "* Hold the divider's inputs low: this deck has no ring and no index ring",
        "rclk clk 0 10k",
        "rpclk pclk 0 10k",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save vctrl",
        "alterparam icode = 31",
        "alterparam nextcode = 32",
        f"alterparam scode = {mm.DEFAULT_SCODE}",
        f"alterparam codestep_at = {STEP_AT}",
        "reset",
        f"tran 1n {STEP_STOP}",
        "wrdata step.txt v(vctrl)",
    ]
    run_deck("step", lines, ["step.txt"])
    try:
        times, values = measure.read_waveform(WORK / "step.txt")
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    tau, step = step_tau(times, values, STEP_AT)
    kick, kick_tau = step_kick(times, values, STEP_AT, step)
    return tau, step, kick, kick_tau


def step_kick(times, values, step_at, step, delays=KICK_AT, tail=0.2e-6):
    """The DAC's kick after a one-code step, in steps, and its time constant.

    The excess over the final level at two delays past the step gives an exponential; its
    value at the step is the kick. An excess that does not decay gives no time constant.
    """
    final = float(np.mean([v for t, v in zip(times, values) if t >= times[-1] - tail]))
    first, second = (float(np.interp(step_at + delay, times, values)) - final for delay in delays)
    if first * second <= 0 or abs(second) >= abs(first):
        raise BenchError(f"VCTRL's excess after the step, {1e3 * first:.3f} then {1e3 * second:.3f} mV, does not decay")
    tau = (delays[1] - delays[0]) / math.log(first / second)
    return first * math.exp(delays[0] / tau) / step, tau


def step_tau(times, values, step_at, tail=0.2e-6):
    """Time from the step to the last crossing of 63 % of the way to the final level."""
    before = [v for t, v in zip(times, values) if step_at - 0.5e-6 <= t < step_at]
    ending = [v for t, v in zip(times, values) if t >= times[-1] - tail]
    if not before or len(ending) < 2:
        raise BenchError("the step run holds no level before the step or no settled tail")
    initial, final = float(np.mean(before)), float(np.mean(ending))
    if abs(final - initial) < 1e-3:
        raise BenchError(f"VCTRL moved only {1e3 * abs(final - initial):.3f} mV on a one-code step")
    level = initial + (1 - math.exp(-1)) * (final - initial)
    found = measure.crossings(times, values, level, rising=final > initial, start=step_at)
    if not found:
        raise BenchError("VCTRL never crossed 63 % of its step")
    return found[-1] - step_at, final - initial


# ----------------------------------------------------------------------------------------------
# Calibration with the logic
# ----------------------------------------------------------------------------------------------

def write_table(model, temp, path):
    table = mm.frequency_table(model, temp)
    lines = [
        f"# moltro ring table: the model at {CORNER}, {temp} C, {VDD} V",
        "# Generated by model/model_bench.py from its block runs (signoff sim signoff/moltro.toml model "
        f"--corner {CORNER}), {NETLIST_KIND}",
        "# coarse scode icode f_hz",
    ]
    lines += [f"{coarse} {scode} {icode} {frequency:.6e}" for (coarse, scode, icode), frequency in sorted(table.items())]
    Path(path).write_text("\n".join(lines) + "\n")
    return table


def compile_logic():
    binary = WORK / "tb_cal_model.vvp"
    sources = [ROOT / "rtl" / "moltro_cal.sv", ROOT / "tb" / "ring_model.sv", ROOT / "tb" / "tb_cal_model.sv"]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(binary)]
                              + [str(source) for source in sources], capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise BenchError("iverilog is not on PATH") from error
    (WORK / "tb_cal_model.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:200]}")
    return binary


def run_logic(binary, table_path, tau_ns, temp, name=None, probe_hz=71.9e6, kick=(5.0, 270.0)):
    """The logic in Icarus on a ring table, with the probe at probe_hz and the DAC's kick (LSB, ns)."""
    log = WORK / f"cal_{name or label(temp)}.log"
    try:
        done = subprocess.run(["vvp", "-n", str(binary), f"+ring_table={table_path}", f"+ring_tau_ns={tau_ns:.3f}",
                               f"+ring_kick_lsb={kick[0]:.4f}", f"+ring_kick_tau_ns={kick[1]:.3f}",
                               f"+probe_hz={probe_hz:.6e}", f"+limit_us={LIMIT_US}"],
                              cwd=WORK, capture_output=True, text=True, timeout=900)
    except FileNotFoundError as error:
        raise BenchError("vvp is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the logic at {temp} C ran over 900 s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the logic at {temp} C: vvp exited with {done.returncode}, see {log}")
    return parse_logic(done.stdout, f"the logic at {temp} C")


def parse_logic(text, where):
    """Trace, DONE time and final outputs from tb_cal_model's lines."""
    trace, done_us, final = [], None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("trace", "done_after_us", "done_not_risen", "final"):
            continue
        try:
            if words[0] == "trace" and len(words) == 6:
                trace.append((float(words[1]), int(words[2]), int(words[3]), int(words[4]), int(words[5])))
            elif words[0] == "done_after_us" and len(words) == 2 and done_us is None:
                done_us = float(words[1])
            elif words[0] == "done_not_risen" and len(words) == 2 and done_us is None:
                done_us = -1.0
            elif words[0] == "final" and len(words) == 7 and final is None:
                final = tuple(int(word) for word in words[1:])
            else:
                raise ValueError
        except ValueError as error:
            raise BenchError(f"{where}: unreadable line '{line.strip()[:60]}'") from error
    if done_us is None or final is None or not trace:
        raise BenchError(f"{where}: no trace, DONE time or final line in the log")
    icode, scode, coarse, done, err, probe_count = final
    if not (0 <= icode < mm.CODES and 0 <= scode < mm.SLOPE_CODES and coarse in (0, 1) and done in (0, 1)
            and err in (0, 1) and 0 <= probe_count < 2048):
        raise BenchError(f"{where}: final codes out of range: {final}")
    return {"trace": trace, "done_us": done_us, "icode": icode, "scode": scode, "coarse": coarse, "done": done,
            "err": err, "probe_count": probe_count}


# ----------------------------------------------------------------------------------------------
# Transistors at the calibrated codes
# ----------------------------------------------------------------------------------------------

def run_agreement(points):
    """The whole circuit at each temperature's calibrated codes; f by interpolated crossings."""
    lines = head("whole circuit at the calibrated codes") + [
        "xdut vdd 0 vref vcm en icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen clk pclk moltro",
        "* Start the ring from one stage held low: the operating point alone leaves it metastable.",
        ".ic v(xdut.xcore.ring)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save clk {stage_node('xdut.xcore')}",
    ]
    outputs = []
    for temp, (icode, scode, coarse, f_model) in points.items():
        stop = AGREE_START + AGREE_PERIODS / (0.97 * f_model)
        lines += [f"alterparam icode = {icode}", f"alterparam scode = {scode}", f"alterparam coarse = {coarse}",
                  "alterparam pen = 0", "reset", f"option temp = {temp}",
                  f"tran 100p {stop:.4g}", f"wrdata agree_{label(temp)}.txt v(clk)",
                  f"wrdata agree_stage_{label(temp)}.txt v({stage_node('xdut.xcore')})", "destroy $curplot"]
        outputs += [f"agree_{label(temp)}.txt", f"agree_stage_{label(temp)}.txt"]
    say("whole circuit at " + ", ".join(f"{temp} C (ICODE {icode}, SCODE {scode}, COARSE {coarse})"
                                         for temp, (icode, scode, coarse, _) in points.items()))
    run_deck("agree", lines, outputs)
    return {temp: clock_frequency(WORK / f"agree_{label(temp)}.txt", AGREE_START, measure.MIN_CYCLES)
            for temp in points}


def edge_slope(path, vdd, start=AGREE_START):
    """Mean |dV/dt| of a ring node where it crosses half the supply, from the sampled segments."""
    try:
        times, values = measure.read_waveform(path)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    half = vdd / 2
    slopes = []
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1] - half, values[index] - half
        if before * after < 0 or (after == 0 and before != 0):
            slopes.append(abs(values[index] - values[index - 1]) / (times[index] - times[index - 1]))
    if len(slopes) < 10:
        raise BenchError(f"{Path(path).name}: only {len(slopes)} crossings of the ring node")
    return float(np.mean(slopes))


# ----------------------------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------------------------

def run_bias_noise(icode, scode, coarse):
    """Noise at VCTRL, VBP and VBN with the sensor, DAC, chain and mirror, the ring held still."""
    lines = head("noise at VCTRL and at the mirror's outputs") + analog_front() + [
        "xmirror vctrl vbp vbn vdd 0 en mirror",
        "cw_vbp vbp 0 4f",
        "cw_vbn vbn 0 4f",
        "* Hold the ring still with its own EN low, so that it loads VBP and VBN at a steady point.",
        "venr enr_src 0 0",
        "renr enr_src enr 1k",
        "xring vbp vbn ring vdd 0 enr ring",
        "cw_ring ring 0 2f",
        "xbuffer ring clk vdd 0 buffer",
        "cw_clk clk 0 5f",
        "* Hold the index ring's load low: this deck has no index ring",
        "rpclk pclk 0 10k",
        "* poly resistor check: res_high_po fed through an equal resistor that makes no noise",
        "vpoly poly_src 0 dc 1 ac 1",
        f"rpolyfeed poly_src poly {POLY_FEED_OHMS:g} noisy=0",
        f"xpoly poly 0 0 sky130_fd_pr__res_high_po_0p35 l={POLY_LENGTH}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam icode = {icode}",
        f"alterparam scode = {scode}",
        f"alterparam coarse = {coarse}",
        "reset",
        "op",
        "let bias_vctrl = v(vctrl)",
        "let bias_vbp = v(vbp)",
        "let bias_vbn = v(vbn)",
        "let poly_current = -i(vpoly)",
        "echo bias_vctrl: $&bias_vctrl",
        "echo bias_vbp: $&bias_vbp",
        "echo bias_vbn: $&bias_vbn",
        "echo poly_current: $&poly_current",
    ]
    outputs = []
    analyses = [("vctrl", "v(vctrl)"), ("vbp", "v(vbp)"), ("vbn", "v(vbn)"), ("diff", "v(vbp,vbn)")]
    for number, (name, node) in enumerate(analyses, 1):
        lines += [f"noise {node} vpoly dec 10 {NOISE_LOW:g} {NOISE_HIGH:g}", "setplot previous",
                  f"wrdata noise_{name}.txt onoise_spectrum"]
        outputs.append(f"noise_{name}.txt")
    number = len(analyses) + 1
    lines += [f"noise v(poly) vpoly dec 2 {NOISE_LOW:g} 1e6", "setplot previous",
              "wrdata noise_poly.txt onoise_spectrum"]
    outputs.append("noise_poly.txt")
    text = run_deck("bias_noise", lines, outputs)
    check_sparse(text, "bias_noise")
    spectra = {name: read_columns(WORK / f"noise_{name}.txt", ["onoise"]) for name, _ in analyses}
    for name, spectrum in spectra.items():
        if spectrum["scale"][0] > NOISE_LOW * 1.001 or spectrum["scale"][-1] < NOISE_HIGH * 0.999:
            raise BenchError(f"noise_{name}.txt does not cover {NOISE_LOW:g} to {NOISE_HIGH:g} Hz")
    poly = read_columns(WORK / "noise_poly.txt", ["onoise"])
    bias = {name: echoed(text, name) for name in ("bias_vctrl", "bias_vbp", "bias_vbn", "poly_current")}
    return spectra, poly, bias


def check_sparse(text, name):
    """.noise is wrong under KLU: the log must name the Sparse solver and never KLU."""
    if "Using SPARSE" not in text or re.search(r"Using KLU", text):
        raise BenchError(f"{name}: .noise did not run on the Sparse solver")


def held_ring(netlist_text):
    """A copy of the ring whose first stage takes its input from a port HOLD, and shows n1out."""
    found = re.search(r"^\.subckt ring (.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the cells' netlist holds no ring")
    ports = found.group(1).split()
    if [port.lower() for port in ports] != ["vbp", "vbn", "out", "vdd", "vss", "en"]:
        raise BenchError(f"the ring's ports are {' '.join(ports)}, expected VBP VBN OUT VDD VSS EN")
    body, moved = [], 0
    for line in found.group(2).splitlines():
        words = line.split()
        # Move the gates of stage 1's switches, driven by n3out with a drain or source on n1out
        if (len(words) > 5 and words[0][0] in "Xx" and words[2].lower() == "n3out"
                and "n1out" in (words[1].lower(), words[3].lower())):
            words[2] = "HOLD"
            line = " ".join(words)
            moved += 1
        body.append(line)
    if moved != 2:
        raise BenchError(f"found {moved} stage-1 switches on n3out in the ring, expected 2")
    return [f".subckt ring_held {' '.join(ports)} HOLD n1out"] + body + [".ends ring_held"]


def run_ring_noise(vbp, vbn):
    """A stage held at its trip point: its output noise current and current; the ring's bias gains."""
    lines = head("ring stage noise and the ring's bias sensitivities", conditions=False)
    lines += held_ring(Path(NETLIST).read_text())
    lines += [
        f".param vtrip={VDD / 2} dbp=0 dbn=0",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "* bias of the held copies at the mirror's operating point",
        f"vbph vbph 0 {vbp}",
        f"vbnh vbnh 0 {vbn}",
        "* copy A: stage 1's input on its output, so it settles at its trip point",
        "vdda vdda 0 {vdd}",
        "xa vbph vbnh outa vdda 0 en trip trip ring_held",
        "* copy B: input held at the trip point and output pinned there through a silent sense resistor",
        "vddb vddb 0 {vdd}",
        "xb vbph vbnh outb vddb 0 en hold nodeb ring_held",
        "vhold hold 0 dc {vtrip} ac 1",
        f"rpin nodeb pin {PIN_OHMS:g} noisy=0",
        "vpin pin 0 {vtrip}",
        "* copy C: the running ring and buffer, biased through 1 kohm, for the gains of VBP and VBN",
        "vddc vddc 0 {vdd}",
        f"vbpc bpc_src 0 {{{vbp}+dbp}}",
        "rbpc bpc_src bpc 1k",
        f"vbnc bnc_src 0 {{{vbn}+dbn}}",
        "rbnc bnc_src bnc 1k",
        "xc bpc bnc ringc vddc 0 en ring",
        "cw_ringc ringc 0 2f",
        "xbufc ringc clkc vddc 0 buffer",
        "* the divider's flop input and wire, as a capacitor",
        "cclkc clkc 0 25f",
        ".ic v(xc.n1out)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let trip = v(trip)",
        "set tripv = \"$&trip\"",
        "alterparam vtrip = $tripv",
        "reset",
        "op",
        "let stage_trip = v(trip)",
        "let stage_node = v(nodeb)",
        "let stage_supply = -i(vddb)",
        "let stage_pin = i(vpin)",
        "echo stage_trip: $&stage_trip",
        "echo stage_node: $&stage_node",
        "echo stage_supply: $&stage_supply",
        "echo stage_pin: $&stage_pin",
        f"noise v(nodeb) vhold dec 10 1e7 1e9",
        "setplot previous",
        "wrdata noise_stage.txt onoise_spectrum",
        "save clkc",
    ]
    outputs = ["noise_stage.txt"]
    for name, dbp, dbn in (("nominal", 0, 0), ("bp", BIAS_STEP, 0), ("bn", 0, BIAS_STEP)):
        lines += [f"alterparam dbp = {dbp}", f"alterparam dbn = {dbn}", "reset", "tran 100p 200n",
                  f"wrdata bias_{name}.txt v(clkc)", "destroy $curplot"]
        outputs.append(f"bias_{name}.txt")
    text = run_deck("ring_noise", lines, outputs)
    check_sparse(text, "ring_noise")
    values = {name: echoed(text, name) for name in ("stage_trip", "stage_node", "stage_supply", "stage_pin")}
    spectrum = read_columns(WORK / "noise_stage.txt", ["onoise"])
    frequencies = {name: clock_frequency(WORK / f"bias_{name}.txt", GRID_START, GRID_CYCLES)
                   for name in ("nominal", "bp", "bn")}
    return values, spectrum, frequencies


def jitter(model, points, corner_temp, slope):
    """Period jitter estimate at the corner's calibrated codes: control path plus the stages' own."""
    icode, scode, coarse, _ = points[corner_temp]
    f_model = model.frequency(scode, icode, corner_temp, coarse=coarse)
    spectra, poly, bias = run_bias_noise(icode, scode, coarse)

    # Check that res_high_po makes noise: density over 4kTR at the divider's share
    resistance = 1 / bias["poly_current"] - POLY_FEED_OHMS
    share = POLY_FEED_OHMS / (resistance + POLY_FEED_OHMS)
    ratio = mm.thermal_ratio(float(poly["onoise"][0]) ** 2, resistance, corner_temp, share)
    say(f"res_high_po of {resistance / 1e3:.2f} kohm: noise {ratio:.3f} times 4kTR")
    figure("poly_noise_ratio", ratio)
    if ratio < POLY_RATIO_LEAST:
        raise BenchError(f"the poly resistor makes {ratio:.3f} of its thermal noise: .noise sees no resistor noise")

    values, stage_spectrum, frequencies = run_ring_noise(bias["bias_vbp"], bias["bias_vbn"])
    gain_bp = math.log(frequencies["bp"] / frequencies["nominal"]) / BIAS_STEP
    gain_bn = math.log(frequencies["bn"] / frequencies["nominal"]) / BIAS_STEP
    say(f"ring gains d ln f / d VBP {gain_bp:.3f} /V, d ln f / d VBN {gain_bn:.3f} /V")

    # Control path: sensor, DAC, chain, bias and mirror, through the ring's gains
    freqs = spectra["vbp"]["scale"]
    for name in ("vbn", "diff"):
        if len(spectra[name]["scale"]) != len(freqs) or np.max(np.abs(spectra[name]["scale"] / freqs - 1)) > 1e-9:
            raise BenchError("the noise spectra do not share their frequencies")
    density = mm.log_frequency_density(spectra["vbp"]["onoise"] ** 2, spectra["vbn"]["onoise"] ** 2,
                                       spectra["diff"]["onoise"] ** 2, gain_bp, gain_bn)
    control = mm.period_jitter_from_log_frequency(freqs, density, f_model, NOISE_LOW)
    gain = mm.tuning_gain(model.core, bias["bias_vctrl"], corner_temp)
    vctrl_rms = math.sqrt(mm.integrate(spectra["vctrl"]["scale"], spectra["vctrl"]["onoise"] ** 2,
                                       NOISE_LOW, f_model / 2))
    vctrl_only = gain * vctrl_rms / f_model

    # Stages: the held stage's noise current at the clock frequency, its current, the edge time
    current_density = float(np.interp(math.log(f_model), np.log(stage_spectrum["scale"]),
                                      stage_spectrum["onoise"])) ** 2 / PIN_OHMS ** 2
    if abs(values["stage_pin"]) > 0.05 * values["stage_supply"]:
        raise BenchError("the held stage is not at its trip point: the pin carries its current")
    current = values["stage_supply"] / 3
    edge_time = VDD / (2 * slope)
    stages = mm.stage_jitter(current_density, edge_time, current)
    total = math.hypot(control, stages)
    say(f"jitter estimate: control path {1e12 * control:.3f} ps (VCTRL alone {1e12 * vctrl_only:.3f} ps, "
        f"{1e6 * vctrl_rms:.1f} uV rms), stages {1e12 * stages:.3f} ps, total {1e12 * total:.3f} ps rms "
        f"(an estimate from .noise, {NOISE_LOW:g} Hz to f/2)")
    figure("jitter_control_ps", 1e12 * control)
    figure("jitter_vctrl_ps", 1e12 * vctrl_only)
    figure("jitter_stage_ps", 1e12 * stages)
    figure("vctrl_noise_uv", 1e6 * vctrl_rms)
    figure("stage_current_ua", 1e6 * current)
    figure("stage_edge_ns", 1e9 * edge_time)
    figure("jitter_ps", 1e12 * total)


# ----------------------------------------------------------------------------------------------
# The bench
# ----------------------------------------------------------------------------------------------

def stage_node(core):
    """The ring's stage-1 node in a core instance: the drawn core flattens the ring's name."""
    return f"{core}.xring_n1out" if CORE_EXTRACTED else f"{core}.xring.n1out"


def netlist_kind(netlist_text):
    extracted = [cell for cell in DRAWN if re.search(rf"^\* {cell}, extracted", netlist_text, re.M)]
    if len(extracted) == len(DRAWN):
        return "extracted core", 1
    return "schematic core" if not extracted else "core partly extracted (" + ", ".join(extracted) + ")", 0


def bench():
    start_wall = time.time()
    netlist_text = Path(NETLIST).read_text()
    global NETLIST_KIND, CORE_EXTRACTED
    NETLIST_KIND, extracted = netlist_kind(netlist_text)
    CORE_EXTRACTED = bool(re.search(r"^\* moltro_core, extracted", netlist_text, re.M))
    say(f"{VDD} V, {CORNER_TEMP} C, {NETLIST_KIND}; sensor, DAC and chain on their schematics")
    figure("extracted_core", extracted)

    # Blocks
    say(f"DAC at {mm.CODES} codes by {len(CAL_TEMPS)} temperatures")
    dac = run_dac()
    say(f"sensor and chain over temperature at {mm.SLOPE_CODES} SCODE and at COARSE 1")
    sweeps, upper, ends = run_chain()
    sensor, chain = build_blocks(dac, sweeps, upper, ends)
    volts = grid_volts(sensor, dac, chain)
    core = run_core(volts)
    model = mm.Moltro(sensor, dac, chain, core)
    figure("core_vctrl_low_v", volts[0])
    figure("core_vctrl_high_v", volts[-1])
    # Change of f over the supply's 100 mV span at a fixed VCTRL, 27 C, worst of three VCTRL
    figure("core_push_span_pct", 100 * (math.exp(2 * PUSH_STEP * worst_of(core.push_per_volt)) - 1))

    # Step response for the ring model's lag, and the DAC's kick
    tau, step, kick, kick_tau = run_step()
    say(f"one-code step moves VCTRL {1e3 * step:.2f} mV, tau {1e9 * tau:.1f} ns; "
        f"kick {kick:.2f} steps decaying with {1e9 * kick_tau:.0f} ns")
    figure("chain_tau_ns", 1e9 * tau)
    figure("dac_kick_lsb", kick)
    figure("dac_kick_tau_ns", 1e9 * kick_tau)
    kick_args = (kick, 1e9 * kick_tau)

    # Index ring at each calibration temperature
    probe = run_probe()
    for temp in CAL_TEMPS:
        say(f"probe at {temp} C: PCLK {probe[temp] / 1e6:.3f} MHz, {probe[temp] * PROBE_WINDOW:.1f} edges in "
            f"{1e6 * PROBE_WINDOW:g} us")
        figure(f"probe_{label(temp)}_mhz", probe[temp] / 1e6)

    # Calibrate with the logic at each temperature
    binary = compile_logic()
    results, points = {}, {}
    for temp in CAL_TEMPS:
        table_path = WORK / f"ring_table_{label(temp)}.txt"
        write_table(model, temp, table_path)
        result = run_logic(binary, table_path, 1e9 * tau, temp, probe_hz=probe[temp], kick=kick_args)
        f_model = model.frequency(result["scode"], result["icode"], temp, coarse=result["coarse"])
        result["f"] = f_model
        results[temp] = result
        points[temp] = (result["icode"], result["scode"], result["coarse"], f_model)
        if result["done_us"] < 0:
            say(f"logic at {temp} C: DONE did not rise within {LIMIT_US:g} us, so done_us is the limit")
        else:
            say(f"logic at {temp} C: probe count {result['probe_count']}, SCODE {result['scode']}, COARSE "
                f"{result['coarse']}, ICODE {result['icode']}, DONE after {result['done_us']:.2f} us, "
                f"{f_model / 1e6:.3f} MHz by the model")
    for temp, result in results.items():
        figure(f"probe_count_{label(temp)}", result["probe_count"])
        figure(f"icode_{label(temp)}", result["icode"])
        figure(f"scode_{label(temp)}", result["scode"])
        figure(f"coarse_{label(temp)}", result["coarse"])
        figure(f"cal_err_{label(temp)}_pct", mm.error_pct(result["f"]))
        figure(f"done_{label(temp)}_us", result["done_us"] if result["done_us"] >= 0 else LIMIT_US)
    figure("cal_err_pct", abs(worst_of([mm.error_pct(result["f"]) for result in results.values()])))
    figure("done_us", max(result["done_us"] if result["done_us"] >= 0 else LIMIT_US for result in results.values()))
    figure("cal_done_all", float(all(result["done"] == 1 and result["done_us"] >= 0 for result in results.values())))
    figure("cal_err_flag_any", float(any(result["err"] == 1 for result in results.values())))

    # Drift at held codes, and the error before calibration
    for temp in CAL_TEMPS:
        icode, scode, coarse, _ = points[temp]
        figure(f"drift_cal_{label(temp)}_pct", mm.drift_pct(model, scode, icode, temp, CURVE_TEMPS, coarse=coarse))
    # Show the drift each SCODE would give from 27 C, at its nearest code to 100 MHz, for the table
    by_scode = []
    for scode in range(mm.SLOPE_CODES):
        nearest = min(((coarse, icode) for coarse in range(mm.COARSE_CODES) for icode in range(mm.CODES)),
                      key=lambda pair: abs(model.frequency(scode, pair[1], 27, coarse=pair[0]) - mm.TARGET_HZ))
        by_scode.append(mm.drift_pct(model, scode, nearest[1], 27, CURVE_TEMPS, coarse=nearest[0]))
    say("drift from 27 C at each SCODE's nearest code: " + ", ".join(f"{drift:.2f}" for drift in by_scode)
        + f" % (least at SCODE {int(np.argmin(by_scode))})")

    # Add 20 mV of offset at VCTRL either way, calibrate at 27 C with the logic, and hold the codes
    whatif = []
    for delta, name in ((-OFFSET_WHATIF, "offset_minus"), (OFFSET_WHATIF, "offset_plus")):
        shifted_chain = dataclasses.replace(chain, offsets=[offset + delta for offset in chain.offsets])
        shifted = mm.Moltro(sensor, dac, shifted_chain, core)
        table_path = WORK / f"ring_table_{name}.txt"
        write_table(shifted, 27, table_path)
        result = run_logic(binary, table_path, 1e9 * tau, 27, name, probe_hz=probe[27], kick=kick_args)
        drift = mm.drift_pct(shifted, result["scode"], result["icode"], 27, CURVE_TEMPS, coarse=result["coarse"])
        say(f"offset {1e3 * delta:+.0f} mV at VCTRL: ICODE {result['icode']}, SCODE {result['scode']}, "
            f"COARSE {result['coarse']}, drift {drift:.2f} %")
        whatif.append(drift)
    figure("offset_whatif_drift_pct", max(whatif))

    before = [mm.error_pct(model.frequency(mm.DEFAULT_SCODE, mm.MID_ICODE, temp)) for temp in CURVE_TEMPS]
    figure("before_err_pct", abs(worst_of(before)))
    figure("before_err_27_pct", mm.error_pct(model.frequency(mm.DEFAULT_SCODE, mm.MID_ICODE, 27)))

    # Curves and the 27 C trace
    with open(WORK / "model_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "before_mhz", "after_mhz", "after_cold_mhz", "after_hot_mhz"])
        for temp in CURVE_TEMPS:
            row = [temp, model.frequency(mm.DEFAULT_SCODE, mm.MID_ICODE, temp)]
            row += [model.frequency(points[cal][1], points[cal][0], temp, coarse=points[cal][2]) for cal in (27, -40, 125)]
            writer.writerow([row[0]] + [f"{value / 1e6:.4f}" for value in row[1:]])
    with open(WORK / "cal_trace_27.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "icode", "scode", "done"])
        for when, icode, scode, _, done in results[27]["trace"]:
            writer.writerow([f"{when:.4f}", icode, scode, done])

    # Transistors at the same codes
    measured = run_agreement(points)
    departures = []
    for temp, frequency in measured.items():
        departure = 100 * (points[temp][3] / frequency - 1)
        departures.append(departure)
        say(f"{temp} C: transistors {frequency / 1e6:.3f} MHz, model {points[temp][3] / 1e6:.3f} MHz")
        figure(f"f_transistor_{label(temp)}_mhz", frequency / 1e6)
        figure(f"f_model_{label(temp)}_mhz", points[temp][3] / 1e6)
        figure(f"agree_{label(temp)}_pct", departure)
    figure("agree_pct", abs(worst_of(departures)))

    # Jitter estimate at the corner's temperature
    corner_temp = min(CAL_TEMPS, key=lambda temp: abs(temp - CORNER_TEMP))
    slope = edge_slope(WORK / f"agree_stage_{label(corner_temp)}.txt", VDD)
    jitter(model, points, corner_temp, slope)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    say(f"finished in {time.time() - start_wall:.0f} s wall, {cpu:.0f} s CPU")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    return value


def main():
    global CORNER, VDD, CORNER_TEMP, WORK, HEADER, NETLIST
    CORNER = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        CORNER = setting("SIGNOFF_CORNER")
        VDD = float(setting("SIGNOFF_VDD"))
        CORNER_TEMP = float(setting("SIGNOFF_TEMP"))
        WORK = Path(setting("SIGNOFF_DIR"))
        HEADER = setting("SIGNOFF_HEADER")
        NETLIST = setting("SIGNOFF_NETLIST")
        for path in (HEADER, NETLIST):
            if not Path(path).is_file():
                raise BenchError(f"{path}: no such file")
        bench()
    except (BenchError, mm.ModelError) as error:
        print(f"model: {CORNER}: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


CORNER = "?"
NETLIST_KIND = "?"
CORE_EXTRACTED = False
if __name__ == "__main__":
    sys.exit(main())
