* ring bias mirror against control voltage

* drive the supply and enable
vvdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* drive VCTRL through 1 kohm
vctrl ctrl_src 0 1.015
rctrl ctrl_src vctrl 1k

* Load VBP and VBN with wire and gate estimates: the ring's gates draw no DC current.
xmirror vctrl vbp vbn vdd 0 en mirror
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f

.save v(vbp) v(vctrl) i(vvdd) @m.xmirror.xvi.msky130_fd_pr__nfet_01v8_lvt[vth]

.control
* Sweep VCTRL over the DAC range and past it.
dc vctrl 0.6 1.45 0.01

* Saturation margin of the V->I device: drain voltage minus (gate voltage - Vth),
* that is Vds - (Vgs - Vth), using the device's own Vth with body effect.
let vth_vi = @m.xmirror.xvi.msky130_fd_pr__nfet_01v8_lvt[vth]
let margin_mv = 1e3*(v(vbp)-(v(vctrl)-vth_vi))
let supply_ua = -1e6*i(vvdd)
meas dc mirror_sat_margin_mv find margin_mv at=1.35
meas dc mirror_ua find supply_ua at=1.015
meas dc mirror_ua_max find supply_ua at=1.45
meas dc mirror_vbp_v find v(vbp) at=1.015
.endc
.end
