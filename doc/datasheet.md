# moltro datasheet

moltro is a self-calibrating 100 MHz clock for a SKY130 power-management chip. A current-starved
ring oscillator runs from a control voltage that a PTAT sensor and three op-amps set by the control
equation VCTRL = VDAC + k(VS − VCM), so the ring's slow-down with temperature is cancelled. At
start-up the calibration logic `moltro_cal` counts the ring against a 10 MHz reference, trims the
intercept code ICODE by successive approximation, and takes the slope code SCODE from a table
indexed by the count of an index ring whose frequency reads the transistor corner alone. You get
a rail-to-rail clock within 1 % of 100 MHz after calibration, and within 3 % from −40 to 125 C
with the codes held, without a factory trim, at the five corners of the Results. At the skewed
corner sf (slow NMOS, fast PMOS, 1.80 V, typical poly and MIM) the 3 % drift is missed: the index
ring is an inverter ring, so it reads the mean of NMOS and PMOS strength and gives sf the slope
code of tt. The specification binds drift at typical, slow and fast transistors only.

## Design

| block | what it does |
|---|---|
| sensor | PMOS diode in subthreshold over NMOS diodes, from VREF; VS rises about 1.85 mV/K |
| DAC | 6-bit res_high_po string with an lvt transmission-gate tree, 8.2 mV a code |
| chain | three two-stage Miller op-amps setting VCTRL = VDAC + k(VS − VCM), k = 0.37 + 0.045 SCODE, plus 196 mV when COARSE is high |
| mirror | degenerated lvt V→I with a supply share, biasing the ring |
| ring | three current-starved stages with MIM loads, the first a NAND with EN |
| buffer | two inverters to CLK |
| probe | index ring of 31 minimum stages of kit transistors, no poly or MIM, divided by 8 to PCLK |
| moltro_cal | SystemVerilog calibration logic on REFCLK and the ring's clock |

The mirror, ring and buffer form the drawn core, one wired cell, and the sensor is drawn beside
it; every transistor figure below simulates both from their extracted layouts. The chain, DAC,
bias and index ring are simulated from their schematics with junction areas and wire estimates.

## Pins of the analog top

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.75 to 1.85 V |
| VREF | input | 1.40 V reference, through 100 ohm |
| VCM | input | 0.70 V common mode, through 100 ohm |
| EN | input | high runs the op-amps, mirror and ring; low stops the ring with CLK low |
| ICODE0..5 | input | intercept code, ICODE5 the MSB; one code moves f by 0.68 to 1.09 % at the calibrated code |
| SCODE0..2 | input | slope code, k = 0.37 + 0.045 SCODE |
| COARSE | input | high raises VCTRL by 196 mV, 24 codes |
| PEN | input | high runs the index ring; low stops it with PCLK low |
| CLK | output | rail-to-rail clock into the divider's flop |
| PCLK | output | the index ring divided by 8, 53 to 92 MHz; to probe_clk of the logic |

## Ports of the calibration logic

| port | direction | use |
|---|---|---|
| refclk | input | 10 MHz reference |
| rst_n | input | asynchronous reset, low active |
| en | input | low holds the logic idle with DONE low |
| force_codes | input | high: the codes follow icode_in, scode_in and coarse_in |
| icode_in[5:0], scode_in[2:0], coarse_in | input | codes to force |
| ring_clk | input | CLK of the analog top |
| probe_clk | input | PCLK of the analog top |
| icode[5:0], scode[2:0], coarse | output | applied codes, to ICODE0..5, SCODE0..2 and COARSE of the analog top |
| probe_en | output | to PEN of the analog top |
| done | output | calibration finished, or forced codes settled |
| err | output | calibration failed: a counter did not answer, 100 MHz lies outside the codes, or REFCLK is missing |

## Using moltro

### Calibrating

