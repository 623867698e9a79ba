* mirror cell: currents against control voltage

* supply and enable
vvdd vdd 0 {vdd}
vmirror vdd vdd_mirror 0
ven en_src 0 {vdd}
ren en_src en 1k

* drive VCTRL through 1 kohm
vctrl ctrl_src 0 1.0
rctrl ctrl_src vctrl 1k

xmirror vctrl vbp vbn vdd_mirror 0 en mirror
* wire estimates 4 fF each
cw_vbp vbp 0 4f
cw_vbn vbn 0 4f

* Load VBP and VBN with the ring's three sources of each kind, drains held at mid-rail.
xps1 dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps2 dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps3 dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdp dp 0 0.9
xns1 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdn vdd dn 0.9

.control
save vmirror#branch vdp#branch vdn#branch v(vbp) v(vbn)

* Sweep VCTRL over the DAC range and past it; read the top of the working range, 1.1 V.
dc vctrl 0.6 1.45 0.01
let mirror_i = 1e6*vmirror#branch
let source_p = 1e6*vdp#branch/3
let source_n = 1e6*vdn#branch/3
meas dc mirror_ua find mirror_i at=1.0
meas dc mirror_ua_high find mirror_i at=1.1
meas dc mirror_ua_max find mirror_i at=1.45
meas dc stage_p_ua find source_p at=1.1
meas dc stage_n_ua find source_n at=1.1
meas dc vbp_v find v(vbp) at=1.1
meas dc vbn_v find v(vbn) at=1.1
let copy_error_pct = 100*(stage_n_ua - stage_p_ua)/stage_p_ua
echo "mirror_ua = $&mirror_ua"
echo "mirror_ua_high = $&mirror_ua_high"
echo "mirror_ua_max = $&mirror_ua_max"
echo "stage_p_ua = $&stage_p_ua"
echo "stage_n_ua = $&stage_n_ua"
echo "copy_error_pct = $&copy_error_pct"
echo "vbp_v = $&vbp_v"
echo "vbn_v = $&vbn_v"
.endc
.end
