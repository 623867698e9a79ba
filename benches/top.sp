* moltro top: whole circuit calibrated at the corner
* The calibration (trim.inc) is the logic's sequence written in .control, as the SystemVerilog
* on the transistors (cosim.sp) takes about 45 minutes a run.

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

* Calibrate
.include trim.inc
echo "icode = $finalcode"
echo "icode_pass1 = $code1"
echo "scode = $finalscode"
echo "coarse = $coarse"
echo "probe_count = $probecount"
echo "power_mw = $power"

* Write the kept clock and its neighbour
setplot $finalplot
wrdata top_final.txt v(clk)
setplot $otherplot
wrdata top_other.txt v(clk)

* Run the ends of the range at the final SCODE, short: ICODE 0 with COARSE low, ICODE 63 with
* COARSE high
* 120 ns holds four whole cycles after the 10 ns skip down to 45 MHz.
foreach rangecode 0 63
  alterparam icode = $rangecode
  alterparam coarse = 0
  if $rangecode = 63
    alterparam coarse = 1
  end
  reset
  tran 100p 120n
  set name = top_range{$rangecode}.txt
  wrdata $name v(clk)
  destroy $curplot
end
.endc
.end
