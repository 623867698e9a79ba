* moltro switch on-resistance at the corner
* Each DAC tree level's lvt transmission gate at the sizes analog/dac_gen.py gives it, and
* the slope string's lvt tap switch. The code buffers only drive gates to the rails, so their
* strength shows in the dac_step bench, not here.

vvdd vdd 0 {vdd}

* Sweep the node of every gate together; each far side sits 10 mV lower through its own ammeter.
vnode a 0 0.9

* tree level 0: nfet 8/0.15, pfet 48/0.35, both on
vdrop0 a far0 10m
vmeter0 far0 b0 0
xn0 a vdd b0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp0 a 0 b0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* tree level 1: nfet 12/0.15, pfet 64/0.35, both on
vdrop1 a far1 10m
vmeter1 far1 b1 0
xn1 a vdd b1 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp1 a 0 b1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6

* tree level 2: nfet 16/0.15, pfet 96/0.35, both on
vdrop2 a far2 10m
vmeter2 far2 b2 0
xn2 a vdd b2 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 a 0 b2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.6 ps=192.6

* tree level 3: nfet 24/0.15, pfet 128/0.35, both on
vdrop3 a far3 10m
vmeter3 far3 b3 0
xn3 a vdd b3 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp3 a 0 b3 vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.6 ps=256.6

* tree level 4: nfet 32/0.15, pfet 192/0.35, both on
vdrop4 a far4 10m
vmeter4 far4 b4 0
xn4 a vdd b4 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp4 a 0 b4 vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 ad=55.68 as=55.68 pd=384.6 ps=384.6

* tree level 5: nfet 48/0.15, pfet 256/0.35, both on
vdrop5 a far5 10m
vmeter5 far5 b5 0
xn5 a vdd b5 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp5 a 0 b5 vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=0.35 ad=74.24 as=74.24 pd=512.6 ps=512.6

* slope tap switch, on, swept over the taps' range near VCM
vtap t 0 0.7
vdroptap t fartap 10m
vmetertap fartap btap 0
xtap t vdd btap 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* Sweep the tree over the DAC's range; the source current is negative.
dc vnode 0.5 1.4 0.01
let ron0 = -1e-2 / i(vmeter0) / 1e3
meas dc level0_ron_max_kohm max ron0
let ron1 = -1e-2 / i(vmeter1) / 1e3
meas dc level1_ron_max_kohm max ron1
let ron2 = -1e-2 / i(vmeter2) / 1e3
meas dc level2_ron_max_kohm max ron2
let ron3 = -1e-2 / i(vmeter3) / 1e3
meas dc level3_ron_max_kohm max ron3
let ron4 = -1e-2 / i(vmeter4) / 1e3
meas dc level4_ron_max_kohm max ron4
let ron5 = -1e-2 / i(vmeter5) / 1e3
meas dc level5_ron_max_kohm max ron5

* Add the six levels: a tap reaches OUT through one gate of each
let path = ron0 + ron1 + ron2 + ron3 + ron4 + ron5
meas dc path_ron_max_kohm max path
meas dc path_ron_min_kohm min path

* Sweep the tap switch over 0.5 to 0.9 V
dc vtap 0.5 0.9 0.01
let rtap = -1e-2 / i(vmetertap) / 1e3
meas dc tap_ron_max_kohm max rtap
.endc
.end
