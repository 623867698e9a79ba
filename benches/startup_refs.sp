* moltro start-up with rising references: forced mid codes, supply and references from zero
* As the start-up bench, but VREF and VCM rise from zero with VDD, each through a first-order
* source of 0.4 us, as a reference block beside moltro would. The post script measures the clock
* from 2 us after the supply ramp's end against a run from the operating point.

.include conditions.inc
.include ../analog/chain.spice
.include ../analog/moltro.spice

xdut vdd 0 vref vcm en icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen clk pclk moltro

* Start the ring from one stage held low: the operating point alone leaves it metastable.
* An EN pulse would do the same but upsets the chain for 600 ns.
.ic v(xdut.xcore.ring)=0
.include probe_rest.inc

.control
save clk vdd xdut.vctrl

* Run from the operating point
* 130 ns gives eight whole cycles after the 10 ns skip down to 75 MHz. Both runs take a 200 ps
* step: it moves f itself by about 0.2 %, alike in both, and the row compares the two.
tran 200p 130n
wrdata startup_final.txt v(clk)
destroy $curplot

* Ramp from zero
* 3.13 us gives eight whole cycles after 3 us down to 75 MHz; ICODE 32 runs near 75 MHz at ss
* and -40 C.
alterparam vstart = 0
alterparam refstart = 0
reset
tran 200p 3.13u uic
wrdata startup_ramp.txt v(clk)
.endc
.end
