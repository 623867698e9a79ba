Design review of moltro
=======================

The plan was reviewed before any circuit existed, by reading and hand calculation, and a second
reading of the plan added two more cases (S1, S2). A review of the first whole circuit, held on its
netlists and single bench runs, added R1 to R8, and a review of the signed-off circuit, which
added two corners where poly and MIM move against the transistors, added R9 to R14. Each row below gives the failing case, its
severity, the fix taken, and the test or run that covers it with its latest result. A result
names the run that made it and whether it comes from the schematic, the model or an extracted
layout: "extracted" means that the drawn cells were simulated from their layouts (since R12 the
sensor and the core, mirror, ring and buffer as one wired cell; before it the four as leaves). "Not built yet" means that the test is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, latest result
   * - L1
     - Switches in the transmission-gate dead band: slope switches carrying R2's current and DAC gates at 0.9 to 1.4 V turn off at ss_cold, 1.75 V
     - high
     - Slope chosen by tap at A1's input, so its switch carries no current; lvt transmission gates in the DAC tree
     - ``switch`` (make blocks) at the real sizes of each tree level and the slope taps, over 0.5 to 1.4 V: worst path through the six tree levels 1.06 kohm at ss_cold, 0.54 tt, 0.44 ff_hot; tap switch at most 13.5 kohm ss_cold. At the range crossings (make crossings) the path stays within 1.06 kohm. ``chain`` with VS from the sensor: k at every SCODE within 0.2 % of 0.46 + 0.04 SCODE at every corner and crossing, worst change over temperature 0.10 %

   * - L2
     - DAC step far above 1 %: a bare V->I gives 1.2 to 4 % a code
     - high
     - Mirror's supply share lowers the tuning gain
     - Degenerated V->I and supply share (R1, R4). ``top`` prints step_pct at the trimmed code: 0.94 % tt, 0.85 % ss_cold, 0.96 % ff_hot (signoff run, extracted)

   * - L3
     - A window with no ring edge hangs the FSM
     - high
     - REFCLK-side watchdog, four-phase handshake, saturating counter, ERR
     - ``logic`` bench (signoff run, Icarus on the model's table at tt): the ring stopped over a whole short window, mid window, in the long windows and throughout each ends with ERR high, DONE low and no hang, and an EN pulse then recovers; EN pulsed low and RST_N asserted mid window each restart a calibration. Failures 0, unknown outputs after reset 0

   * - L4
     - FORCE and off-range cases leave DONE wrong
     - medium
     - FORCE falling starts a calibration; FORCE-mode DONE timed on ring cycles; no bracket gives ERR
     - ``logic`` bench (signoff run): DONE 258 ring cycles after FORCE, also with REFCLK absent; FORCE falling starts a calibration; targets beyond the codes (code -1.5, -8, 64.5 and 72) end with ERR high and DONE low, while every code 0 to 63 as the target ends with DONE high and ERR low. Failures 0

   * - L5
     - V->I leaves saturation near VCTRL 1.1 to 1.2 V with a regular PMOS diode
     - high
     - NMOS V->I into an lvt PMOS diode
     - ``mirror`` (make blocks) at VCTRL = 1.35 V: margin 133 mV ss_cold, 277 mV tt, 426 mV ff_hot

   * - O1
     - The 1 % row fails at tt from a coarse DAC step
     - high
     - As L2
     - As L2 at each corner's temperature; ``make grid`` gives 0.76 to 1.06 % a code at -40, 27 and 125 C of every corner (extracted). ``model`` (signoff run, model with the logic) calibrates at -40, 27 and 125 C of every corner within 0.56 % of 100 MHz

   * - O2
     - Megohm A2 resistors cost phase margin
     - high
     - A2 and A3 resistors of 150 kohm units, lead capacitors
     - ``pm`` with the real DAC at codes 0, 32, 63: least margin 74.3 deg tt, 80.3 ss_cold, 66.2 ff_hot (signoff run)

   * - O3
     - Switch resistance drifts with temperature
     - medium
     - lvt gates, current-free slope taps
     - ``dac_temp`` loaded by A2's network and op-amp, -40, 27 and 125 C, every code: 0.09 mV tt, 0.23 mV ss_cold, 0.07 mV ff_hot against 0.5 mV (make blocks)

   * - O4
     - Settling corrupts SAR decisions
     - medium
     - Settle gap after every code change; neighbours counted over 4 us
     - ``model`` (signoff sim at each corner) measures VCTRL's time constant after a one-code step at 28.6 to 35.1 ns, and its ring model carries that lag into the logic; the logic waits 0.3 us before each short count and 1 us before each long one. ``logic`` checks the nearest code within two counts for every target code (failures 0); it still passes with the lag raised to 300 ns, and one case fails at 350 ns. ``cosim`` (make cosim, signoff sim at tt, 27 C, extracted core) runs the SystemVerilog in d_cosim on the whole circuit: ICODE 31, SCODE 6, ERR low, the model's codes; DONE 28.91 us after reset release, 1 us after the final step from 32 to 31 (a major carry); 99.602 MHz (-0.40 %) at DONE and 99.679 MHz (-0.32 %) settled, against 99.689 MHz by the model

   * - O5
     - The slope table is indexed by a code that moves with calibration temperature and offsets
     - medium
     - Low tuning gain keeps the shift under half a slope code
     - The slope table is built from the extracted core's slope bench at each corner (make slope_table) and indexed by the pass-1 code; every transistor trim takes SCODE from it, ``drift_mismatch`` included (0.41 to 0.93 % over the 12 samples, signoff run, extracted). ``model`` (model with the logic, signoff sim at each corner): drift after calibrating at -40 / 27 / 125 C is 0.26 / 0.43 / 0.53 % tt, 1.50 / 1.53 / 1.10 % ss_cold, 0.83 / 0.79 / 0.44 % ff_hot, all within 3 %

   * - B1
     - Coarse intercept and counter range: a code far off runs the ring 2.7 times faster
     - medium
     - Supply share; 11-bit saturating counter; ring_clk timed at 1.2 times the highest frequency
     - ``top`` range figures at codes 0 and 63 (short runs, signoff run, extracted): 72.5 and 131.5 MHz tt, 57.1 and 106.3 ss_cold, 89.6 and 154.7 ff_hot. ``logic`` targets at every code 0 to 63 pass (failures 0). ``flow`` (signoff run, stock OpenROAD flow, sky130hd) times ring_clk at 185.6 MHz, 1.2 times 154.7 MHz: setup slack 0.560 ns slow, 3.912 ns fast, hold 0.174 and 0.114 ns, 0 violations

   * - B2
     - Megohm A2 resistors fail start-up once compensated
     - medium
     - As O2
     - ``startup`` at -40 and 125 C: worst 0.099 % at ss_cold, 0.034 % tt, 0.006 % ff_hot against 1 % (signoff run, extracted)

   * - B3
     - Drift budget did not close
     - high
     - Sensor curvature within 1 K, narrow k range, offset budget 2 mV an op-amp
     - ``drift`` (signoff run, extracted): 0.46 % tt, 1.55 % ss_cold, 0.79 % ff_hot against 3 % (the 1.5 % stretch row is missed at ss_cold); ``drift_mismatch`` 12 samples 0.41 to 0.93 % over the 12 samples. Sensor departure 0.06 to 0.37 K (make blocks), at most 0.63 K at the crossings. The chain's offset at VCTRL spreads sigma 8.84 mV over 20 mismatch samples at tt (chain, schematic), over the 8 mV budget (pending: offset). ``model`` what-if of 20 mV at VCTRL either way, calibrated at 27 C with the logic: drift 0.46 % at tt, unchanged, since the table gives SCODE 6 on both sides; 2.02 % at ss_cold, where +20 mV moves ICODE to 51 and the table to SCODE 3 (1.55 % without it); 0.79 % at ff_hot, unchanged at SCODE 7 (signoff run, model bench)

   * - B4
     - DONE time with settling near 51 us
     - medium
     - GBW at least 10 MHz, settle gaps by step
     - GBW in place 15.9 to 16.7 MHz at tt (``pm``, signoff run). ``model`` (model with the logic, signoff run): DONE 28.0 us tt, 38.3 us ss_cold, 39.2 us ff_hot after reset release, within the 45 us budget; ``logic`` worst 39.3 us over its target codes

   * - B5
     - CI over 30 minutes
     - medium
     - Tighter CPU budgets; the circuit fault on the short pm bench
     - CI on a clean clone took 2239 s on 8 cores beside two cosim runs (rows 1322 s, faults 875 s), over the 30 minutes aimed at, with five corners and the index ring (pending: run_time). The pm fault reruns pm only; the DAC fault reruns the model bench at each corner, the logic fault the logic bench; the layout fault runs in the core's own configuration (3 s)

   * - S1
     - Eight slope codes may not cover the slope spread that the block budgets allow
     - high
     - Joint rule for sensor, mirror and ring: the slopes k that the corners need must fit six slope steps, and half a step must cost at most 0.4 % at 125 C at the corner where a step moves f most. Widen SCODE if this fails
     - Ladder re-tapped to k = 0.37 + 0.045 SCODE when the stacked diodes of R12 lowered the core's tempco. On the extracted core (make slope_table) the least drift comes at SCODE 0 ss_cold_lowrc, 1 ss_cold, 5 tt, 6 ff_hot and 7 ff_hot_highrc: the ladder spans what the corners need with no code spare at either end (pending: slope_joint); drift at the table's SCODE is at most 1.67 %

   * - S2
     - No planned run shows the whole circuit meeting its rows with the extracted core
     - high
     - Run top, drift, push and startup at every corner with the extracted core, to the same limits, and generate the slope table from that netlist
     - Built. Every whole-circuit row (top, drift, drift_mismatch, push, startup, power) runs with the sensor, mirror, ring and buffer extracted from their layouts at every corner, to the same limits, and the slope table comes from the extracted core. The calibration range covers the three corners (ICODE 11, 31, 54) but not mismatch (R2)

   * - R1
     - Drift fails because the tuning gain at the working point falls with temperature (38 % at ss)
     - high
     - V->I degenerated by 40 kohm of res_high_po, so its transconductance holds over temperature; supply share through a triode device that loses mobility hot, so the core still slows with temperature; a MIM load on each ring stage, so f/I stays flat
     - ``make grid`` (extracted): gain at the working point within 6.3 % tt, 5.0 % ss, 4.5 % ff of its 27 C value over -40 to 125 C; fixed-VCTRL tempco -0.146, -0.092, -0.175 %/K. ``drift`` (signoff run, extracted): 0.46 % tt, 1.55 % ss_cold, 0.79 % ff_hot against 3 % (the 1.5 % stretch row is missed at ss_cold)

   * - R2
     - The 64 codes do not cover mismatch: sigma(f) 6.5 % at fixed VCTRL
     - high
     - Current-path devices eight times larger (sources and diodes lvt PMOS 8/1, NMOS 4/1); the core centred on its extracted layout
     - Superseded by R10 and R12: ``make ring_mismatch`` (16 samples, extracted core) gives sigma 1.27 % tt, 1.48 % ss_cold, 1.14 % ff_hot, within the 2 % budget, and the coarse step holds the range (R10)

   * - R3
     - A slope table indexed by ICODE takes another corner's slope for a mismatch sample
     - high
     - Narrow the mismatch spread (R2) and the slopes the corners need (R1)
     - The slope code no longer reads ICODE: the index ring sets it (R9). Its count spreads sigma 3.05 counts at tt (probe bench, 16 samples), so 3 sigma carries an ss part across the bound at 226, which costs 0.51 % (ss_cold) and 0.73 % (ss_cold_lowrc) of drift against 0.4 % (pending: slope_table_r3). ``drift_mismatch`` with each sample's codes: 0.38 to 1.16 % over the 12 samples (CI run)

   * - R4
     - One code is 1.5 % at ss and -40 C, so half a code and the count exceed 1 %
     - high
     - As R1: a flatter and lower tuning gain
     - ``make grid`` (extracted): 0.76 to 1.06 % a code at -40, 27 and 125 C of every corner. ``top``: step_pct 0.94 % tt, 0.85 % ss_cold, 0.96 % ff_hot (signoff run, extracted)

   * - R5
     - The EN pin's level sets the ring current through the share's triode device (12 %/V)
     - medium
     - A local inverter pair on VDD drives every gate that EN reaches in the mirror and ring, so the pin only switches
     - ``push`` records f with EN at 1.70 V and VDD at 1.8 V: departure from EN on VDD -0.001 % tt, +0.001 % ss_cold, 0.000 % ff_hot (signoff run, extracted)

   * - R6
     - m= on kit MOSFETs shares one mismatch draw among the copies
     - medium
     - Every m= on a kit MOSFET carries an equal mult= (sensor, op-amp, bias); own subcircuits carry no m=
     - ``sensor`` at tt (signoff sim) unchanged at nominal, 701 mV and 1.85 mV/K. ``chain`` over 20 mismatch samples at tt (schematic): offset at VCTRL sigma 8.84 mV, over the 8 mV budget (pending: offset)

   * - R7
     - Benches measure gates not in the design, feed VS from 100 ohm, and read a dead trial as too fast
     - medium
     - switch at the real sizes, chain from the sensor, a DAC step bench; each trial counts edges in a fixed window (10 to 60 ns), and fewer than two edges count 0 Hz
     - Measurement tests (make test, 64 passed) cover the count on known pulses, a dead clock and the window. ``dac_step`` (signoff sim at each corner, schematic): 31 to 32 settles within half an LSB in 669 ns tt, 667 ss_cold, 611 ff_hot, under the logic's 1 us wait

   * - R8
     - Whole-circuit runs over their time limits on a machine three times slower
     - high
     - 60 ns trials from the operating point, two passes sharing their trials where the slope code is unchanged, long runs only for the final two codes, short held-code and range runs, start-up at a 200 ps step in both its runs; 30 minutes, at least nine times the longest run here
     - In the CI run of B5, eight runs and two cosim runs side by side: top up to 201 s, drift 220 to 297 s, push up to 236 s, startup up to 291 s, the model bench 321 to 363 s, over a ninth of their minutes (200 s, 253 s). The index ring's devices in every trial and its 5 ps trial cost about 30 % (pending: run_time)

   * - R9
     - The slope table, indexed by the pass-1 ICODE, reads a passives shift as a transistor corner: drift 5.26 % at ss_cold_lowrc and 3.59 % at ff_hot_highrc
     - high
     - The slope code comes from an index ring of 31 minimum stages of kit transistors, no poly or MIM, divided by 8 (``probe``): its count in the logic's 4 us window reads the transistor corner, moves 2.7 to 4.1 % from -40 to 125 C against 30 % between ss and ff, and sets SCODE before the search. The slope ladder was re-tapped to k = 0.37 + 0.045 SCODE for the core with stacked diodes (R12), so every corner's best slope lies inside it
     - ``make slope_table`` (extracted): counts 217 (ss), 287 (tt), 362 (ff) at 27 C; bounds 0 226 244 261 279 325 2047; drift at the table's SCODE 1.32 % ss_cold, 1.67 % ss_cold_lowrc (best 1.19 % at SCODE 0, which ss_cold does not share), 0.64 % tt, 0.55 % ff_hot, 0.76 % ff_hot_highrc. ``drift`` (signoff run in CI on a clean clone, extracted core, calibrated at 27 C): 0.64 % tt, 1.32 % ss_cold, 0.55 % ff_hot, 1.67 % ss_cold_lowrc, 0.79 % ff_hot_highrc (was 5.26 % and 3.59 % at the last two); ``drift_mismatch`` 12 samples at tt 0.38 to 1.16 %. ``model`` with the logic: drift after calibrating at -40 / 27 / 125 C at most 0.87 % tt, 1.33 % ss_cold, 0.58 % ff_hot, 1.96 % ss_cold_lowrc, 0.93 % ff_hot_highrc, so the index does not read the calibration temperature as process (probe count 220 / 218 / 214 at ss, 292 / 288 / 282 at tt)

   * - R10
     - The codes leave no room for the mismatch tails: ff_hot_highrc calibrates at ICODE 57, and ±3 sigma reaches codes 62.4 and 3.0
     - high
     - A coarse step, COARSE, raises VCTRL by 196 mV (24 codes, a ratio of poly resistors at A3's summing node); the logic counts ICODE 48 at COARSE 0 before the search and sets COARSE where it runs slow. Mismatch cut by the diode rows of R12
     - ``chain`` (tt, schematic): coarse step 196.3 / 196.2 / 195.9 mV at -40 / 27 / 125 C. ``top`` (signoff run in CI, extracted core) calibrates at ICODE 31 COARSE 0 (tt), 34 COARSE 1 (ss_cold), 10 COARSE 0 (ff_hot), 22 COARSE 0 (ss_cold_lowrc), 27 COARSE 1 (ff_hot_highrc); one code 0.92, 0.77, 0.96, 1.09, 0.68 %. ``model`` calibrated at -40, 27 and 125 C: ICODE 9 to 34 over all five corners. With sigma of f at most 1.48 % (R12), about 1.2 to 1.9 codes, the lowest code (9, ff_hot at -40 C) leaves 3 sigma and 2 spare codes. ``make yield`` (16 samples a corner, extracted core): ss_cold ICODE 30 to 38 at COARSE high, ff_hot 7 to 13, ss_cold_lowrc 19 to 25, ff_hot_highrc 25 to 30 high and 47 low; every sample within 0.48 % and none with ERR; drift at most 1.89 % (ss_cold), 1.02 % (ff_hot) and 2.38 % (ss_cold_lowrc), the drift samples at ff_hot_highrc not run (pending: yield)

   * - R11
     - The model's settling lag leaves out the DAC's kick after a code step, and the logic's ring model runs with about 30 ns where the kick lasts 0.27 us
     - medium
     - The model bench measures the kick at VCTRL from the 31 to 32 step (8.1 to 9.2 codes, tau 190 to 336 ns, model bench at the five corners), the logic's ring model adds it with its size and sign by the bits that move against the step, and the first SAR trial waits 1 us
     - ``logic`` bench (Icarus on the model's table at tt, with the kick): worst mean settling error in a window 0.30 % for the 1 us counts (budget 0.5 %) and 0.028 % for the 4 us counts (budget 0.0625 %), failures 0. ``make cosim`` at ss_cold and ff_hot on this circuit: started, no result yet (pending: cosim_corners)

   * - R12
     - The VBP diode and the ring's PMOS sources lie 40 um apart in two cells, their ratio is most of sigma(f) 3.7 %, and the core's joins carry wire estimates
     - high
     - ``moltro_core`` is one wired cell with its own LVS and extraction; the VBP diode, its VBN copy and the three PMOS sources form one interdigitated row with dummies, the NMOS sources and the VBN diode a second; each diode is three chains of three source units in series (same W/L, nine times the area), since larger sources broke the ring (design failures)
     - ``make ring_mismatch`` (16 samples, extracted core): sigma of f at a fixed VCTRL 1.27 % tt, 1.48 % ss_cold, 1.14 % ff_hot, against 2.80, 3.35 and 2.29 % before. ``signoff run signoff/moltro_core.toml``: DRC clean, LVS match, core f 100.6 / 85.1 / 106.5 MHz at VCTRL 1.015 V; the planted missing via fails LVS (44 nets against 43). Extraction puts 38.1 fF on VBP, 21.0 fF on VBN, 7.6 fF on the ring's output

   * - R13
     - The references are ideal in every bench, and the datasheet does not give f's sensitivity to them
     - medium
     - The datasheet gives f's sensitivity to VREF and VCM; a start-up bench raises VREF and VCM from zero through a first-order source of 0.4 us with the supply ramp
     - ``make refs`` (refs bench at tt, extracted core, codes held after calibration at 27 C): f moves +0.129 / +0.132 / +0.130 %/mV with VREF and -0.061 / -0.061 / -0.058 %/mV with VCM at -40 / 27 / 125 C, given in the datasheet; ``startup_refs`` at tt (signoff sim, extracted core, forced ICODE 32, SCODE 6): with VREF and VCM rising from zero through 0.4 us, f lies 0.20 % (-40 C) and 0.28 % (125 C) from final 2 us after the supply ramp, against 0.005 and 0.009 % with ideal references (startup row, CI run), inside the 1 % row; ss_cold and ff_hot not run

   * - R14
     - With no REFCLK, DONE and ERR both stay low for ever
     - medium
     - A ring-domain watch raises ERR when no REFCLK edge arrives within 256 ring cycles (16 REFCLK periods at 160 MHz, 6.4 us at 40 MHz); it clears at the next REFCLK edge and is masked in forced mode
     - ``logic`` bench: with REFCLK absent ERR rises 2.56 us after reset release, and 2.64 us after REFCLK stops following DONE; forced mode still works, and a calibration runs when REFCLK returns. Failures 0

   * - R15
     - Pushing named no reference; the drift claim no corner (sf misses 3 %); ring_clk's 185.6 MHz was called above every code
     - low
     - Those three texts corrected; constraint unchanged
     - No run: documents only; CI green on a clean clone
