* moltro bench conditions

* Leave out the initial transient solution: every trial would list each node in the log.
.option noinit

* Set the codes as numbers; the deck's trim changes them with alterparam.
.param icode=32 scode=6 vref_v=1.40 vcm_v=0.70
* Ramp the supply and the pins from vstart*vdd over the first microsecond (1 holds them flat).
.param vstart=1
* Raise VREF and VCM from refstart times their level by a first-order rise of reftau (1 holds them).
.param refstart=1 reftau=0.4u
* Hold EN en_drop below VDD (0 ties it to VDD).
.param en_drop=0
* Hold COARSE at coarse; raise PEN to pen at pen_at, so that the index ring starts from rest.
.param coarse=0 pen=0 pen_at=2n
* Step ICODE to nextcode at codestep_at (after 1 us) with 1 ns edges; the default lies beyond every run.
.param nextcode=0 codestep_at=1

* supply and references
vvdd vdd 0 pwl(0 {vdd*vstart} 1u {vdd})
* The second time constant lies beyond every run, so the references never fall.
vvref vref_src 0 exp({vref_v*refstart} {vref_v} 0 {reftau} 1 1)
rvref vref_src vref 100
vvcm vcm_src 0 exp({vcm_v*refstart} {vcm_v} 0 {reftau} 1 1)
rvcm vcm_src vcm 100

* enable
ven en_src 0 pwl(0 {(vdd-en_drop)*vstart} 1u {vdd-en_drop})
ren en_src en 1k

* code pins, one bit each
vic0 ic0_src 0 pwl(0 {vdd*vstart*(floor(icode/1)-2*floor(icode/2))} 1u {vdd*(floor(icode/1)-2*floor(icode/2))}
+ {codestep_at} {vdd*(floor(icode/1)-2*floor(icode/2))} {codestep_at+1e-9} {vdd*(floor(nextcode/1)-2*floor(nextcode/2))})
vic1 ic1_src 0 pwl(0 {vdd*vstart*(floor(icode/2)-2*floor(icode/4))} 1u {vdd*(floor(icode/2)-2*floor(icode/4))}
+ {codestep_at} {vdd*(floor(icode/2)-2*floor(icode/4))} {codestep_at+1e-9} {vdd*(floor(nextcode/2)-2*floor(nextcode/4))})
vic2 ic2_src 0 pwl(0 {vdd*vstart*(floor(icode/4)-2*floor(icode/8))} 1u {vdd*(floor(icode/4)-2*floor(icode/8))}
+ {codestep_at} {vdd*(floor(icode/4)-2*floor(icode/8))} {codestep_at+1e-9} {vdd*(floor(nextcode/4)-2*floor(nextcode/8))})
vic3 ic3_src 0 pwl(0 {vdd*vstart*(floor(icode/8)-2*floor(icode/16))} 1u {vdd*(floor(icode/8)-2*floor(icode/16))}
+ {codestep_at} {vdd*(floor(icode/8)-2*floor(icode/16))} {codestep_at+1e-9} {vdd*(floor(nextcode/8)-2*floor(nextcode/16))})
vic4 ic4_src 0 pwl(0 {vdd*vstart*(floor(icode/16)-2*floor(icode/32))} 1u {vdd*(floor(icode/16)-2*floor(icode/32))}
+ {codestep_at} {vdd*(floor(icode/16)-2*floor(icode/32))} {codestep_at+1e-9} {vdd*(floor(nextcode/16)-2*floor(nextcode/32))})
vic5 ic5_src 0 pwl(0 {vdd*vstart*(floor(icode/32)-2*floor(icode/64))} 1u {vdd*(floor(icode/32)-2*floor(icode/64))}
+ {codestep_at} {vdd*(floor(icode/32)-2*floor(icode/64))} {codestep_at+1e-9} {vdd*(floor(nextcode/32)-2*floor(nextcode/64))})
vsc0 sc0_src 0 pwl(0 {vdd*vstart*(floor(scode/1)-2*floor(scode/2))} 1u {vdd*(floor(scode/1)-2*floor(scode/2))})
vsc1 sc1_src 0 pwl(0 {vdd*vstart*(floor(scode/2)-2*floor(scode/4))} 1u {vdd*(floor(scode/2)-2*floor(scode/4))})
vsc2 sc2_src 0 pwl(0 {vdd*vstart*(floor(scode/4)-2*floor(scode/8))} 1u {vdd*(floor(scode/4)-2*floor(scode/8))})
ric0 ic0_src icode0 1k
ric1 ic1_src icode1 1k
ric2 ic2_src icode2 1k
ric3 ic3_src icode3 1k
ric4 ic4_src icode4 1k
ric5 ic5_src icode5 1k
rsc0 sc0_src scode0 1k
rsc1 sc1_src scode1 1k
rsc2 sc2_src scode2 1k
vcoarse coarse_src 0 pwl(0 {vdd*vstart*coarse} 1u {vdd*coarse})
rcoarse coarse_src coarse 1k
vpen pen_src 0 pwl(0 0 {pen_at} 0 {pen_at+1n} {vdd*pen})
rpen pen_src pen 1k

* Feed REFCLK and RST_N to pin estimates: the transistor decks trim in .control, not in the logic.
vrefclk refclk_src 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rrefclk refclk_src refclk 50
* pin estimate 5 fF
crefclk refclk 0 5f
vrstn rstn_src 0 {vdd}
rrstn rstn_src rst_n 1k
* pin estimate 5 fF
crstn rst_n 0 5f

* Load CLK with the divider: kit flop as a divide-by-2 plus 20 fF of wire.
* The flop has its own supply so that moltro's power leaves it out.
vvddl vddl 0 {vdd}
xdiv clk div_d 0 0 vddl vddl div_q div_d sky130_fd_sc_hd__dfxbp_1
cclk clk 0 20f

* Load PCLK like the logic's input: a kit flop's clock pin and 5 fF, on the flop's own supply.
xpclkload pclk pclk_d 0 0 vddl vddl pclk_q pclk_d sky130_fd_sc_hd__dfxbp_1
cpclk pclk 0 5f
