# moltro model of errors and noise

The model predicts the clock's frequency for any range bit, slope code, intercept code,
temperature and supply from the blocks' own simulations at one corner. It composes the blocks as the
architecture names them, so each error of the control equation can be traced to its block.

| function in `moltro_model.py` | what it holds | from |
|---|---|---|
| `sensor` | VS = VS0 + a1 (T − 27) + a2 (T − 27)² | sensor loaded by the chain at SCODE 6, 7 temperatures from −40 to 125 C |
| `dac` | VDAC at each of the 64 codes, quadratic in temperature | DAC loaded by A2's input network and op-amp, at −40, 27 and 125 C |
| `chain` | VCTRL = VDAC + (g − 1)(VDAC − VCM) + k(SCODE)(VS − VCM) + Voff(SCODE) + COARSE·Vc(T) | sensor, DAC and chain as in the top, over temperature at each SCODE, at COARSE 1 and SCODE 6 over temperature, and ICODE 0 and 63 at 27 C |
| `coarse_step` | Vc, the VCTRL step of COARSE 1, quadratic in temperature | the COARSE 1 sweep less the SCODE 6 sweep, 7 temperatures from −40 to 125 C |
| `core` | ln f on a VCTRL by temperature grid, cubic along VCTRL, then cubic across temperature, plus d ln f / d VDD | drawn core, 11 VCTRL by −40, −10, 27, 60, 95, 125 C at the corner's supply, and ±50 mV at 27 C |

The grid's VCTRL span is the model's own span over every code set, both ranges, at −40, 27 and
125 C, with 30 mV to spare, so the table never extrapolates. The 27 C row runs 200 ns; every other
run lasts 8 periods of its VCTRL's 27 C frequency at 80 % of it, enough for the 5 cycles after
10 ns that it measures, and a run that still ends short runs again at 200 ns. The sized runs
read within 0.008 % of 200 ns runs (tt). A straight line would hide the curvature that
sets the residual drift, which is why ln f is interpolated rather than fitted.

## Running the bench

The `model` bench in `signoff/moltro.toml` runs `model/model_bench.py` once per corner. You can
run one corner while working:

```
signoff sim signoff/moltro.toml model --corner tt --out build/model_tt
```

The bench writes its decks into its run folder, includes the corner's models and cells, and runs
each deck in ngspice on one thread. It runs the index ring (`probe`) at −40, 27 and 125 C,
loaded as in the top, and takes PCLK's frequency from three periods after PEN rises. After the
block runs it writes the model's frequency for all 1024 code sets (COARSE, SCODE, ICODE) at −40,
27 and 125 C as ring tables (`ring_table_m40.txt` and so on) and runs the real
`rtl/moltro_cal.sv` on them in Icarus (`tb/tb_cal_model.sv` around `tb/ring_model.sv`, REFCLK
10 MHz, a 200 us limit), with the probe at its PCLK frequency of that temperature. The ring
model's lag is the time constant of VCTRL after a one-code step (its 63 % point), and the DAC's
kick rides on it: the excess of VCTRL over its final level 0.3 and 0.6 us after a 31 to 32 step
gives the kick's size in codes and its time constant, and the ring model scales the kick by the
bits that a step's carry moves. The whole circuit then runs on transistors at each
temperature's calibrated codes, PEN low, and the bench ends with the jitter estimate. Any failed simulation, unread output or
missing line ends the bench with a non-zero exit.

`make ring_table` runs the bench at tt and copies its 27 C table to
`tests/cases/ring_table_tt.txt` for the logic's testbench.

| file in the run folder | content |
|---|---|
| `model_curves.csv` | f before calibration (ICODE 32, SCODE 6) and after calibration at 27, −40 and 125 C, from −40 to 125 C every 5 C |
| `cal_trace_27.csv` | the logic's codes and DONE at each change during the 27 C calibration |
| `ring_table_*.txt` | the model's table at each calibration temperature |
| `*.sp`, `*.log` | each deck and its ngspice log |

## Figures

Rows of the specification read `cal_err_pct`, `done_us`, `agree_pct` and `jitter_ps`.