1. Hold rst_n low, and raise EN of the analog top and en of the logic with force_codes low.
2. Release rst_n. The logic applies ICODE 32, SCODE 6 and COARSE 0 and waits 2 us for the
   analog blocks.
3. The logic raises probe_en, waits 1 us, counts PCLK over 4 us and lowers probe_en. SCODE is the
   number of the slope table's bounds (0 226 244 261 279 325 2047) at or below that count.
4. It counts ring cycles at ICODE 48 with COARSE 0 over 1 us; a count below 100 sets COARSE.
5. A 6-bit SAR runs on ICODE at that SCODE and COARSE. Each trial waits 0.3 us for the chain to
   settle (1 us for the first), then counts ring cycles over 1 us of REFCLK against a target of 100.
6. The logic counts the SAR's code and its neighbour toward the target over 4 us windows against
   a target of 400, each after a 1 us settle. It walks on by up to two more codes while both counts
   sit on one side, and applies the nearer of the last two codes.
7. DONE rises once the final code has settled, 1 us after its last change, unless ERR is set.
   The codes stay on icode, scode and coarse until reset or force_codes, and en low holds them.

A new calibration starts when rst_n is released, en rises or force_codes falls. DONE rises within
41.8 us of reset release at every corner (done_time row, model with the logic).

### Forcing codes

Raise force_codes with en high. icode, scode and coarse follow icode_in, scode_in and coarse_in at once, and DONE
rises 256 ring cycles later, so forced mode needs no REFCLK. ERR stays low while the codes are
forced. Lowering force_codes starts a calibration.

### DONE and ERR

| done | err | meaning |
|---|---|---|
| 0 | 0 | idle, starting or calibrating |
| 1 | 0 | calibrated, or forced codes settled |
| 0 | 1 | calibration failed, and the nearest code found stays applied |

ERR rises when the ring or the index ring does not answer a count's handshake within 4 REFCLK
cycles (the count is taken as 0), or when the final code is 0 or 63 and misses 100 MHz by more
than half a step. It clears when the next calibration starts. A ring-side watch also raises ERR
when no REFCLK edge arrives within 256 ring cycles (2.56 us after reset release with REFCLK absent,
logic bench), and clears it at the next REFCLK edge, so a missing reference never leaves DONE and
ERR both low.

## Results

Limits are the specification's. Each row holds at these corners.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.75 V | −40 C | high |
| ff_hot | ff | 1.85 V | 125 C | low |
| ss_cold_lowrc | ss | 1.75 V | −40 C | low |
| ff_hot_highrc | ff | 1.85 V | 125 C | high |

The last two set poly and MIM against the transistors. Start-up runs at the first three and power
at tt, as the specification names them.

### Rows at every corner

Every figure in this table comes from `signoff run signoff/moltro.toml` in CI on a clean clone
(`.ci/run`), which ends SIGNOFF PASS. The last column names the bench and what it simulates.

