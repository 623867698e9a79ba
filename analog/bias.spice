* moltro op-amp bias
.subckt bias VDD VSS EN IB1 IB2 IB3

* enable inverter, minimum size
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference resistor, about 415 kohm for 2.5 uA
xr VDD RB VSS sky130_fd_pr__res_high_po_0p35 l=415

* enable switch in series with the reference, about 20 mV drop
xsw RB EN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the mirror off when disabled, minimum size
xpd NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference diode, long for matching
xd NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirrors, twice the reference for 5 uA each
* mult equals m so that the kit spreads mismatch over both fingers
xm1 IB1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 IB2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 IB3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
