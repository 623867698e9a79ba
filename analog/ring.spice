* current-starved ring, three stages
.subckt ring VBP VBN OUT VDD VSS EN

* Buffer EN locally so that the stage-1 switches see full VDD levels
* minimum inverters: they only hold DC levels
xenbp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenlp enl enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenln enl enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1, NAND with EN
* PMOS source, one unit of the mirror's diodes: small, as its drain shares charge with the stage
xsp1 p1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt switch keeps headroom at ss_cold 1.75 V
xip1 n1out n3out p1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* EN low holds this node high
xep1 n1out enl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt switch, as wide as the PMOS switch, so that cold slow corners keep their drive
xin1 n1out n3out m1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* EN series device, as wide as the switch
xen1 m1 enl n1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NMOS source, one unit of the mirror's NMOS diode: small, as the PMOS source
xsn1 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MIM load: a fixed charge per swing keeps f/I nearly flat over temperature
* 2.41 um square puts the drawn core, with its wiring, at 100 MHz mid-range
xc1 n1out VSS sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41

* stage 2, drives OUT
* PMOS source, one unit of the mirror's diodes: small, as its drain shares charge with the stage
xsp2 p2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt switch keeps headroom at ss_cold 1.75 V
xip2 OUT n1out p2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* lvt switch, as wide as the PMOS switch, so that cold slow corners keep their drive
xin2 OUT n1out n2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NMOS source, one unit of the mirror's NMOS diode: small, as the PMOS source
xsn2 n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MIM load: a fixed charge per swing keeps f/I nearly flat over temperature
xc2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41

* stage 3
* PMOS source, one unit of the mirror's diodes: small, as its drain shares charge with the stage
xsp3 p3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt switch keeps headroom at ss_cold 1.75 V
xip3 n3out OUT p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* lvt switch, as wide as the PMOS switch, so that cold slow corners keep their drive
xin3 n3out OUT n3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* NMOS source, one unit of the mirror's NMOS diode: small, as the PMOS source
xsn3 n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MIM load: a fixed charge per swing keeps f/I nearly flat over temperature
xc3 n3out VSS sky130_fd_pr__cap_mim_m3_1 w=2.41 l=2.41

* Hold OUT low while EN is low: with the bias off, stage 2 cannot pull it down.
* minimum pull-down
xhold OUT enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ring
