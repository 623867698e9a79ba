* buffer cell: duty and edges into the divider flop

vvdd vdd 0 {vdd}

* Drive IN like the ring: 100 MHz, 50 %, 1 ns edges, through 1 kohm.
vin in_src 0 pulse(0 {vdd} 1n 1n 1n 4n 10n)
rin in_src in 1k

xbuffer in clk vdd 0 buffer

* Load CLK with the divider, a kit flop on its own supply, plus 20 fF.
vvddl vddl 0 {vdd}
xdiv clk d 0 0 vddl vddl q d sky130_fd_sc_hd__dfxbp_1
cclk clk 0 20f

.save v(clk) v(in)

.control
* Measure 20 cycles after 20 ns.
tran 10p 230n
meas tran t_start when v(clk)=0.9 rise=1 td=20n
meas tran t_stop when v(clk)=0.9 rise=21 td=20n
meas tran t_fall when v(clk)=0.9 fall=1 td=t_start
meas tran t_r1 when v(clk)=0.36 rise=1 td=t_fall
meas tran t_r2 when v(clk)=1.44 rise=1 td=t_fall
meas tran t_f1 when v(clk)=1.44 fall=1 td=t_start
meas tran t_f2 when v(clk)=0.36 fall=1 td=t_start
let period = (t_stop-t_start)/20
let buffer_duty_pct = 100*(t_fall-t_start)/period
let buffer_rise_ps = 1e12*(t_r2-t_r1)
let buffer_fall_ps = 1e12*(t_f2-t_f1)
echo "buffer_duty_pct = $&buffer_duty_pct"
echo "buffer_rise_ps = $&buffer_rise_ps"
echo "buffer_fall_ps = $&buffer_fall_ps"
.endc
.end