| row | limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc | from |
|---|---|---|---|---|---|---|---|
| function: error from 100 MHz after calibration | ±1 % | −0.32 % | +0.10 % | +0.11 % | +0.51 % | +0.06 % | top, extracted core |
| drift over −40 to 125 C from the 27 C calibration | 3 % | 0.64 % | 1.32 % | 0.55 % | 1.67 % | 0.79 % | drift, extracted core |
| drift_mismatch, 12 samples, each with its own codes | 3 % | 0.38 to 1.16 % | | | | | drift, extracted core |
| drift_stretch (gates nothing) | 1.5 % | 0.64 % | 1.32 % | 0.55 % | 1.67 % (missed) | 0.79 % | drift, extracted core |
| push: departure from f at 1.80 V over 1.75 to 1.85 V at 27 C, calibrated at 1.80 V | 2 % | 0.68 % | 0.35 % | 0.53 % | 0.20 % | 1.17 % | push, extracted core |
| phase_margin, least of the three op-amps | 55 deg | 74.2 | 79.8 | 66.1 | 72.0 | 74.5 | pm, schematic |
| startup, worst of −40 and 125 C | 1 % | 0.009 % | 0.078 % | 0.057 % | | | startup, extracted core |
| power at 27 C, 1.8 V | 1 mW | 0.326 mW | | | | | top, extracted core |
| calibration, worst of −40, 27 and 125 C | 1 % | 0.31 % | 0.33 % | 0.61 % | 0.53 % | 0.32 % | model with the logic |
| done_time | 50 us | 36.5 us | 41.8 us | 36.5 us | 36.5 us | 35.6 us | model with the logic |
| model_agreement, worst of −40, 27 and 125 C | 1 % | 0.082 % | 0.046 % | 0.093 % | 0.064 % | 0.080 % | model against transistors, extracted core |
| jitter_stretch, period jitter rms, an estimate (gates nothing) | 5 ps | 16.2 ps (missed) | 15.6 ps (missed) | 18.2 ps (missed) | 18.2 ps (missed) | 14.5 ps (missed) | model, estimate from .noise |
| logic_bench: failures | 0 | 0 | | | | | logic bench on the model's table at tt |
| logic_reset: unknown outputs after reset | 0 | 0 | | | | | reset test in Icarus |
| flow_violations | 0 | 0 | | | | | flow, sky130hd |
| flow_setup, worst of slow and fast, 5 % derate | 0 ns | 0.289 ns | | | | | flow, sky130hd |
| flow_hold, worst of slow and fast, 5 % derate | 0 ns | 0.109 ns | | | | | flow, sky130hd |

The calibration rows come from the model bench. It simulates the blocks at the corner, builds the
model from them, runs the SystemVerilog logic in Icarus against the model's frequency for every
code pair at −40, 27 and 125 C, with the index ring's count at that temperature, and runs the
whole circuit on transistors at the codes that the logic chose.

### Calibration at each temperature

The logic calibrates at −40, 27 and 125 C on the model, and the codes are then held over the
whole range (model bench in the CI run, model with the logic). A part may be calibrated anywhere
in the range: the index ring's count moves by 3 % over it, so SCODE stays the same.

| corner | count, SCODE, COARSE | ICODE at −40 / 27 / 125 C | error after calibration at −40 / 27 / 125 C | drift after calibrating at −40 / 27 / 125 C |
|---|---|---|---|---|
| tt | 292 / 288 / 282, 5, 0 | 32 / 31 / 31 | +0.01 / −0.31 / −0.12 % | 0.87 / 0.62 / 0.81 % |
| ss_cold | 220 / 218 / 214, 1, 1 | 34 / 32 / 33 | +0.13 / −0.11 / −0.33 % | 1.33 / 1.29 / 1.05 % |
| ff_hot | 370 / 363 / 354, 6, 0 | 9 / 10 / 10 | −0.61 / −0.19 / +0.21 % | 0.58 / 0.57 / 0.40 % |
| ss_cold_lowrc | 220 / 218 / 214, 1, 0 | 21 / 20 / 20 | −0.53 / −0.01 / −0.08 % | 1.96 / 1.62 / 1.55 % |
| ff_hot_highrc | 370 / 363 / 354, 6, 1 | 26 / 26 / 27 | +0.32 / +0.20 / +0.14 % | 0.86 / 0.74 / 0.93 % |

Every case stays within the 3 % row; the worst, 1.96 %, is ss_cold_lowrc calibrated at −40 C.

### Calibration through the logic on the transistors

The same SystemVerilog logic, run in Icarus through ngspice's d_cosim on the whole circuit
(`make cosim`, extracted core), was last run at tt on the circuit before the index ring and the
coarse step: ICODE 31, SCODE 6, no ERR, DONE 28.91 us after reset release, and 99.679 MHz
(−0.32 %) once settled, the model's codes. Runs on this circuit at ss_cold and ff_hot have given
no result yet; they are on the pending list.

