* moltro slope: drift at every SCODE from the pass-1 code at 27 C
* The calibration (trim.inc) runs its probe trial, coarse check and pass 1 at 27 C with SCODE
* held at the default 6, so that the bench does not read the table it feeds; the deck then holds
* ICODE and COARSE and runs each SCODE from -40 to 125 C. model/slope_table.py builds the slope
* bounds from the five corners' probe counts and drifts. Outside CI: about 60 whole-circuit runs.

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

* Run the probe trial, the coarse check and pass 1 at 27 C and SCODE 6
set trimtemp = 27
set trimpass1 = 1
set trimscode = 6
.include trim.inc
echo "probe_count = $probecount"
echo "coarse = $coarse"
echo "icode_pass1 = $code1"

* Hold the codes and run each SCODE over temperature
* 130 ns runs give eight whole cycles after the 10 ns skip down to 75 MHz.
alterparam icode = $code1
alterparam coarse = $coarse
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
