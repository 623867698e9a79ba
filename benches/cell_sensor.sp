* sensor cell: VS and its slope over temperature

* Converge to 0.1 mV: the figures are fractions of a millivolt.
.option reltol=1e-4

* reference and common mode, each through 100 ohm
vvref vref_src 0 1.40
rvref vref_src vref 100
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 100

* Load VS with R1 of the slope string at the default code, 6, into A1's virtual ground at VCM.
xr1 vs vcm 0 sky130_fd_pr__res_high_po_0p35 l=1180.57
* wire estimate 10 fF
cw_vs vs 0 10f

xsensor vref vs 0 sensor

.control
save vs vvref#branch

* sweep -40 to 125 C in 5 K steps
dc temp -40 125 5
let tc = -40 + 5*vector(length(vs))
let isensor = -vvref#branch

* read the 27 C point
meas dc vs27 find v(vs) at = 27
meas dc i27 find isensor at = 27
let vs27mv = vs27*1000
let i27ua = i27*1e6

* fit the best straight line
let tm = mean(tc)
let vm = mean(v(vs))
let slope = mean((tc - tm)*(v(vs) - vm))/mean((tc - tm)*(tc - tm))
let resid = v(vs) - (vm + slope*(tc - tm))
let depk = maximum(abs(resid))/slope
let slopemv = slope*1000

echo "vs_27_mv = $&vs27mv"
echo "slope_mv_per_k = $&slopemv"
echo "departure_k = $&depk"
echo "sensor_ua = $&i27ua"
.endc
.end