### Error before calibration

At ICODE 32, SCODE 6 and COARSE 0, the codes the logic starts from (model bench in the CI run).

| corner | at 27 C | worst over −40 to 125 C |
|---|---|---|
| tt | +0.60 % | 1.64 % |
| ss_cold | −18.8 % | 22.8 % |
| ff_hot | +22.7 % | 23.8 % |
| ss_cold_lowrc | +13.0 % | 18.0 % |
| ff_hot_highrc | −12.9 % | 13.3 % |

### Calibration range

| corner | f at ICODE 0, COARSE 0 | f at ICODE 63, COARSE 1 | calibrated count, SCODE, COARSE, ICODE | one code at the calibrated code |
|---|---|---|---|---|
| tt | 72.8 MHz | 151.8 MHz | 287, 5, 0, 31 | 0.92 % |
| ss_cold | 56.9 MHz | 122.6 MHz | 220, 1, 1, 34 | 0.77 % |
| ff_hot | 90.7 MHz | 179.4 MHz | 353, 6, 0, 10 | 0.96 % |
| ss_cold_lowrc | 77.6 MHz | 172.5 MHz | 220, 1, 0, 22 | 1.09 % |
| ff_hot_highrc | 66.5 MHz | 125.6 MHz | 353, 6, 1, 27 | 0.68 % |

Each figure comes from the top bench at the corner's temperature in the CI run (extracted core).
The coarse step lifts VCTRL by 24 codes, so the two ranges overlap and together span 88 codes.
Calibrated at −40, 27 and 125 C, the five corners use ICODE 9 to 34 (model with the logic), and
sigma of f from mismatch is at most 1.48 % (1.2 to 1.9 codes), so each end keeps three sigma and
two spare codes. Sixteen mismatch samples at each of the four outer corners all
calibrate within 0.48 % of 100 MHz with no ERR, at codes 7 to 38 (`make yield`, extracted core;
the main guide gives the table).

### Power, start-up and pushing

| figure | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc | run |
|---|---|---|---|---|---|---|
| power at the corner, from VDD, VREF and VCM | 0.326 mW | 0.277 mW | 0.417 mW | 0.309 mW | 0.372 mW | top, extracted core |
| start-up: error from final 2 us after the ramp, worst of −40 and 125 C | 0.009 % | 0.078 % | 0.057 % | | | startup, extracted core |
| pushing: departure from f at 1.80 V over 1.75 to 1.85 V at 27 C, calibrated at 1.80 V, codes held | 0.68 % | 0.35 % | 0.53 % | 0.20 % | 1.17 % | push, extracted core |

A part calibrated at one end of the supply range and run at the other moves by the sum of the
two departures, up to about twice the pushing figure above, since it calibrates at whatever
supply it starts at.

With VREF and VCM rising from zero with the supply, each through a first-order source of 0.4 us,
the clock lies 0.20 % (−40 C) and 0.28 % (125 C) from its final frequency 2 us after the supply
ramp at tt, against 0.005 and 0.009 % with references already settled (startup_refs bench, tt,
extracted core, one run each; not run at the other corners). A reference that settles more slowly
delays the clock by the time it takes to come within about 8 mV of its final level (1 % of f).

### Sensitivity to the references

VCTRL follows VREF through the DAC and the sensor, and VCM through the chain's weights, so the
references' accuracy shows in f after calibration. The table gives the change of f in percent
per millivolt with the codes held after calibration at 27 C (refs bench, extracted core).

| reference | at −40 C | at 27 C | at 125 C |
|---|---|---|---|
| VREF (1.40 V) | +0.129 %/mV | +0.132 %/mV | +0.130 %/mV |
| VCM (0.70 V) | −0.061 %/mV | −0.061 %/mV | −0.058 %/mV |

