* moltro temperature sensor
.subckt sensor VREF VS VSS

* PMOS diode, wide and deep in subthreshold
* 24 x 20 um at L 0.35 um passes about 2 uA at Vsg = 0.7 V, 27 C
* Give mult with m: the kit scales mismatch by mult only, so m alone makes 24 fingers share one draw.
xp VREF VS VS VREF sky130_fd_pr__pfet_01v8 w=20 l=0.35 m=24 mult=24 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS diode, low-Vt part
* Its current rises steeply with VS, which bows VS upward at the cold end.
xnl VS VS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.03 l=16 ad=0.589 as=0.589 pd=4.64 ps=4.64

* NMOS diode, native part
* Its current rises gently with VS and bows VS the other way; the mix cancels the bow.
xnn VS VS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.92 l=20 ad=0.267 as=0.267 pd=2.42 ps=2.42

.ends sensor
