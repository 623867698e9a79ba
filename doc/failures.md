# moltro design failures

Each entry is a failure met while designing, with its cause and the fix taken. Every figure is
from the schematic at the corner named. Figures of the present design come from the benches
named in the README (`make blocks`, `signoff run`); figures of earlier versions come from
exploratory runs of those versions, which were not kept.

## Sensor, bias and op-amps

- **Sensor bowed by its load.** VS departed 2 to 4.6 K from a straight line when loaded by a
  300 kohm string. Cause: the load share changes with temperature. Fix: A1's tapped string is
  2 Mohm, and the NMOS half of the sensor mixes an lvt diode (bows one way) with a native diode
  (bows the other). Departure is now 0.12 K (tt) to 0.44 K (ss_cold).
- **Sensor current over 5 uA at ff_hot** (5.12 uA). Fix: every device scaled down by 8 %, now
  4.72 uA at the worst temperature.
- **Pole at A1's input.** The megohm string and A1's input capacitance cut the margin. Fix: a
  100 fF lead capacitor from V1 to A1's inverting input.
- **Tail source out of saturation at ss_cold** (12 mV margin). Fix: wider PMOS sources and an input
  pair in weak inversion, now at least 150 mV.
- **A2 margin 57 degrees at ff_hot.** Fix: lead capacitors across the DAC and sum networks and a
  larger Miller capacitor (0.65 pF).
- **Op-amp offset too large for the budget.** A 64 um^2 NMOS mirror cut the offset but its pole
  dropped the margin to 47 degrees at ff_hot, so it was reverted. The offset stays open (see the
  pending list).
- **Floating CLK in block decks** gave a singular matrix and a silent transient operating point.
  Fix: every deck loads each output.

## DAC

- **mult= on res_high_po does not parallel resistors**; it only scales their mismatch. Fix: each
  string unit is two separate instances wired in parallel.
- **Resistor heads carry no temperature coefficient.** Narrow short units were about 40 % head, so
  the string's output resistance did not track A2's input resistor over temperature. Fix: units of
  res_high_po_5p73 at l = 14.6 um, about 7 % head.
- **Leakage of wide switches at 125 C** moved code 0 by -0.8 mV. Fix: switch widths grow by tree
  level and stay small at the taps.
- **Tree resistance at ss_cold** rose 50 % around 0.85 to 1.0 V, where both lvt devices are weak,
  and the output drifted 1.5 mV. Fix: a wider tree dominated by the PMOS, 0.41 mV under the
  150 kohm stand-in load and 0.23 mV under A2 itself.
- **Loaded output off by 30 mV at code 32.** Fix: padding resized for the loaded output.
- **DAC benches loaded by a stand-in.** A 150 kohm resistor stood in for A2's input, which is
  300 kohm into the op-amp's virtual ground, so the figures described another load. Fix: the dac
  and dac_temp benches load OUT with A2's own network, op-amp and bias. Code 32 now gives
  1.016 V and the step is 8.2 mV; calibration absorbs the offset.
- **String kick after a code step.** A 31 to 32 step lifts the string by about 43 mV, decaying with
  a 0.27 us time constant, because the tree's internal nodes hold about 20 pF. A narrower tree
  settles faster but drifts 0.77 mV at ss_cold. Fix: the logic waits 1 us before each long count.

## Mirror, ring and buffer

- **Unloaded minimum ring ran at 700 MHz at 10 uA, and faster when hot**, because the stages trip
  near threshold. Fix: gate-area loads, so the ring alone slows by about 0.12 %/K.
- **Long starving sources (L = 2 um) at 3 uA fell into a small-swing mode** (0.7 to 1.04 V). Fix:
  L = 0.5 um, rail-to-rail swing checked.
- **Regular-Vt PMOS switches gave +2.2 % pushing at ss_cold** (|Vtp| about 1.1 V at 1.75 V). Fix:
  lvt PMOS switches.
- **MIM load capacitors made ss_cold 19 % slower than tt.** Fix: gate loads that track the process;
  the corner spread at VCTRL = 1.0 V is now 95 to 103 MHz.
- **A pure resistor supply share gave -1.06 % pushing at tt.** Fix: the share is a resistor, an lvt
  diode and the EN switch in triode, mixed for pushing near zero.
- **A self-biased share needed the V->I as its start-up**, so it was dropped.
- **A 2/0.5 PMOS diode left 90 mV of saturation margin at ss_cold.** Fix: diode and copies 3/0.5,
  133 mV.
- **nfet_01v8 at W = 0.42 um, L = 20 um hits a fatal model bin at ss.** Fix: L at most 10 um.

## Whole circuit and benches

- **An EN pulse used to kick the ring upset the chain.** The op-amps switch off with EN, and VCTRL
  took 600 ns to recover, so the trim counted a drifting clock and was 1.6 % off. Fix: the ring
  starts from an initial condition on one stage, and the chain starts at its operating point.
- **The whole-circuit transient cost 50 s a microsecond**, two thirds of it in the DAC tree's
  264 transistors. Fix: the trim reuses its trial runs for the final pair, runs are 480 ns long with
  a 100 ps step, and the tolerance is ngspice's default (the frequency moved by 0.003 %).
