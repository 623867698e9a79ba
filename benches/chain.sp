* moltro chain: slope k at every SCODE against temperature
* VS comes from the sensor on VREF through 100 ohm, VDAC from a source through 100 ohm. k is the
* slope of VCTRL against VS as VREF moves from 1.35 to 1.45 V; the deck also prints the offset at
* VCTRL and the DAC path's gain at 27 C.

.include ../analog/chain.spice

.param sc=5 cb=0
vvdd vdd 0 {vdd}
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 100
vvref vref_src 0 1.40
rvref vref_src vref 100
xsensor vref vs 0 sensor
* wire estimate 10 fF, as in the top
cw_vs vs 0 10f
vvd vd_src 0 1.0
rvd vd_src vdac 100
ven en_src 0 {vdd}
ren en_src en 1k
vs0 s0_src 0 {vdd*(floor(sc/1)-2*floor(sc/2))}
vs1 s1_src 0 {vdd*(floor(sc/2)-2*floor(sc/4))}
vs2 s2_src 0 {vdd*(floor(sc/4)-2*floor(sc/8))}
rs0 s0_src s0 1k
rs1 s1_src s1 1k
rs2 s2_src s2 1k
vcb cb_src 0 {vdd*cb}
rcb cb_src cb 1k
xchain vs vcm vdac s0 s1 s2 cb vctrl vdd 0 en chain
* mirror gate and wire
cl vctrl 0 25f

.control
set worst = 0

* Measure k at 27 C, then at both ends
foreach sc 0 1 2 3 4 5 6 7
  alterparam sc = $sc
  reset
  option temp = 27
  dc vvref 1.35 1.45 0.10
  let k27 = (v(vctrl)[1] - v(vctrl)[0]) / (v(vs)[1] - v(vs)[0])
  set k27v = "$&k27"
  echo "k_s$sc = $k27v"
  foreach tc -40 125
    option temp = $tc
    dc vvref 1.35 1.45 0.10
    let kt = (v(vctrl)[1] - v(vctrl)[0]) / (v(vs)[1] - v(vs)[0])
    let change = abs(kt / $k27v - 1) * 100
    if change > $worst
      set worst = "$&change"
    end
  end
end
echo "k_tempdrift_pct = $worst"

* Measure offset and DAC gain at the default code
alterparam sc = 5
reset
option temp = 27
op
let vsmv = v(vs) * 1000
echo "vs_27_mv = $&vsmv"
let offset = (v(vctrl) - v(vdac) - 0.66 * (v(vs) - v(vcm))) * 1000
echo "chain_offset_mv = $&offset"
dc vvd 0.744 1.248 0.504
let gain = (v(vctrl)[1] - v(vctrl)[0]) / (v(vdac)[1] - v(vdac)[0])
echo "chain_dac_gain = $&gain"

* Measure the coarse step at VCTRL in DAC codes of 8.2 mV, at -40, 27 and 125 C
foreach tc -40 27 125
  foreach cbit 0 1
    alterparam cb = $cbit
    reset
    option temp = $tc
    op
    let vcb = v(vctrl)
    set vc{$cbit} = "$&vcb"
  end
  let stepmv = ($vc1 - $vc0) * 1000
  set name = $tc
  if $tc = -40
    set name = m40
  end
  echo "chain_coarse_{$name}_mv = $&stepmv"
end
.endc
.end
