* moltro index ring (probe)
* A ring of minimum inverters whose frequency reads the transistor corner alone: no poly and
* no MIM set its speed, so its count tells the slope a part needs. A divide-by-8 of kit flops
* keeps PCLK under 160 MHz at every corner, -40 to 125 C and 1.75 to 1.85 V.

* minimum inverter: the ring's delay reads the transistors alone
.subckt probe_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends probe_inv

* enable stage, minimum PMOS
.subckt probe_nand A B Y VDD VSS
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Double the stacked NMOS width to match the inverter's pull-down
xna Y A NA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb NA B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends probe_nand

.subckt probe PEN PCLK VDD VSS

* ring: the enable NAND and 30 inverters, 31 stages
* PEN low holds N0 high and the ring still, each node at a rail.
xnand PEN N30 N0 VDD VSS probe_nand
xi1 N0 N1 VDD VSS probe_inv
xi2 N1 N2 VDD VSS probe_inv
xi3 N2 N3 VDD VSS probe_inv
xi4 N3 N4 VDD VSS probe_inv
xi5 N4 N5 VDD VSS probe_inv
xi6 N5 N6 VDD VSS probe_inv
xi7 N6 N7 VDD VSS probe_inv
xi8 N7 N8 VDD VSS probe_inv
xi9 N8 N9 VDD VSS probe_inv
xi10 N9 N10 VDD VSS probe_inv
xi11 N10 N11 VDD VSS probe_inv
xi12 N11 N12 VDD VSS probe_inv
xi13 N12 N13 VDD VSS probe_inv
xi14 N13 N14 VDD VSS probe_inv
xi15 N14 N15 VDD VSS probe_inv
xi16 N15 N16 VDD VSS probe_inv
xi17 N16 N17 VDD VSS probe_inv
xi18 N17 N18 VDD VSS probe_inv
xi19 N18 N19 VDD VSS probe_inv
xi20 N19 N20 VDD VSS probe_inv
xi21 N20 N21 VDD VSS probe_inv
xi22 N21 N22 VDD VSS probe_inv
xi23 N22 N23 VDD VSS probe_inv
xi24 N23 N24 VDD VSS probe_inv
xi25 N24 N25 VDD VSS probe_inv
xi26 N25 N26 VDD VSS probe_inv
xi27 N26 N27 VDD VSS probe_inv
xi28 N27 N28 VDD VSS probe_inv
xi29 N28 N29 VDD VSS probe_inv
xi30 N29 N30 VDD VSS probe_inv

* tap buffer, so the divider does not load the ring
xtap N30 CK0 VDD VSS probe_inv

* divide by 8, held in reset with PCLK low while PEN is low
xd1 CK0 QB1 PEN VSS VSS VDD VDD Q1 QB1 sky130_fd_sc_hd__dfrbp_1
xd2 Q1 QB2 PEN VSS VSS VDD VDD Q2 QB2 sky130_fd_sc_hd__dfrbp_1
xd3 Q2 QB3 PEN VSS VSS VDD VDD PCLK QB3 sky130_fd_sc_hd__dfrbp_1

.ends probe