These are at tt, calibrated at ICODE 31, SCODE 5, COARSE 0 (`make refs`, one corner run, tt).
A reference that moves by 1 mV over temperature therefore adds about 0.13 % of drift through
VREF, and a VREF that is 10 mV off at calibration is calibrated out, but its drift is not.

### Jitter

The period jitter is an estimate from `.noise`, not a measurement, because ngspice has no
periodic noise analysis and its devices are silent in transient. The model bench integrates the
noise at VCTRL and at the mirror's outputs from 1 kHz to half the clock frequency, refers it to
the period through the ring's gains, and adds the noise of a ring stage held at its trip point
over its edge's slope, for the six crossings of one period.

| figure (estimate, integrated from 1 kHz) | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|
| period jitter, rms | 16.2 ps | 15.6 ps | 18.2 ps | 18.2 ps | 14.5 ps |

The flicker share of the estimate depends on its lower limit of 1 kHz. The ring stages' part now
comes from the ring's schematic, since the drawn core is extracted as one cell.

The 5 ps stretch row is missed. Three attempts on the schematic at tt (model and top benches on
changed copies, listed in the design failures) reached 20.0 ps with a 1 MHz low-pass at VCTRL,
16.9 ps with a ring at four times the current, and 15.1 ps with both. About 12 ps of the control
path is the mirror's own noise at VBP and VBN, and the stages' share falls only as the square
root of the ring's current.

### Area

| block | size | area | run |
|---|---|---|---|
| drawn core (mirror, ring, buffer, one wired cell) | 73.58 x 55.62 um | 4092 um² | make layout |
| sensor | 25.98 x 31.07 um | 807 um² | make layout |
| moltro_cal, routed | 149.76 x 149.76 um | 22428 um² (1043 cells) | flow bench in the CI run, sky130hd |

The chain, DAC, bias and index ring have no layout yet, so the analog area is the drawn cells'
alone.

### Logic timing

| figure | slow (ss, 100 C, 1.60 V) | fast (ff, −40 C, 1.95 V) |
|---|---|---|
| setup slack, 5 % derate | 0.289 ns | 3.614 ns |
| hold slack, 5 % derate | 0.198 ns | 0.109 ns |
| routing DRC and antenna violations | 0 | |

These come from the flow bench in the CI run (the stock OpenROAD flow at sky130hd), with each
corner's Liberty loaded alone on the routed block and its extracted parasitics. ring_clk is timed
at 185.6 MHz, probe_clk at 192 MHz and REFCLK at 10 MHz. With forced codes at ICODE 63 and
COARSE high the ring reaches 179.4 MHz at ff_hot, 125 C (top, extracted core), and at −40 C it
runs above the 185.6 MHz at which ring_clk is timed, so the logic is not timed for those forced
codes there. The calibration itself never sets COARSE at ff_hot, and where the ring is fastest
the logic is fast too (3.614 ns of setup slack at the fast timing corner). This is on the pending
list (`ring_clk_margin`).

## Plots

Each plot names its run in its title. `python3 doc/plots.py --model DIR ... --startup DIR --run
NAME` writes them, where each DIR is a `signoff sim ... --out DIR` folder (matplotlib needed).

![frequency against temperature](plot_temperature.png)

The model at each of the five corners before calibration (ICODE 32, SCODE 6, COARSE 0) and
after calibration at 27, −40 and 125 C, with the codes held (model bench in the CI run).

![calibration at 27 C](plot_calibration.png)

The logic's codes against time during the calibration at 27 C at each corner (model bench in the
CI run, Icarus on the model). SCODE changes once the index ring has been counted, and the search
then runs at that slope.

![start-up](plot_startup.png)

The clock's frequency, cycle by cycle, after the supply ramp with forced codes (startup bench in
the CI run at tt, ss_cold and ff_hot, −40 and 125 C, extracted core).

![drawn core](core.png)

The drawn core and the sensor (`make picture`).

![routed moltro_cal](moltro_cal.png)

The routed calibration logic (`make flow_picture`).
