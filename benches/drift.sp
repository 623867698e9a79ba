* moltro drift: calibrated at 27 C, codes held from -40 to 125 C
* The calibration (trim.inc) is the logic's sequence written in .control. A copy of the drawn
* core at a fixed VCTRL, set to the calibrated VCTRL at 27 C, runs beside it to show the drift
* without the control equation.

.include conditions.inc
.include ../analog/chain.spice
.include ../analog/moltro.spice

xdut vdd 0 vref vcm en icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen clk pclk moltro

* Start the ring from one stage held low: the operating point alone leaves it metastable.
* An EN pulse would do the same but upsets the chain for 600 ns.
.ic v(xdut.xcore.ring)=0
.include probe_rest.inc

* reference core at a fixed VCTRL, off during the calibration
.param fixv=1.0 refon=0
vfix fix 0 {fixv}
venref enref 0 {vdd*refon}
xrefcore fix rclk vdd 0 enref moltro_core
.ic v(xrefcore.ring)=0
* same load as CLK: flop input and wire
xrefdiv rclk rdiv_d 0 0 vddl vddl rdiv_q rdiv_d sky130_fd_sc_hd__dfxbp_1
crclk rclk 0 20f

.control
set target = 1e8

* Calibrate at 27 C
* The two final codes run 11 periods: they only choose the nearer code and set the fixed core's
* VCTRL, while the drift comes from the held runs below.
set trimtemp = 27
set longperiods = 11
.include trim.inc
setplot $finalplot
meas tran vctrl27 avg xdut.vctrl from=$longstart to=$longstop
set fixed = "$&vctrl27"
echo "icode = $finalcode"
echo "icode_pass1 = $code1"
echo "scode = $finalscode"
echo "coarse = $coarse"
echo "probe_count = $probecount"
echo "vctrl_27 = $fixed"

* Hold the codes and step the temperature
* 130 ns runs give eight whole cycles after the 10 ns skip down to 75 MHz, and the fixed core
* four down to 42 MHz.
alterparam fixv = $fixed
alterparam refon = 1
reset
save clk rclk
foreach tc -40 -10 27 60 95 125
  option temp = $tc
  tran 100p 130n
  set name = drift_{$tc}.txt
  wrdata $name v(clk)
  set name = drift_fixed_{$tc}.txt
  wrdata $name v(rclk)
  destroy $curplot
end
.endc
.end
