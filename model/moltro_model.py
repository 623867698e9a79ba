"""moltro model of errors and noise"""

import math
from dataclasses import dataclass, field

import numpy as np

TARGET_HZ = 100e6
ROOM_C = 27.0
BOLTZMANN = 1.380649e-23
CODES = 64
SLOPE_CODES = 8
MID_ICODE = 32
DEFAULT_SCODE = 6
COARSE_CODES = 2
# Crossings in one period of a three-stage ring: a rising and a falling edge at each stage
RING_CROSSINGS = 6


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------------------------

def lagrange(xs, ys, x, order=3):
    """Value at x of the polynomial of `order` through the nearest grid points.

    Outside the grid the end segment's straight line carries on, so that a cubic never runs away.
    """
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelError("interpolation needs at least two points of equal count")
    if np.any(np.diff(xs) <= 0):
        raise ModelError("interpolation points must rise")
    if not np.all(np.isfinite(ys)):
        raise ModelError("interpolation values must be finite")
    if x < xs[0] or x > xs[-1]:
        low, high = (0, 1) if x < xs[0] else (len(xs) - 2, len(xs) - 1)
        return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low])
    count = min(order + 1, len(xs))
    centre = int(np.searchsorted(xs, x))
    start = min(max(centre - count // 2, 0), len(xs) - count)
    value = 0.0
    for i in range(start, start + count):
        weight = 1.0
        for j in range(start, start + count):
            if j != i:
                weight *= (x - xs[j]) / (xs[i] - xs[j])
        value += weight * ys[i]
    return value


# ----------------------------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------------------------

@dataclass
class Sensor:
    """VS(T) = VS0 + a1 (T - 27) + a2 (T - 27)^2, volts."""
    vs0: float
    a1: float
    a2: float
    residual: float = 0.0


def fit_sensor(temps, volts):
    """Least-squares parabola of VS against temperature; keeps the worst residual in volts."""
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if len(temps) < 4 or len(temps) != len(volts):
        raise ModelError("the sensor fit needs at least four temperatures")
    a2, a1, vs0 = np.polyfit(temps - ROOM_C, volts, 2)
    fitted = vs0 + a1 * (temps - ROOM_C) + a2 * (temps - ROOM_C) ** 2
    return Sensor(vs0, a1, a2, float(np.max(np.abs(fitted - volts))))


def sensor(block, temp):
    offset = temp - ROOM_C
    return block.vs0 + block.a1 * offset + block.a2 * offset * offset


@dataclass
class Dac:
    """VDAC at every code, loaded by A2's input network, at a few temperatures."""
    temps: list
    volts: list          # volts[t][code]


def dac(block, icode, temp):
    """VDAC of a code, quadratic in temperature through the measured temperatures."""
    if not 0 <= icode < CODES:
        raise ModelError(f"ICODE {icode} out of range")
    return lagrange(block.temps, [row[icode] for row in block.volts], temp, order=2)


@dataclass
class Chain:
    """VCTRL = VDAC + (g - 1)(VDAC - VCM) + k(SCODE)(VS - VCM) + Voff(SCODE) + COARSE Vc(T)."""
    vcm: float
    gain: float
    slopes: list         # k by SCODE
    offsets: list        # Voff by SCODE, volts
    coarse_temps: list = field(default_factory=list)   # temperatures of the COARSE step, rising
    coarse_volts: list = field(default_factory=list)   # Vc, the VCTRL step of COARSE 1, volts


def chain(block, vdac, vs, scode, coarse=0, temp=ROOM_C):
    if not 0 <= scode < SLOPE_CODES:
        raise ModelError(f"SCODE {scode} out of range")
    if coarse not in (0, 1):
        raise ModelError(f"COARSE {coarse} out of range")
    vctrl = (vdac + (block.gain - 1) * (vdac - block.vcm)
             + block.slopes[scode] * (vs - block.vcm) + block.offsets[scode])
    return vctrl + coarse_step(block, temp) if coarse else vctrl


def coarse_step(block, temp):
    """VCTRL step of COARSE 1, quadratic in temperature through the measured temperatures."""
    if not block.coarse_temps:
        raise ModelError("the chain has no COARSE runs")
    return lagrange(block.coarse_temps, block.coarse_volts, temp, order=2)


def fit_dac_gain(vdac, vctrl):
    """Slope of VCTRL against VDAC over a code sweep at one SCODE and temperature."""
    slope, _ = np.polyfit(np.asarray(vdac, dtype=float), np.asarray(vctrl, dtype=float), 1)
    return float(slope)


def fit_slope(vs, vdac, vctrl, vcm, gain):
    """k and Voff of one SCODE from a temperature sweep: VCTRL less the DAC path, against VS - VCM."""
    vs, vdac, vctrl = (np.asarray(values, dtype=float) for values in (vs, vdac, vctrl))
    if len(vs) < 3:
        raise ModelError("the slope fit needs at least three temperatures")
    rest = vctrl - vdac - (gain - 1) * (vdac - vcm)
    slope, offset = np.polyfit(vs - vcm, rest, 1)
    return float(slope), float(offset)


@dataclass
class Core:
    """ln f of the drawn core on a VCTRL by temperature grid at one supply, with its pushing."""
    volts: list          # VCTRL points, rising
    temps: list          # temperatures, rising
    log_hz: list         # log_hz[t][v]
    vdd: float
    push_volts: list = field(default_factory=list)     # VCTRL points of the supply runs, rising
    push_per_volt: list = field(default_factory=list)  # d ln f / d VDD at 27 C


def core(block, vctrl, temp, vdd=None):
    """Frequency in Hz: cubic in ln f along VCTRL on each grid row, then cubic across the rows."""
    rows = [lagrange(block.volts, row, vctrl, order=3) for row in block.log_hz]
    log_f = lagrange(block.temps, rows, temp, order=3)
    if vdd is not None and vdd != block.vdd:
        if not block.push_volts:
            raise ModelError("the core has no supply runs")
        log_f += lagrange(block.push_volts, block.push_per_volt, vctrl, order=1) * (vdd - block.vdd)
    return math.exp(log_f)


def tuning_gain(block, vctrl, temp, step=1e-3):
    """S = d ln f / d VCTRL, per volt."""
    return (math.log(core(block, vctrl + step, temp)) - math.log(core(block, vctrl - step, temp))) / (2 * step)


# ----------------------------------------------------------------------------------------------
# The whole clock
# ----------------------------------------------------------------------------------------------

@dataclass
class Moltro:
    sensor: Sensor
    dac: Dac
    chain: Chain
    core: Core

    def vctrl(self, scode, icode, temp, coarse=0):
        return chain(self.chain, dac(self.dac, icode, temp), sensor(self.sensor, temp), scode, coarse, temp)

    def frequency(self, scode, icode, temp, vdd=None, coarse=0):
        return core(self.core, self.vctrl(scode, icode, temp, coarse), temp, vdd)


def frequency_table(model, temp, vdd=None):
    """f in Hz for every (COARSE, SCODE, ICODE) set."""
    return {(coarse, scode, icode): model.frequency(scode, icode, temp, vdd, coarse)
            for coarse in range(COARSE_CODES) for scode in range(SLOPE_CODES) for icode in range(CODES)}


def vctrl_span(chain_block, dac_block, sensor_block, temps):
    """Lowest and highest VCTRL over every code set at the given temperatures."""
    def vctrl(icode, temp, scode, coarse):
        return chain(chain_block, dac(dac_block, icode, temp), sensor(sensor_block, temp), scode, coarse, temp)
    coarse_codes = range(COARSE_CODES) if chain_block.coarse_temps else (0,)
    values = [vctrl(icode, temp, scode, coarse) for temp in temps for scode in range(SLOPE_CODES)
              for icode in (0, CODES - 1) for coarse in coarse_codes]
    # The DAC path is monotonic only on a sound DAC: take every code where it may not be.
    values += [vctrl(icode, temp, scode, coarse) for temp in (temps[0], temps[-1]) for scode in (0, SLOPE_CODES - 1)
               for icode in range(CODES) for coarse in coarse_codes]
    return min(values), max(values)


def worst_magnitude(values):
    """The value of largest magnitude, sign kept; the first one on a tie."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a value to pick the worst from is not finite")
    return max(values, key=abs)


def error_pct(frequency, target=TARGET_HZ):
    return 100 * (frequency / target - 1)


def drift_pct(model, scode, icode, temp_cal, temps, vdd=None, coarse=0):
    """Worst |f(T)/f(Tcal) - 1| over temps at held codes, percent."""
    reference = model.frequency(scode, icode, temp_cal, vdd, coarse)
    return abs(worst_magnitude([100 * (model.frequency(scode, icode, temp, vdd, coarse) / reference - 1)
                                for temp in temps]))


# ----------------------------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------------------------

def integrate(freqs, density, low, high):
    """Integral of a power density (per Hz) from low to high, a power law between points."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freqs) < 2 or len(freqs) != len(density):
        raise ModelError("a spectrum needs at least two points")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("a spectrum must have rising frequencies and finite, non-negative density")
    if low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9) or high <= low:
        raise ModelError(f"the spectrum covers {freqs[0]:g} to {freqs[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (freqs > low) & (freqs < high)
    points = np.concatenate(([low], freqs[inside], [high]))
    logs = np.interp(np.log(points), np.log(freqs), np.log(np.maximum(density, 1e-300)))
    total = 0.0
    for f1, f2, d1, d2 in zip(points, points[1:], logs, logs[1:]):
        ratio = math.log(f2 / f1)
        exponent = (d2 - d1) / ratio
        # Integrate d1 (f/f1)^n exactly; n near -1 is the flicker case
        if abs(exponent + 1) < 1e-9:
            total += math.exp(d1) * f1 * ratio
        else:
            total += math.exp(d1) * f1 * (math.exp((exponent + 1) * ratio) - 1) / (exponent + 1)
    return total


def log_frequency_density(density_bp, density_bn, density_diff, gain_bp, gain_bn):
    """Power density of ln f from the noise at VBP, at VBN and across them.

    The cross term comes from the difference: Re S(bp, bn) = (S_bp + S_bn - S_diff) / 2.
    """
    density_bp, density_bn, density_diff = (np.asarray(values, dtype=float)
                                            for values in (density_bp, density_bn, density_diff))
    cross = (density_bp + density_bn - density_diff) / 2
    total = gain_bp ** 2 * density_bp + gain_bn ** 2 * density_bn + 2 * gain_bp * gain_bn * cross
    return np.maximum(total, 0.0)


def period_jitter_from_log_frequency(freqs, density, frequency, low):
    """RMS period jitter in seconds from the density of ln f, integrated from low to f/2."""
    return math.sqrt(integrate(freqs, density, low, frequency / 2)) / frequency


def stage_jitter(current_density, edge_time, current, crossings=RING_CROSSINGS):
    """RMS period jitter in seconds from the stages' own noise.

    The output noise current of a stage at its trip point charges the stage's load over one edge:
    the noise voltage it leaves, over the edge's slope I/C, is the time error of that crossing,
    sqrt(S_i t_edge / 2) / I. The crossings of one period add in power.
    """
    if current <= 0 or edge_time <= 0 or current_density < 0:
        raise ModelError("the stage needs a positive current and edge time")
    per_crossing = math.sqrt(current_density * edge_time / 2) / current
    return math.sqrt(crossings) * per_crossing


def thermal_ratio(density, resistance, temp_c, share=1.0):
    """Measured noise density over 4kTR times the divider's share squared."""
    expected = 4 * BOLTZMANN * (temp_c + 273.15) * resistance * share ** 2
    return density / expected
