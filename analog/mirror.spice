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

* Each diode and the copy is three chains of three of the ring's source units in series: the
* same W/L as one source and nine times its area, so that its share of the mismatch, which every
* stage sees at once, falls threefold. The ring's sources stay one unit each: their drain nodes
* share charge with the stage outputs, and larger sources speed the ring and shrink its swing.

* lvt diode for VBP, the ring's PMOS source unit; wide for headroom at VCTRL 1.35 V
xpd1 pd0a VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd2 pd0b VBP pd0a VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd3 VBP VBP pd0b VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd4 pd1a VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd5 pd1b VBP pd1a VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd6 VBP VBP pd1b VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd7 pd2a VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd8 pd2b VBP pd2a VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd9 VBP VBP pd2b VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copy into the NMOS diode for VBN, the same as the diode
xpc1 pc0a VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc2 pc0b VBP pc0a VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc3 VBN VBP pc0b VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc4 pc1a VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc5 pc1b VBP pc1a VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc6 VBN VBP pc1b VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc7 pc2a VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc8 pc2b VBP pc2a VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc9 VBN VBP pc2b VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS diode, the ring's NMOS source unit
xnd1 nd0a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 nd0b VBN nd0a VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd3 VBN VBN nd0b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd4 nd1a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd5 nd1b VBN nd1a VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd6 VBN VBN nd1b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd7 nd2a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd8 nd2b VBN nd2a VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd9 VBN VBN nd2b VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends mirror
