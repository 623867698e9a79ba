* moltro push: calibrated at 27 C and 1.8 V, codes held at 1.75 and 1.85 V
* The calibration (trim.inc) is the logic's sequence written in .control. The deck sets its own
* supply, so each corner's vdd only names the process set. A last run holds EN at 1.70 V with
* VDD at 1.8 V, to show that EN's level does not set the ring current.

.include conditions.inc
.include ../analog/chain.spice
.include ../analog/moltro.spice

xdut vdd 0 vref vcm en icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen clk pclk moltro

* Start the ring from one stage held low: the operating point alone leaves it metastable.
* An EN pulse would do the same but upsets the chain for 600 ns.
.ic v(xdut.xcore.ring)=0
.include probe_rest.inc

.control
set target = 1e8

* Calibrate at 1.8 V and 27 C
alterparam vdd = 1.8
set trimtemp = 27
.include trim.inc
setplot $finalplot
wrdata push_1v80.txt v(clk)
echo "icode = $finalcode"
echo "icode_pass1 = $code1"
echo "scode = $finalscode"
echo "coarse = $coarse"
echo "probe_count = $probecount"

* Hold the codes and move the supply
* 130 ns runs give eight whole cycles after the 10 ns skip down to 75 MHz.
foreach hundredths 75 85
  alterparam vdd = 1.$hundredths
  reset
  option temp = 27
  tran 100p 130n
  set name = push_1v{$hundredths}.txt
  wrdata $name v(clk)
  destroy $curplot
end

* Hold EN at 1.70 V with VDD at 1.8 V
alterparam vdd = 1.8
alterparam en_drop = 0.1
reset
option temp = 27
tran 100p 130n
wrdata push_en1v70.txt v(clk)
.endc
.end
