* drawn core: ring oscillator with its bias and buffer, into the divider load

* Derive the supply from vdd so that the deck can step it with alterparam.
.param vsupply={vdd} vcontrol=1.015

* supply the core through an ammeter
vvdd vdd 0 {vsupply}
vcore vdd vdd_core 0

* drive VCTRL through 1 kohm
vctrl ctrl_src 0 {vcontrol}
rctrl ctrl_src vctrl 1k

* Kick the ring with EN low for the first 3 ns: the operating point leaves it metastable.
ven en_src 0 pwl(0 0 3n 0 3.05n {vsupply})
ren en_src en 1k

* place the core as one cell, its joins drawn
xcore vctrl clk vdd_core 0 en moltro_core

* Load CLK with the divider, a kit flop on its own supply, plus 20 fF.
vvddl vddl 0 {vsupply}
xdiv clk d 0 0 vddl vddl q d sky130_fd_sc_hd__dfxbp_1
cclk clk 0 20f

.save v(clk) i(vcore)

.control
* Measure 20 cycles by interpolated crossings after 60 ns of settling; 400 ns reaches down to 59 MHz.
* Each run carries its frequency out in a variable, since a new plot drops the vectors.

* step VCTRL at the corner's temperature
alterparam vcontrol=0.965
reset
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_low = "$&f_run"

alterparam vcontrol=1.065
reset
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_high = "$&f_run"

* measure frequency, duty and current at the working point, VCTRL = 1.015 V
alterparam vcontrol=1.015
reset
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
meas tran t_fall_first when v(clk)=0.9 fall=1 td=t_start
meas tran t_fall_last when v(clk)=0.9 fall=1 td=t_stop
meas tran i_core avg i(vcore) from=t_start to=t_stop
let f_run = 20/(t_stop-t_start)
let duty = 50*((t_fall_first-t_start)+(t_fall_last-t_stop))*f_run
let ua_total = 1e6*i_core
set f_mid = "$&f_run"
set duty_mid = "$&duty"
set ua_total = "$&ua_total"

* Sweep temperature; reset restores the deck's temperature, so set it after each reset.
reset
option temp=-40
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_cold = "$&f_run"

reset
option temp=27
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_room = "$&f_run"

reset
option temp=125
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_hot = "$&f_run"

* step the supply at the working point, back at the deck's temperature
alterparam vsupply=1.75
reset
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_vlow = "$&f_run"

alterparam vsupply=1.85
reset
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_vhigh = "$&f_run"

* step the supply again at 27 C
alterparam vsupply=1.75
reset
option temp=27
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_room_vlow = "$&f_run"

alterparam vsupply=1.85
reset
option temp=27
tran 100p 400n
meas tran t_start when v(clk)=0.9 rise=1 td=60n
meas tran t_stop when v(clk)=0.9 rise=21 td=60n
let f_run = 20/(t_stop-t_start)
set f_room_vhigh = "$&f_run"

* Report the figures; pushing is half the 1.75..1.85 V span over its mean, at the deck's
* temperature and at 27 C.
let ring_f_mhz = $f_mid/1e6
let ring_s_per_v = ln($f_high/$f_low)/0.1
let ring_tc_pct_per_k = 100*($f_hot - $f_cold)/$f_room/165
let ring_push_pct = 100*($f_vhigh - $f_vlow)/($f_vhigh + $f_vlow)
let ring_push_room_pct = 100*($f_room_vhigh - $f_room_vlow)/($f_room_vhigh + $f_room_vlow)
let ring_duty_pct = $duty_mid
let ring_ua = $ua_total
let ring_f_cold_mhz = $f_cold/1e6
let ring_f_hot_mhz = $f_hot/1e6
echo "ring_f_mhz = $&ring_f_mhz"
echo "ring_s_per_v = $&ring_s_per_v"
echo "ring_tc_pct_per_k = $&ring_tc_pct_per_k"
echo "ring_push_pct = $&ring_push_pct"
echo "ring_push_room_pct = $&ring_push_room_pct"
echo "ring_duty_pct = $&ring_duty_pct"
echo "ring_ua = $&ring_ua"
echo "ring_f_cold_mhz = $&ring_f_cold_mhz"
echo "ring_f_hot_mhz = $&ring_f_hot_mhz"
.endc
.end
