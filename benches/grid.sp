* drawn core on a VCTRL and temperature grid

.include ../analog/moltro.spice

.param vcontrol=1.0

* supply
vvdd vdd 0 {vdd}

* drive VCTRL through 1 kohm
vctrl ctrl_src 0 {vcontrol}
rctrl ctrl_src vctrl 1k

* Kick the ring with EN low for the first 3 ns: the operating point leaves it metastable.
ven en_src 0 pwl(0 0 3n 0 3.05n {vdd})
ren en_src en 1k

xcore vctrl clk vdd 0 en moltro_core

* Load CLK with the divider, a kit flop on its own supply, plus 20 fF.
vvddl vddl 0 {vdd}
xdiv clk d 0 0 vddl vddl q d sky130_fd_sc_hd__dfxbp_1
cclk clk 0 20f

.save v(clk)

.control
* Measure 10 cycles by interpolated crossings after 40 ns; 300 ns reaches down to 38 MHz.
set temps = ( -40 -10 27 60 95 125 )
set controls = ( 0.75 0.825 0.9 0.975 1.05 1.125 1.2 1.275 1.35 )
let vstep = 0.075
set flist = ( )
foreach tc $temps
  echo "grid: $tc C"
  foreach vc $controls
    alterparam vcontrol = $vc
    reset
    option temp = $tc
    tran 100p 300n
    meas tran t_start when v(clk)=0.9 rise=1 td=40n
    meas tran t_stop when v(clk)=0.9 rise=11 td=40n
    let f_run = 10/(t_stop-t_start)
    set flist = ( $flist "$&f_run" )
    destroy $curplot
  end
end

* Hold the grid as ln f, one row of nine a temperature
compose fgrid values $flist
compose vgrid values $controls
let tgrid = vector(6)
let it = 0
foreach tc $temps
  let tgrid[it] = $tc
  let it = it + 1
end
let lngrid = ln(fgrid)
let ntemp = length(tgrid)
let nctrl = length(vgrid)
let target = ln(1e8)

* Find the working point in each row, and S there from a parabola through three points
let vwork = vector(ntemp)
let swork = vector(ntemp)
let complete = 1
let it = 0
while it < ntemp
  let base = it*nctrl
  let ic = 0
  let found = 0
  while ic < nctrl - 1
    if found = 0
      if lngrid[base+ic+1] >= target
        let found = 1
        let frac = (target - lngrid[base+ic])/(lngrid[base+ic+1] - lngrid[base+ic])
        let vwork[it] = vgrid[ic] + frac*vstep
      end
    end
    let ic = ic + 1
  end
  if found = 0
    echo "grid: no working point at the row's temperature"
    let vwork[it] = vgrid[0]
    let complete = 0
  end
  let jc = floor((vwork[it] - vgrid[0])/vstep + 0.5)
  if jc < 1
    let jc = 1
  end
  if jc > nctrl - 2
    let jc = nctrl - 2
  end
  let y0 = lngrid[base+jc-1]
  let y1 = lngrid[base+jc]
  let y2 = lngrid[base+jc+1]
  let swork[it] = (y2 - y0)/(2*vstep) + (y2 - 2*y1 + y0)/(vstep*vstep)*(vwork[it] - vgrid[jc])
  let it = it + 1
end

* Read ln f at (row, VCTRL) from the same parabola; used for the tempco and the drift
let vroom = vwork[2]
let slope = (vwork[5] - vwork[0])/(tgrid[5] - tgrid[0])
let departure = vector(ntemp)
let fixedln = vector(ntemp)
let it = 0
while it < ntemp
  let base = it*nctrl
  let pass = 0
  while pass < 2
    if pass = 0
      let vat = vroom
    else
      let vat = vroom + slope*(tgrid[it] - tgrid[2])
    end
    let jc = floor((vat - vgrid[0])/vstep + 0.5)
    if jc < 1
      let jc = 1
    end
    if jc > nctrl - 2
      let jc = nctrl - 2
    end
    let y0 = lngrid[base+jc-1]
    let y1 = lngrid[base+jc]
    let y2 = lngrid[base+jc+1]
    let u = (vat - vgrid[jc])/vstep
    let yat = y1 + u*(y2 - y0)/2 + u*u*(y2 - 2*y1 + y0)/2
    if pass = 0
      let fixedln[it] = yat
    else
      let departure[it] = 100*abs(exp(yat - target) - 1)
    end
    let pass = pass + 1
  end
  let it = it + 1
end

* Report the working point, S and the one-code step at -40, 27 and 125 C
echo "grid: working point by temperature $&vwork"
echo "grid: S by temperature $&swork"
let grid_vctrl_cold_v = vwork[0]
let grid_vctrl_room_v = vwork[2]
let grid_vctrl_hot_v = vwork[5]
let grid_s_cold_per_v = swork[0]
let grid_s_room_per_v = swork[2]
let grid_s_hot_per_v = swork[5]
let grid_s_spread_pct = 100*vecmax(abs(swork/swork[2] - 1))
let grid_step_cold_pct = 100*(exp(swork[0]*0.0082) - 1)
let grid_step_room_pct = 100*(exp(swork[2]*0.0082) - 1)
let grid_step_hot_pct = 100*(exp(swork[5]*0.0082) - 1)

* Report the fixed-VCTRL tempco at the 27 C working point, and the slope VCTRL needs
let grid_tc_pct_per_k = 100*(exp(fixedln[5]) - exp(fixedln[0]))/exp(fixedln[2])/(tgrid[5] - tgrid[0])
let grid_slope_mv_per_k = 1e3*slope

* Estimate the drift of a straight VCTRL through the working points at -40, 27 and 125 C
let grid_drift_pct = vecmax(departure)

* Print no figure when a row has no working point
if complete = 1
  echo "grid_vctrl_cold_v = $&grid_vctrl_cold_v"
  echo "grid_vctrl_room_v = $&grid_vctrl_room_v"
  echo "grid_vctrl_hot_v = $&grid_vctrl_hot_v"
  echo "grid_s_cold_per_v = $&grid_s_cold_per_v"
  echo "grid_s_room_per_v = $&grid_s_room_per_v"
  echo "grid_s_hot_per_v = $&grid_s_hot_per_v"
  echo "grid_s_spread_pct = $&grid_s_spread_pct"
  echo "grid_step_cold_pct = $&grid_step_cold_pct"
  echo "grid_step_room_pct = $&grid_step_room_pct"
  echo "grid_step_hot_pct = $&grid_step_hot_pct"
  echo "grid_tc_pct_per_k = $&grid_tc_pct_per_k"
  echo "grid_slope_mv_per_k = $&grid_slope_mv_per_k"
  echo "grid_drift_pct = $&grid_drift_pct"
else
  echo "grid: no working point in every row, so no figures"
end
.endc
.end
