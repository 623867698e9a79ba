* ring cell: frequency at a fixed bias

* Bias each rail's sources through a resistor into a diode of their size, at the current that each
* of the mirror's diodes carries at the working point: VCTRL = 1.015 V, tt, where the drawn core
* runs at about 100 MHz (14.7 uA, schematic mirror bench).
.param rbp=74k rbn=71k

vvdd vdd 0 {vdd}
vring vdd vdd_ring 0

* Kick the ring with EN low for the first 3 ns: the operating point leaves it metastable.
ven en_src 0 pwl(0 0 3n 0 3.05n {vdd})
ren en_src en 1k

* bias diodes, the mirror's sizes
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rbp vbp 0 {rbp}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbn vdd vbn {rbn}
* wire estimates 4 fF each
cw_vbp vbp 0 4f
cw_vbn vbn 0 4f

xring vbp vbn out vdd_ring 0 en ring

* Load OUT with the buffer's first inverter and 2 fF of wire.
xlp mid out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln mid out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_out out 0 2f

.save v(out) i(vring)

.control
* Measure 30 cycles by interpolated crossings after 100 ns of settling.
tran 50p 660n
meas tran t_start when v(out)=0.9 rise=1 td=100n
meas tran t_stop when v(out)=0.9 rise=31 td=100n
meas tran i_ring avg i(vring) from=t_start to=t_stop
let ring_f_mhz = 30/(t_stop-t_start)/1e6
let ring_ua = 1e6*i_ring
echo "ring_f_mhz = $&ring_f_mhz"
echo "ring_ua = $&ring_ua"
.endc
.end
