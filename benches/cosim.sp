* moltro calibration through the logic on the transistors
* The whole circuit as in the top bench, with the calibration logic moltro_cal running in Icarus
* through ngspice's d_cosim. 'make cosim' compiles the logic into the file that sim_args names.
* The bridges stand for the logic's input buffers and output drivers. The output bridges drive
* the code pins at VDD levels through the pins' 1 kohm, as the top bench's sources do.

.include ../analog/chain.spice
.include ../analog/moltro.spice

* Leave out the initial transient solution, which would list each node in the log.
.option noinit

* Release reset at 1 us; end the run 2 us after DONE, or at 55 us without it
* The clock settles for about 1 us after the final code's step, which comes 1 us before DONE.
.param rst_release=1u after_done=2u run_limit=55u
* Hand the times and the logic's threshold to .control
.csparam run_more={after_done}
.csparam run_stop={run_limit}
.csparam half={vdd/2}

* supply and references, as in the top bench
vvdd vdd 0 {vdd}
vvref vref_src 0 1.40
rvref vref_src vref 100
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 100

* enable
ven en_src 0 {vdd}
ren en_src en 1k

* REFCLK at 10 MHz with 1 ns edges
vrefclk refclk_src 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rrefclk refclk_src refclk 50
* pin estimate 5 fF
crefclk refclk 0 5f

* RST_N low until the release, with a 1 ns edge
vrstn rstn_src 0 pwl(0 0 {rst_release} 0 {rst_release+1n} {vdd})
rrstn rstn_src rst_n 1k
* pin estimate 5 fF
crstn rst_n 0 5f

* analog top
xdut vdd 0 vref vcm en icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen clk pclk moltro

* Load CLK with the divider: kit flop as a divide-by-2 plus 20 fF of wire.
* The flop has its own supply so that moltro's power leaves it out.
vvddl vddl 0 {vdd}
xdiv clk div_d 0 0 vddl vddl div_q div_d sky130_fd_sc_hd__dfxbp_1
cclk clk 0 20f

* Read the logic's inputs at half the supply, 100 ps after the crossing
* FORCE is tied low, so the forced codes are tied low too.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
alogic_in [refclk rst_n en 0 0 0 0 0 0 0 0 0 0 0 clk pclk]
+ [d_refclk d_rst_n d_en d_force d_icode_in5 d_icode_in4 d_icode_in3 d_icode_in2 d_icode_in1 d_icode_in0
+ d_scode_in2 d_scode_in1 d_scode_in0 d_coarse_in d_ring_clk d_probe_clk] logic_in

* calibration logic, one input and one output vector, each from its MSB down
* The delay stands for the flops' clock to output.
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/moltro_cal_cosim.vvp"] delay=500p
alogic [d_refclk d_rst_n d_en d_force d_icode_in5 d_icode_in4 d_icode_in3 d_icode_in2 d_icode_in1 d_icode_in0
+ d_scode_in2 d_scode_in1 d_scode_in0 d_coarse_in d_ring_clk d_probe_clk]
+ [d_icode5 d_icode4 d_icode3 d_icode2 d_icode1 d_icode0 d_scode2 d_scode1 d_scode0 d_coarse d_pen d_done d_err]
+ logic

* Drive the logic's outputs at VDD levels with 1 ns edges
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
alogic_out [d_icode5 d_icode4 d_icode3 d_icode2 d_icode1 d_icode0 d_scode2 d_scode1 d_scode0 d_coarse d_pen
+ d_done d_err]
+ [ic5_drv ic4_drv ic3_drv ic2_drv ic1_drv ic0_drv sc2_drv sc1_drv sc0_drv coarse_drv pen_drv done err] logic_out

* code pins through 1 kohm, as in the top bench
ric0 ic0_drv icode0 1k
ric1 ic1_drv icode1 1k
ric2 ic2_drv icode2 1k
ric3 ic3_drv icode3 1k
ric4 ic4_drv icode4 1k
ric5 ic5_drv icode5 1k
rsc0 sc0_drv scode0 1k
rsc1 sc1_drv scode1 1k
rsc2 sc2_drv scode2 1k

* COARSE and PEN from the logic through 1 kohm, and PCLK loaded like a logic input
rcoarse coarse_drv coarse 1k
rpen pen_drv pen 1k
xpclkload pclk pclk_d 0 0 vddl vddl pclk_q pclk_d sky130_fd_sc_hd__dfxbp_1
cpclk pclk 0 5f

* Start the ring from one stage held low: the operating point alone leaves it metastable.
.ic v(xdut.xcore.ring)=0
.include probe_rest.inc

.control
* Keep only the clock, the code pins and the logic's flags
save clk icode0 icode1 icode2 icode3 icode4 icode5 scode0 scode1 scode2 coarse pen done err

* Run until DONE rises or the limit
echo "cosim: calibration from reset release, until DONE or the limit"
set half = "$&half"
set limit = "$&run_stop"
stop when v(done) > $half
tran 100p $limit 0 100p
let lastindex = length(time) - 1
let tstopped = time[lastindex]
echo "cosim: stopped at $&tstopped s"

* Run on past DONE for the final frequency
if tstopped < run_stop
  let tend = tstopped + run_more
  set tend = "$&tend"
  delete all
  stop when time > $tend
  resume
  let lastindex = length(time) - 1
  let tstopped = time[lastindex]
  echo "cosim: ended at $&tstopped s"
end

* Join the pins into one word: icode + 64 scode + 512 done + 1024 err + 2048 coarse + 4096 pen
let word = (v(icode0) gt half) + 2 * (v(icode1) gt half) + 4 * (v(icode2) gt half) + 8 * (v(icode3) gt half)
+ + 16 * (v(icode4) gt half) + 32 * (v(icode5) gt half)
+ + 64 * ((v(scode0) gt half) + 2 * (v(scode1) gt half) + 4 * (v(scode2) gt half))
+ + 512 * (v(done) gt half) + 1024 * (v(err) gt half) + 2048 * (v(coarse) gt half) + 4096 * (v(pen) gt half)
wrdata cosim_word.txt word
wrdata cosim_clk.txt v(clk)
rusage time
.endc
.end
