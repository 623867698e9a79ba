"""Model of errors and noise tests."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import model_bench as bench  # noqa: E402
import moltro_model as mm  # noqa: E402

# Known circuit: a PTAT line, a linear DAC, the ideal chain, and a core whose ln f is a parabola
# in VCTRL and a line in temperature
A1 = 1.85e-3
LSB = 8.2e-3
S = 1.15
CURVE = 0.6
TEMPCO = 1.4e-3
# COARSE step at VCTRL: 24 codes, rising by 1 mV over -40 to 125 C
COARSE_TEMPS = [-40.0, 27.0, 125.0]
COARSE_VOLTS = [0.1964, 0.1968, 0.1974]


def dac_volts(icode):
    return 0.76 + LSB * icode


def known_log_f(vctrl, temp, centre):
    return math.log(1e8) + S * (vctrl - centre) + CURVE * (vctrl - centre) ** 2 - TEMPCO * (temp - 27)


def known_model(a1=A1, slope_sign=1.0, curve=CURVE):
    centre = dac_volts(32)
    sensor = mm.Sensor(0.7, a1, 0.0)
    dac = mm.Dac([-40, 27, 125], [[dac_volts(code) for code in range(64)] for _ in range(3)])
    # k = 0.46 + 0.04 SCODE; SCODE 6's k cancels the core's tempco to first order
    chain = mm.Chain(0.7, 1.0, [slope_sign * (0.46 + 0.04 * code) for code in range(8)], [0.0] * 8,
                     COARSE_TEMPS, COARSE_VOLTS)
    volts = [0.6 + 0.1 * index for index in range(10)]
    temps = [-40, -10, 27, 60, 95, 125]
    log_hz = [[math.log(1e8) + S * (v - centre) + curve * (v - centre) ** 2 - TEMPCO * (t - 27) for v in volts]
              for t in temps]
    core = mm.Core(volts, temps, log_hz, 1.8, [0.7, 1.0, 1.3], [0.5, 0.5, 0.5])
    return mm.Moltro(sensor, dac, chain, core), centre


def known_drift(scode, icode, temps):
    """Exact drift of the known circuit, percent."""
    centre = dac_volts(32)
    k = 0.46 + 0.04 * scode

    def log_f(temp):
        return known_log_f(dac_volts(icode) + k * A1 * (temp - 27), temp, centre)
    return max(abs(math.exp(log_f(temp) - log_f(27)) - 1) for temp in temps) * 100


# Known circuit

def test_model_frequency_matches_known_circuit():
    model, centre = known_model()
    for scode, icode, temp in [(6, 32, 27), (0, 0, -40), (7, 63, 125), (3, 17, 60)]:
        vctrl = dac_volts(icode) + (0.46 + 0.04 * scode) * A1 * (temp - 27)
        assert math.log(model.frequency(scode, icode, temp)) == pytest.approx(known_log_f(vctrl, temp, centre), abs=1e-9)


def test_model_drift_matches_known_circuit():
    model, _ = known_model()
    temps = range(-40, 126, 5)
    assert mm.drift_pct(model, 6, 32, 27, temps) == pytest.approx(known_drift(6, 32, temps), rel=1e-6)


def test_model_drift_catches_factor_of_two_and_swapped_sign():
    temps = range(-40, 126, 5)
    expected = known_drift(6, 32, temps)
    for broken in (known_model(a1=2 * A1)[0], known_model(slope_sign=-1.0)[0], known_model(curve=2 * CURVE)[0]):
        assert abs(mm.drift_pct(broken, 6, 32, 27, temps) - expected) > 0.1 * expected


def test_supply_moves_frequency_by_push():
    model, _ = known_model()
    ratio = model.frequency(6, 32, 27, 1.85) / model.frequency(6, 32, 27, 1.8)
    assert math.log(ratio) == pytest.approx(0.5 * 0.05, rel=1e-9)


def test_frequency_rises_with_icode_and_table_is_complete():
    model, _ = known_model()
    table = mm.frequency_table(model, 27)
    assert len(table) == 1024
    for coarse in (0, 1):
        assert all(table[(coarse, 6, code + 1)] > table[(coarse, 6, code)] for code in range(63))


def test_coarse_adds_its_step_at_each_temperature():
    model, centre = known_model()
    for temp, step in zip(COARSE_TEMPS, COARSE_VOLTS):
        assert model.vctrl(6, 20, temp, coarse=1) - model.vctrl(6, 20, temp) == pytest.approx(step, abs=1e-12)
    # the range's step moves f as the core's ln f at the higher VCTRL
    vctrl = dac_volts(20) + COARSE_VOLTS[1]
    assert math.log(model.frequency(6, 20, 27, coarse=1)) == pytest.approx(known_log_f(vctrl, 27, centre), abs=1e-9)
    assert mm.drift_pct(model, 6, 8, 27, range(-40, 126, 5), coarse=1) != mm.drift_pct(model, 6, 8, 27, range(-40, 126, 5))


def test_coarse_needs_its_runs_and_a_bit():
    chain = mm.Chain(0.7, 1.0, [0.7] * 8, [0.0] * 8)
    assert mm.chain(chain, 1.0, 0.7, 6) == pytest.approx(1.0)
    with pytest.raises(mm.ModelError):
        mm.chain(chain, 1.0, 0.7, 6, coarse=1)
    with pytest.raises(mm.ModelError):
        mm.chain(mm.Chain(0.7, 1.0, [0.7] * 8, [0.0] * 8, COARSE_TEMPS, COARSE_VOLTS), 1.0, 0.7, 6, coarse=2)


def test_vctrl_span_holds_the_upper_range():
    model, _ = known_model()
    low, high = mm.vctrl_span(model.chain, model.dac, model.sensor, [-40, 27, 125])
    assert high >= model.vctrl(7, 63, 125, coarse=1) - 1e-12
    assert low <= model.vctrl(0, 0, -40) + 1e-12


# Fits

def test_sensor_fit_recovers_line_and_parabola():
    temps = np.arange(-40, 126, 27.5)
    volts = 0.7 + 1.85e-3 * (temps - 27) + 2e-6 * (temps - 27) ** 2
    fitted = mm.fit_sensor(temps, volts)
    assert (fitted.vs0, fitted.a1, fitted.a2) == pytest.approx((0.7, 1.85e-3, 2e-6), rel=1e-6)
    assert fitted.residual < 1e-9


def test_slope_fit_recovers_k_offset_and_sign():
    vs = np.linspace(0.58, 0.88, 7)
    vdac = np.full(7, 1.0) + 1e-4 * np.arange(7)
    for slope in (0.7, -0.7):
        vctrl = vdac + (0.997 - 1) * (vdac - 0.7) + slope * (vs - 0.7) + 2e-3
        assert mm.fit_slope(vs, vdac, vctrl, 0.7, 0.997) == pytest.approx((slope, 2e-3), abs=1e-9)


def test_dac_gain_fit():
    vdac = np.array([0.76, 1.28])
    assert mm.fit_dac_gain(vdac, 0.7 + 0.5 * (vdac - 0.7)) == pytest.approx(0.5)


# Interpolation

def test_cubic_interpolation_is_exact_on_a_cubic_and_straight_outside():
    xs = np.linspace(0, 1, 6)
    ys = 2 * xs ** 3 - xs + 1
    assert mm.lagrange(xs, ys, 0.37) == pytest.approx(2 * 0.37 ** 3 - 0.37 + 1, abs=1e-12)
    slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    assert mm.lagrange(xs, ys, 1.1) == pytest.approx(ys[-1] + slope * 0.1)


def test_interpolation_refuses_bad_grids():
    with pytest.raises(mm.ModelError):
        mm.lagrange([0, 0, 1], [1, 2, 3], 0.5)
    with pytest.raises(mm.ModelError):
        mm.lagrange([0, 1, 2], [1, float("nan"), 3], 0.5)


# Worst-of picks

@pytest.mark.parametrize("values, worst", [([0.2, -0.9, 0.5], -0.9), ([-0.9, 0.5, 0.2], -0.9),
                                            ([0.5, 0.2, -0.9], -0.9), ([0.3, 0.8, -0.1], 0.8),
                                            ([0.8, -0.1, 0.3], 0.8)])
def test_worst_magnitude_in_any_order(values, worst):
    assert mm.worst_magnitude(values) == worst


def test_worst_magnitude_refuses_empty_and_nan():
    with pytest.raises(mm.ModelError):
        mm.worst_magnitude([])
    with pytest.raises(mm.ModelError):
        mm.worst_magnitude([0.1, float("nan")])


def test_drift_takes_worst_temperature_either_side():
    model, _ = known_model()
    temps = [-40, 27, 125]
    forward = mm.drift_pct(model, 6, 32, 27, temps)
    backward = mm.drift_pct(model, 6, 32, 27, list(reversed(temps)))
    assert forward == backward == pytest.approx(known_drift(6, 32, temps), rel=1e-6)


# Noise

def test_integrate_white_and_flicker():
    freqs = np.logspace(3, 8, 51)
    assert mm.integrate(freqs, np.full(51, 2e-16), 1e3, 5e7) == pytest.approx(2e-16 * (5e7 - 1e3), rel=1e-6)
    assert mm.integrate(freqs, 1e-10 / freqs, 1e3, 1e8) == pytest.approx(1e-10 * math.log(1e5), rel=1e-3)


def test_integrate_refuses_a_short_spectrum():
    with pytest.raises(mm.ModelError):
        mm.integrate([1e3, 1e6], [1e-16, 1e-16], 1e3, 5e7)


def test_log_frequency_density_cross_term():
    # Noise that moves VBP and VBN together, or in opposite senses, with gains of opposite sign
    together = mm.log_frequency_density([1.0], [1.0], [0.0], -1.0, 2.0)
    opposite = mm.log_frequency_density([1.0], [1.0], [4.0], -1.0, 2.0)
    assert together[0] == pytest.approx(1.0)
    assert opposite[0] == pytest.approx(9.0)


def test_period_jitter_from_white_log_frequency():
    freqs = np.logspace(3, 8, 51)
    density = np.full(51, 1e-18)
    expected = math.sqrt(1e-18 * (5e7 - 1e3)) / 1e8
    assert mm.period_jitter_from_log_frequency(freqs, density, 1e8, 1e3) == pytest.approx(expected, rel=1e-6)


def test_stage_jitter_known_numbers():
    # 4e-24 A^2/Hz over 1.5 ns at 10 uA: sqrt(3e-33)/1e-5 per crossing, six crossings
    assert mm.stage_jitter(4e-24, 1.5e-9, 10e-6) == pytest.approx(math.sqrt(6 * 3e-33) / 1e-5, rel=1e-9)
    assert mm.stage_jitter(4e-24, 1.5e-9, 20e-6) == pytest.approx(mm.stage_jitter(4e-24, 1.5e-9, 10e-6) / 2)


def test_thermal_ratio_of_a_resistor_alone_and_divided():
    density = 4 * mm.BOLTZMANN * 300.15 * 40e3
    assert mm.thermal_ratio(density, 40e3, 27) == pytest.approx(1.0)
    assert mm.thermal_ratio(density / 4, 40e3, 27, 0.5) == pytest.approx(1.0)


# Bench outputs

def test_columns_read():
    table = bench.read_columns(CASES / "model_columns_ok.txt", ["vs", "vcm"])
    assert list(table["scale"]) == [-40, 27, 125]
    assert table["vs"][1] == pytest.approx(0.701)


@pytest.mark.parametrize("name", ["model_columns_short.txt", "model_columns_text.txt", "model_columns_nan.txt",
                                  "empty.txt", "no_such_file.txt"])
def test_garbled_columns_fail(name):
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / name, ["vs", "vcm"])


def test_columns_with_the_wrong_count_fail():
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "model_columns_ok.txt", ["vs", "vcm", "vdac"])


def test_logic_log_read():
    result = bench.parse_logic((CASES / "model_logic_ok.log").read_text(), "case")
    assert (result["icode"], result["scode"], result["coarse"], result["done"], result["err"]) == (31, 6, 0, 1, 0)
    assert result["probe_count"] == 242
    assert result["done_us"] == pytest.approx(32.33)
    assert result["trace"][-1] == (32.33, 31, 6, 0, 1)


def test_logic_log_without_done_reads_as_late():
    assert bench.parse_logic((CASES / "model_logic_late.log").read_text(), "case")["done_us"] < 0


@pytest.mark.parametrize("name", ["model_logic_no_final.log", "model_logic_garbled.log", "empty.txt"])
def test_garbled_logic_log_fails(name):
    with pytest.raises(bench.BenchError):
        bench.parse_logic((CASES / name).read_text(), "case")


def test_echoed_value_must_be_there_once():
    assert bench.echoed("bias_vbp: 1.08\n", "bias_vbp") == pytest.approx(1.08)
    for text in ("", "bias_vbp: 1.08\nbias_vbp: 1.09\n", "bias_vbp: nan\n", "bias_vbp: volts\n"):
        with pytest.raises(bench.BenchError):
            bench.echoed(text, "bias_vbp")


def test_held_ring_moves_two_gates_and_refuses_others():
    ring = (".subckt ring VBP VBN OUT VDD VSS EN\n"
            "X0 n1out n3out p1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5\n"
            "X1 n1out n3out m1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5\n"
            "X2 n3out OUT p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5\n"
            ".ends ring\n")
    held = bench.held_ring(ring)
    assert held[0].split()[-2:] == ["HOLD", "n1out"]
    assert sum(" HOLD " in line for line in held[1:]) == 2
    with pytest.raises(bench.BenchError):
        bench.held_ring(ring.replace("X1 n1out n3out", "X1 n1out n2out"))
    with pytest.raises(bench.BenchError):
        bench.held_ring("* no ring here\n")


def test_step_tau_of_a_known_exponential():
    times = [i * 1e-9 for i in range(4000)]
    values = [1.0 if t < 1.5e-6 else 1.0 + 8e-3 * (1 - math.exp(-(t - 1.5e-6) / 100e-9)) for t in times]
    tau, step = bench.step_tau(times, values, 1.5e-6)
    assert tau == pytest.approx(100e-9, rel=0.02)
    assert step == pytest.approx(8e-3, rel=1e-3)


def test_step_kick_of_a_known_overshoot():
    # a 8 mV step that overshoots by 5 steps and decays with 270 ns
    times = [i * 1e-9 for i in range(4000)]
    values = [1.0 if t < 1.5e-6 else 1.0 + 8e-3 * (1 + 5 * math.exp(-(t - 1.5e-6) / 270e-9)) for t in times]
    kick, tau = bench.step_kick(times, values, 1.5e-6, 8e-3)
    assert kick == pytest.approx(5.0, rel=0.01)
    assert tau == pytest.approx(270e-9, rel=0.01)


def test_step_kick_refuses_a_growing_excess():
    times = [i * 1e-9 for i in range(4000)]
    values = [1.0 if t < 1.5e-6 else 1.0 + 8e-3 * (1 + 1e3 * (t - 1.5e-6) * (t < 2.3e-6)) for t in times]
    with pytest.raises(bench.BenchError):
        bench.step_kick(times, values, 1.5e-6, 8e-3)


def test_edge_slope_of_a_known_triangle(tmp_path):
    # A triangle wave from 0 to 1.8 V, rising and falling at 0.9 V/ns
    times, values = [], []
    for i in range(20001):
        t = i * 10e-12
        phase = (t % 4e-9) / 4e-9
        times.append(t)
        values.append(1.8 * (2 * phase if phase < 0.5 else 2 - 2 * phase))
    (tmp_path / "node.txt").write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(times, values)))
    assert bench.edge_slope(tmp_path / "node.txt", 1.8) == pytest.approx(0.9e9, rel=1e-3)


def _ngspice_deck(tmp_path, name, outputs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    bench.WORK = tmp_path
    bench.CORNER = "test"
    lines = (CASES / name).read_text().splitlines()
    return bench.run_deck(name.replace(".sp", ""), lines, outputs)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        _ngspice_deck(tmp_path, "model_error_deck.sp", [])


def test_missing_deck_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no out.txt"):
        _ngspice_deck(tmp_path, "model_quiet_deck.sp", ["out.txt"])


def test_garbled_ring_table_stops_the_logic(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    bench.WORK = tmp_path
    bench.CORNER = "test"
    binary = bench.compile_logic()
    with pytest.raises(bench.BenchError):
        bench.run_logic(binary, CASES / "model_ring_table_garbled.txt", 30.0, 27)
    with pytest.raises(bench.BenchError):
        bench.run_logic(binary, tmp_path / "no_table.txt", 30.0, 27)
