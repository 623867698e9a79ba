* moltro probe: the index ring alone, loaded as in the top
* PEN rises at 2 ns from a stopped ring; the deck counts PCLK's rising edges from 20 to 110 ns
* with interpolated crossings (edges.inc) at -40, 27 and 125 C at the corner's supply, and prints
* the frequency and the count of the logic's 4 us window. It also counts the ring's tap, which
* the trim's probe trial divides by 8, and prints the ratio of the two.
* The ring's 30 ps edges need a 5 ps step: at 100 ps the ring runs 9 % slow, at 5 ps within
* 0.2 % of a 2 ps step (tt, 27 C).

vvdd vdd 0 {vdd}
vpen pen_src 0 pwl(0 0 2n 0 3n {vdd})
rpen pen_src pen 1k

xprobe pen pclk vdd 0 probe
* wire estimate 10 fF, as in the top
cw_pclk pclk 0 10f
* logic's input: kit flop's clock pin and 5 fF, on its own supply
vvddl vddl 0 {vdd}
xlogic pclk pl_d 0 0 vddl vddl pl_q pl_d sky130_fd_sc_hd__dfxbp_1
cpclk pclk 0 5f

.control
save pclk vdd xprobe.ck0
set countfrom = 20e-9
foreach tc -40 27 125
  option temp = $tc
  tran 5p 110n
  set name = $tc
  if $tc = -40
    set name = m40
  end
  * Count the ring's tap, then PCLK
  set countnode = xprobe.ck0
  .include edges.inc
  let ftap = fcount
  set countnode = pclk
  .include edges.inc
  let fmhz = fcount / 1e6
  let count = floor(fcount * 4e-6 + 0.5)
  let ratio = ftap / fcount
  echo "probe_f_{$name}_mhz = $&fmhz"
  echo "probe_count_{$name} = $&count"
  echo "probe_tap_ratio_{$name} = $&ratio"
  destroy $curplot
end
.endc
.end
