* core cell: frequency at a fixed control voltage

vvdd vdd 0 {vdd}
vcore vdd vdd_core 0

* drive VCTRL through 1 kohm at the working point, tt
vctrl ctrl_src 0 1.015
rctrl ctrl_src vctrl 1k

* Kick the ring with EN low for the first 3 ns: the operating point leaves it metastable.
ven en_src 0 pwl(0 0 3n 0 3.05n {vdd})
ren en_src en 1k

xcore vctrl clk vdd_core 0 en moltro_core

* Load CLK with the divider, a kit flop on its own supply, plus 20 fF.
vvddl vddl 0 {vdd}
xdiv clk d 0 0 vddl vddl q d sky130_fd_sc_hd__dfxbp_1
cclk clk 0 20f

.save v(clk) i(vcore)

.control
* Measure 20 cycles by interpolated crossings after 60 ns of settling; 400 ns reaches down to 59 MHz.
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
meas tran i_core avg i(vcore) from=t_start to=t_stop
let core_f_mhz = 20/(t_stop-t_start)/1e6
let core_ua = 1e6*i_core
echo "core_f_mhz = $&core_f_mhz"
echo "core_ua = $&core_ua"
.endc
.end