| figure | meaning |
|---|---|
| `cal_err_pct` | worst \|f/100 MHz − 1\| at the logic's final codes over −40, 27 and 125 C, by the model |
| `done_us` | latest DONE after reset release over the three calibrations; the 200 us limit if DONE never rose, which a log line states |
| `cal_done_all`, `cal_err_flag_any` | 1 when DONE rose in all three, and when ERR was high in any |
| `icode_T`, `scode_T`, `coarse_T`, `cal_err_T_pct` | each calibration's codes and error (m40 stands for −40) |
| `probe_T_mhz`, `probe_count_T` | the index ring's PCLK at T (transistors), and the count the logic took from it |
| `drift_cal_T_pct` | worst departure over −40 to 125 C from f at the calibration temperature, codes held |
| `before_err_pct`, `before_err_27_pct` | error at ICODE 32, SCODE 6: worst over −40 to 125 C, and at 27 C |
| `agree_pct` | worst \|f_model / f_transistor − 1\| at the three temperatures, 30 cycles by interpolated crossings |
| `chain_model_resid_mv` | worst difference between the model's VCTRL and the chain runs, COARSE 1 included |
| `chain_coarse_mv`, `chain_coarse_codes`, `chain_coarse_span_mv` | VCTRL step of COARSE 1 at 27 C, in volts and in DAC codes, and its spread over −40 to 125 C |
| `chain_tau_ns`, `dac_kick_lsb`, `dac_kick_tau_ns` | the ring model's lag, and the DAC's kick after a 31 to 32 step at VCTRL and its time constant |
| `core_push_span_pct` | change of f from VDD − 50 mV to VDD + 50 mV at a fixed VCTRL, 27 C, worst of three VCTRL (drawn core alone) |
| `jitter_ps` | period jitter, rms, an estimate from `.noise` (below) |
| `poly_noise_ratio` | noise of a res_high_po resistor over 4kTR; the bench fails below 0.5 |
| `offset_whatif_drift_pct` | drift after calibration at 27 C with 20 mV added at VCTRL, worst of either sign |

## Results

