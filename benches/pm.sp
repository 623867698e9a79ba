* moltro pm: loop gain of A1, A2 and A3 in place by double injection
* Each op-amp output oN reaches its network node fN through a 0 V probe vpN, and ipN injects
* current at fN. One run drives the probe and one the injector; together they give the loop
* gain with its reverse path, T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(oN)/v(fN), Ti = -i_op/i_net.

.include conditions.inc
.include ../analog/chain.spice
.include ../analog/moltro.spice


* sensor beside the ring
xsensor vref vs 0 sensor
* wire estimate 10 fF
cw_vs vs 0 10f

* intercept DAC
xdac vref 0 icode0 icode1 icode2 icode3 icode4 icode5 vdac vdd 0 dac
* wire estimate 8 fF
cw_vdac vdac 0 8f

* op-amp bias
xbias vdd 0 en ib1 ib2 ib3 bias

* A1 with its tapped string
xslope vs n1 f1 scode0 scode1 scode2 vdd 0 chain_slope
xa1 vcm n1 o1 ib1 vdd 0 en opamp
vp1 f1 o1 dc 0 ac 0
ip1 0 f1 dc 0 ac 0
* wire estimate 5 fF, as in the chain
cw_v1 f1 0 5f

* A2 with its DAC network
xdacnet vdac n2 f2 0 chain_dac
xa2 vcm n2 o2 ib2 vdd 0 en opamp
vp2 f2 o2 dc 0 ac 0
ip2 0 f2 dc 0 ac 0
* wire estimate 5 fF, as in the chain
cw_v2 f2 0 5f

* A3 with its summing network
xsum f1 f2 n3 f3 coarse 0 chain_sum
xa3 vcm n3 o3 ib3 vdd 0 en opamp
vp3 f3 o3 dc 0 ac 0
ip3 0 f3 dc 0 ac 0

* VCTRL load: 15 fF of wire and the drawn core itself
cw_vctrl f3 0 15f
xcore f3 clk vdd 0 en moltro_core

* Hold the PCLK load's input low: this bench has no index ring
rpclk pclk 0 10k

.control
set pmmin = 1000

* Measure A1 at every slope code
foreach sc 0 1 2 3 4 5 6 7
  alterparam scode = $sc
  alterparam icode = 32
  reset
  save o1 f1 n1 vcm vp1#branch
  alter @vp1[acmag] = 1
  ac dec 20 1k 1g
  set vplot = $curplot
  alter @vp1[acmag] = 0
  alter @ip1[acmag] = 1
  ac dec 20 1k 1g
  let tv = -{$vplot}.v(o1)/{$vplot}.v(f1)
  let ir = vp1#branch
  let ti = ir/(1 - ir)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = {$vplot}.v(o1)/({$vplot}.v(vcm) - {$vplot}.v(n1))
  let loopmag = mag(loop)
  let loopph = 180 + cph(loop)*180/pi
  let gainmag = mag(gain)
  meas ac loop_fc when loopmag = 1 fall = 1
  meas ac loop_pm find loopph at = loop_fc
  meas ac amp_gbw when gainmag = 1 fall = 1
  let fcm = loop_fc/1e6
  let gbwm = amp_gbw/1e6
  echo "pm_a1_s$sc = $&loop_pm"
  echo "fc_a1_s{$sc}_mhz = $&fcm"
  echo "gbw_a1_s{$sc}_mhz = $&gbwm"
  if loop_pm < $pmmin
    set pmmin = "$&loop_pm"
  end
  destroy all
end

* Measure A2 at DAC codes 0, 32 and 63
foreach ic 0 32 63
  alterparam scode = 3
  alterparam icode = $ic
  reset
  save o2 f2 n2 vcm vp2#branch
  alter @vp2[acmag] = 1
  ac dec 20 1k 1g
  set vplot = $curplot
  alter @vp2[acmag] = 0
  alter @ip2[acmag] = 1
  ac dec 20 1k 1g
  let tv = -{$vplot}.v(o2)/{$vplot}.v(f2)
  let ir = vp2#branch
  let ti = ir/(1 - ir)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = {$vplot}.v(o2)/({$vplot}.v(vcm) - {$vplot}.v(n2))
  let loopmag = mag(loop)
  let loopph = 180 + cph(loop)*180/pi
  let gainmag = mag(gain)
  meas ac loop_fc when loopmag = 1 fall = 1
  meas ac loop_pm find loopph at = loop_fc
  meas ac amp_gbw when gainmag = 1 fall = 1
  let fcm = loop_fc/1e6
  let gbwm = amp_gbw/1e6
  echo "pm_a2_c$ic = $&loop_pm"
  echo "fc_a2_c{$ic}_mhz = $&fcm"
  echo "gbw_a2_c{$ic}_mhz = $&gbwm"
  if loop_pm < $pmmin
    set pmmin = "$&loop_pm"
  end
  destroy all
end

* Measure A3 at the default codes, with COARSE low and high
foreach cb 0 1
  alterparam scode = 3
  alterparam icode = 32
  alterparam coarse = $cb
  reset
  save o3 f3 n3 vcm vp3#branch
  alter @vp3[acmag] = 1
  ac dec 20 1k 1g
  set vplot = $curplot
  alter @vp3[acmag] = 0
  alter @ip3[acmag] = 1
  ac dec 20 1k 1g
  let tv = -{$vplot}.v(o3)/{$vplot}.v(f3)
  let ir = vp3#branch
  let ti = ir/(1 - ir)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = {$vplot}.v(o3)/({$vplot}.v(vcm) - {$vplot}.v(n3))
  let loopmag = mag(loop)
  let loopph = 180 + cph(loop)*180/pi
  let gainmag = mag(gain)
  meas ac loop_fc when loopmag = 1 fall = 1
  meas ac loop_pm find loopph at = loop_fc
  meas ac amp_gbw when gainmag = 1 fall = 1
  let fcm = loop_fc/1e6
  let gbwm = amp_gbw/1e6
  set suffix = ""
  if $cb = 1
    set suffix = "_coarse"
  end
  echo "pm_a3{$suffix} = $&loop_pm"
  echo "fc_a3{$suffix}_mhz = $&fcm"
  echo "gbw_a3{$suffix}_mhz = $&gbwm"
  if loop_pm < $pmmin
    set pmmin = "$&loop_pm"
  end
  destroy all
end

echo "pm_min_deg = $pmmin"
.endc
.end
