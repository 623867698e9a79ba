* ring bias mirror
.subckt mirror VCTRL VBP VBN VDD VSS EN

* Buffer EN locally: the share's triode device and the switches see a full VDD level,
* so the EN pin only switches and never sets the current.
* minimum inverters: they only hold DC levels
xeip enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xein enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xelp enl enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeln enl enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Degenerate the V->I with poly so that its transconductance holds over temperature
* and the tuning gain stays near 1.1 /V.
* lvt for headroom at VCTRL 0.75 V; its width places the 100 MHz point at mid range
xvi VBP VCTRL vis VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 kohm
xr1 vis vr1 VSS sky130_fd_pr__res_high_po_0p35 l=40
* enable switch, wide so that its resistance is a small part of the degeneration
xenvi vr1 enl VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The supply share carries about half of the current, so the ring's current tracks VDD.
* Its triode device, gate at VDD, loses mobility when hot: the share falls with
* temperature and slows the core at a fixed VCTRL, against the V->I's falling Vgs.
* poly part of the share, 70 kohm
xrs VBP rs VSS sky130_fd_pr__res_high_po_0p35 l=70
* long triode device, about 40 kohm at 27 C
xens rs enl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lvt diode, same size as the ring's PMOS sources; wide for headroom at VCTRL 1.35 V
xpd VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy into the NMOS diode for VBN, same size as the ring's PMOS sources
xpc VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS diode, same size as the ring's NMOS sources
xnd VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mirror
