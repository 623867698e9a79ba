* moltro sensor: VS against temperature, loaded by the chain
* The chain holds A1's input tap at VCM, so the sensor sees R1 of the tapped string at the
* default slope code, as in the whole circuit.

* Converge to 0.1 mV: the figures are fractions of a millivolt.
.option reltol=1e-4

.include conditions.inc
.include ../analog/chain.spice

* Park CLK and PCLK low: no clock drives the divider or the PCLK load in this deck
rclk clk 0 1meg
rpclk pclk 0 1meg

* sensor beside the ring
xsensor vref vs 0 sensor
* wire estimate 10 fF
cw_vs vs 0 10f

* DAC output at mid code through its tree resistance estimate
vdac vdac_src 0 1.0
rdac vdac_src vdac 20k

xchain vs vcm vdac scode0 scode1 scode2 0 vctrl vdd 0 en chain
* VCTRL load: wire and mirror gate
cw_vctrl vctrl 0 25f

.control
save vs vvref#branch

* Sweep -40 to 125 C in 5 K steps
dc temp -40 125 5
let tc = -40 + 5*vector(length(vs))
let isensor = -vvref#branch

* Read the 27 C point
meas dc vs27 find v(vs) at = 27
meas dc i27 find isensor at = 27
let vs27mv = vs27*1000
let i27ua = i27*1e6
let imaxua = maximum(isensor)*1e6

* Fit the best straight line
let tm = mean(tc)
let vm = mean(v(vs))
let slope = mean((tc - tm)*(v(vs) - vm))/mean((tc - tm)*(tc - tm))
let resid = v(vs) - (vm + slope*(tc - tm))
let depk = maximum(abs(resid))/slope
let slopemv = slope*1000
let endlo = v(vs)[0]*1000
let endhi = v(vs)[length(vs) - 1]*1000

echo "vs_27_mv = $&vs27mv"
echo "slope_mv_per_k = $&slopemv"
echo "departure_k = $&depk"
echo "sensor_ua = $&i27ua"
echo "sensor_max_ua = $&imaxua"
echo "vs_m40_mv = $&endlo"
echo "vs_125_mv = $&endhi"
.endc
.end
