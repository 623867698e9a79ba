* moltro two-stage Miller op-amp
.subckt opamp INP INN OUT IB VDD VSS EN

* Turn the PMOS sources off when disabled, minimum switch
xen IB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias diode for the 5 uA from IB, wide for a low saturation voltage
xpb IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail source, 10 uA
* Each m= carries an equal mult=, which the kit's mismatch reads; m alone shares one draw.
xpt TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair, low-Vt and wide to stay in weak inversion at VCM = 0.7 V, 90 um2 each for offset
* Bodies are tied to the tail so that the pair keeps its headroom at 1.75 V.
xpa N1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpb2 N2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror load, long for gain
xna N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage, 20 uA; four load units keep the systematic offset near zero
xno OUT N2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Miller compensation, 0.65 pF for a GBW near 15 MHz
* The nulling resistor, about 5 kohm, sits a little above 1/gm of the second stage.
xrz N2 NZ VSS sky130_fd_pr__res_high_po_0p35 l=4
xcc NZ OUT sky130_fd_pr__cap_mim_m3_1 w=18 l=18

.ends opamp