- **Control-language traps:** a string compared in an `if` is read as a vector name, so flags are
  numbers. `let x = a > 0` gave a wrong value (use `gt`). `$f_hot-$f_cold` is read as a variable
  named `f_hot-`, so operators need spaces. `reset` drops an `option temp`, so it is set again.
- **Runs too short for 30 cycles at slow corners.** ICODE 0 runs at 56 MHz at ss_cold and ICODE 32
  near 75 MHz at ss and -40 C, so the 480 ns runs held fewer than 30 cycles and the post script
  failed. Fix: the code-0 run is 760 ns, the start-up runs 600 ns and 3.6 us, and the drift loop
  560 ns.
- **A `save` inside the drift loop dropped CLK** from the saved vectors. Fix: the loop saves both
  clocks.
- **The fixed-VCTRL reference core ran 7 % faster than the circuit's own core**, because it lacked
  the wire estimates. Fix: the drawn core is one subcircuit (`moltro_core`) used by both.
- **The first slope ladder (k = 0.55 to 1.45) over-compensated**: drift at tt was 6.8 % with the
  default code, f rising with temperature. The fixed-VCTRL runs showed that ff needs k = 0.50, tt
  0.66 and ss 0.71. Fix: k = 0.46 + 0.04 SCODE with the default at 5; drift at tt is 1.53 %.
- **Curvature of the tuning gain at ss, wrongly blamed on VCTRL.** The record first said that the
  V->I's gain falls as VCTRL rises. A 9 x 6 grid of the core (VCTRL x temperature) at ss showed
  the gain at the working point falling with temperature instead, 1.83 to 1.13 per V from -40 to
  125 C, because the long V->I's transconductance follows mobility; straightening the curve along
  VCTRL buys only 0.13 %. The fix is in the mirror section (degenerated V->I).
- **A dead trial read as too fast.** The trim tested `f < target` on a measure that fails when
  the clock is dead, so the branch fell to "too fast" and the code moved down, where the logic
  would count 0 and move up. Its 20-cycle window after 120 ns could not see below 55.6 MHz. Fix:
  every trial counts the rising edges in a fixed window (10 to 80 ns, three edges down to 43 MHz)
  with interpolated times, and fewer than two edges count as 0 Hz (`benches/edges.inc`).
- **Whole-circuit runs over their time on a slower machine.** A 480 ns trial took 19 to 25 s here
  and 55 s alone on another machine of the same kind, so top, drift and push reached their
  10-minute limits there. The DAC tree is three quarters of each transient; a larger time step
  moves f (0.19 % at 200 ps, 1.2 % at 500 ps) and tolerances buy under 15 %. Fix: the ring is at
  its final frequency from its first cycle after the operating point, so trials run 80 ns and only
  the two final neighbours run 31 periods. top now takes 74 s at tt, drift 118 s.
- **Benches that described other circuits.** switch measured lvt gates of w 2 and 4 at l 0.35 that
  exist nowhere in the design, and chain fed VS through 100 ohm. Fix: switch measures each tree
  level's devices as `analog/dac_gen.py` sizes them and the slope taps; chain takes VS from the
  sensor on VREF.
- **Two simulations of one bench side by side are refused** because they share an output folder,
  and a mismatch run starts every sample at once. Fix: `--out` for each, `--samples 0` and `-j 2`
  for single runs while designing.
- **Trial logs listed every node.** Fix: `.option noinit` in `conditions.inc`, which survives
  `reset`.
- **The slope table's vector vanished.** A vector made by `compose` goes with its plot when the
  trial plots are destroyed. Fix: the table is read inside pass 2, where it is used.

## Layout

- **Extracted ring 33 % slower than its schematic.** The first drawing ran the ring's outputs up and
  down metal-3 columns from the PMOS drains through channels of gate tracks to the NMOS drains:
  about 5 fF of wiring on each switching node (n1out 4.9, OUT 5.1, n3out 4.5 fF), against about
  12 fF of gate and drain load. The ring row gave 64 MHz extracted against 94 MHz schematic at tt.
  Fix: each stage is a column with its switch drains joined by a short metal-1 run, stripes kept
  in li, the feedback across the top of the PMOS switches; 1.7 to 2.2 fF a node and 80.7 MHz. The
  generator's own geometry leaves about 0.8 fF a node, so the redesigned ring carries a MIM load
  that makes this a small share.
- **Resistor heads drawn but not simulated.** The mirror's 160 um resistor drawn as 16 segments of
  10 um gained 15 contact heads, and the extracted mirror drew 2.7 % less current. Fix: whole
  segments of the schematic's length.
- **Vias off the grid.** Vias centred on a 0.0025 um grid came out 0.255 um wide and got no cut,
  which left n3out open in LVS. Fix: vias centred on the 0.01 um grid.
- **Spacing slips.** A tighter ring pitch of 1.3 um broke diffusion and metal-2 spacing; a bar drawn
  right to left lost its horizontal part; a drain column met its stripe through a 0.04 um neck; a
  contact added beside a generator's own merged into one too long. Each was redrawn: pitch 1.6 um,
  bars from min to max, widened ends, contacts only on li stripes.
