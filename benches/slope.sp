* moltro slope: drift at every SCODE from the pass-1 code at 27 C
* The calibration's pass 1 (trim.inc) runs at 27 C and the default SCODE; the deck then holds
* that ICODE and runs each SCODE from -40 to 125 C. model/slope_table.py builds the slope table
* from the three corners' figures. Outside CI: about 50 whole-circuit runs.

.include conditions.inc
.include ../analog/chain.spice
.include ../analog/moltro.spice

xdut vdd 0 vref vcm en icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen clk pclk moltro

* Start the ring from one stage held low: the operating point alone leaves it metastable.
* An EN pulse would do the same but upsets the chain for 600 ns.
.ic v(xdut.xcore.xring.n1out)=0

.control
set target = 1e8

* Run pass 1 at 27 C
set trimtemp = 27
set trimpass1 = 1
.include trim.inc
echo "icode_pass1 = $code1"

* Hold the code and run each SCODE over temperature
* 130 ns runs give eight whole cycles after the 10 ns skip down to 75 MHz.
alterparam icode = $code1
foreach slopecode 0 1 2 3 4 5 6 7
  alterparam scode = $slopecode
  reset
  save clk
  foreach tc -40 -10 27 60 95 125
    option temp = $tc
    tran 100p 130n
    set name = slope_s{$slopecode}_{$tc}.txt
    wrdata $name v(clk)
    destroy $curplot
  end
end
.endc
.end