Each figure comes from the model bench in the CI run that the main guide's Results name (`signoff
run signoff/moltro.toml` on a clean clone), with the drawn sensor and core extracted and the DAC,
chain and index ring on their schematics, and the generated slope bounds (0 226 244 261 279 325
2047 on the ladder k = 0.37 + 0.045 SCODE). The model and the logic give the calibration figures,
the transistors give `agree_pct` and the index ring's PCLK, and the jitter is the estimate below.

| figure | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|
| PCLK at −40 / 27 / 125 C, MHz (transistors) | 73.07 / 71.91 / 70.39 | 54.96 / 54.35 / 53.51 | 92.34 / 90.76 / 88.57 | 54.96 / 54.35 / 53.51 | 92.34 / 90.76 / 88.57 |
| index count at −40 / 27 / 125 C | 292 / 288 / 282 | 220 / 218 / 214 | 370 / 363 / 354 | 220 / 218 / 214 | 370 / 363 / 354 |
| SCODE, COARSE | 5, 0 | 1, 1 | 6, 0 | 1, 0 | 6, 1 |
| ICODE after calibration at −40 / 27 / 125 C | 32 / 31 / 31 | 34 / 32 / 33 | 9 / 10 / 10 | 21 / 20 / 20 | 26 / 26 / 27 |
| `cal_err_pct` (row 1 %) | 0.31 % | 0.33 % | 0.61 % | 0.53 % | 0.32 % |
| `done_us` (row 50 us) | 36.5 | 41.8 | 36.5 | 36.5 | 35.6 |
| drift after calibration at −40 / 27 / 125 C (3 %) | 0.87 / 0.62 / 0.81 % | 1.33 / 1.29 / 1.05 % | 0.58 / 0.57 / 0.40 % | 1.96 / 1.62 / 1.55 % | 0.86 / 0.74 / 0.93 % |
| drift from 27 C at the least-drift SCODE (its code) | 0.58 % (5) | 1.29 % (1) | 0.57 % (6) | 1.16 % (0) | 0.42 % (7) |
| `agree_pct` (row 1 %) | 0.082 % | 0.046 % | 0.093 % | 0.064 % | 0.080 % |
| `jitter_ps`, estimate (stretch row 5 ps) | 16.2 | 15.6 | 18.2 | 18.2 | 14.5 |
| control path, ring stages, estimate | 11.0, 11.8 ps | 8.5, 13.1 ps | 13.6, 12.2 ps | 11.9, 13.8 ps | 9.5, 11.0 ps |
| error before calibration, worst over −40 to 125 C and at 27 C | 1.64 %, +0.60 % | 22.8 %, −18.8 % | 23.8 %, +22.7 % | 18.0 %, +13.0 % | 13.3 %, −12.9 % |
| COARSE step at VCTRL, 27 C | 196.2 mV, 23.97 codes | 196.1 mV, 23.97 codes | 196.2 mV, 23.97 codes | 196.0 mV, 23.98 codes | 196.2 mV, 23.95 codes |
| VCTRL step time constant; DAC kick, its time constant | 32.3 ns; 8.1 codes, 273 ns | 36.0 ns; 9.1 codes, 267 ns | 29.0 ns; 8.1 codes, 248 ns | 23.6 ns; 9.2 codes, 190 ns | 43.9 ns; 8.5 codes, 336 ns |
| `offset_whatif_drift_pct` | 0.61 % | 1.28 % | 0.56 % | 1.62 % | 0.73 % |

The index count reads the transistor corner, so ss_cold and ss_cold_lowrc count alike and take
the ss slope, and ff_hot and ff_hot_highrc the ff slope: the design review's case R9 (drift
5.26 % and 3.59 % with the former table, by ICODE) now reads 1.96 % and 0.93 % at worst over
the three calibration temperatures. COARSE takes the codes back from the ends: ss_cold calibrates
at ICODE 32 to 34 at COARSE 1, ff_hot_highrc at 26 to 27 at COARSE 1 (57 before).

The DAC's kick at VCTRL is larger than at VDAC (the dac_step bench: 5 LSB, 0.27 us), about 8 to
9 codes at its start, and the ring model carries it into every calibration above. The ring
stages' part of the jitter comes from the ring's schematic, since the drawn core is extracted as
one cell and no extracted ring of its own exists.

The bench took 321 to 363 s of wall time (293 to 325 s of CPU) in that CI run, eight runs and two
cosim runs side by side, over a ninth of its 38 minutes (pending: run_time). The index ring's deck
takes 35 to 38 s at a 2 ps step, and the whole circuit at the three codes about 25 s more than
before, since the top now holds the index ring.

The planted fault `tests/faults/dac_d5_swap.patch` swaps the DAC tree's D5 select lines. The
SAR then stays in the half of the string that D5 high selects, and the bench reports
`dac_monotonic = 0`. In the CI run's fault pass, `cal_err_pct` reads 39.9 % at ss_cold_lowrc and
2.17 % at ss_cold, where the calibrations end with ERR high, so the calibration row fails. At tt
(0.40 %), ff_hot (0.36 %) and ff_hot_highrc (0.31 %) the taps needed lie in the reachable half
and the row still holds there.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
an estimate from `.noise` at the operating point, in two parts that add in power.

- Control path. The sensor, DAC, chain, bias and mirror run at the corner's calibrated codes with
  the ring held still. The noise at VBP, at VBN and across them gives the density of ln f
  through the ring's gains to VBP and VBN, measured by moving each by 5 mV. Integrated from
  1 kHz to half the clock frequency, it gives the period's fractional error.
- Ring stages. A copy of the extracted ring has its first stage held at its trip point and its
  output pinned through a silent 100 ohm resistor. The output noise current at the clock
  frequency, integrated on the stage's load over one edge (half the supply over the slope of the
  running ring's node), gives the time error of one crossing, and the six crossings of a period
  add in power. Both paths of the stage conduct at the trip point, so this part is on the high
  side.

KLU gives wrong `.noise` results, so the bench fails when a noise deck's log does not name the
Sparse solver.

## Index ring

The probe's 31 stages switch in about 25 ps, so its deck runs at a 2 ps step and reads the
ring's last stage (`xprobe.n30`) over three periods from 5 ns after PEN rises; PCLK is that
frequency over the divider's 8, which PCLK's first period at 27 C checks to within 2 %. Against
the 2 ps step the ring ran 17 % slow at a 50 ps step, 1.5 % at 10 ps and 0.33 % at 5 ps
(ff_hot_highrc, 27 C), so a count from a 50 ps run reads the wrong slope code.
