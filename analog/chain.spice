* moltro control-equation chain

* decoder gates, minimum size: they only hold DC levels
.subckt chain_inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends chain_inv

.subckt chain_nand3 A B C Y VDD VSS
* Double the stacked NMOS width to match the inverter
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna Y A NA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb NA B NB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnc NB C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends chain_nand3

* A1 network: tapped string from VS to V1, tap switches, lead capacitor
* Tap Tn puts k = R2/R1 = 0.37 + 0.045 n at A1's input: about 0.41 suits ss, 0.58 tt, 0.66 ff.
* Lengths include the 0.96 kohm contact head of each segment (994.9 ohm/um body).
.subckt chain_slope VS INN V1 S0 S1 S2 VDD VSS

* string, 2.0 Mohm in all
xr7 VS T7 VSS sky130_fd_pr__res_high_po_0p35 l=1192.06
xr6 T7 T6 VSS sky130_fd_pr__res_high_po_0p35 l=31.77
xr5 T6 T5 VSS sky130_fd_pr__res_high_po_0p35 l=33.62
xr4 T5 T4 VSS sky130_fd_pr__res_high_po_0p35 l=35.63
xr3 T4 T3 VSS sky130_fd_pr__res_high_po_0p35 l=37.81
xr2 T3 T2 VSS sky130_fd_pr__res_high_po_0p35 l=40.20
xr1 T2 T1 VSS sky130_fd_pr__res_high_po_0p35 l=42.82
xr0 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 l=45.70
xrv T0 V1 VSS sky130_fd_pr__res_high_po_0p35 l=541.95

* code complements
xi0 S0 SB0 VDD VSS chain_inv
xi1 S1 SB1 VDD VSS chain_inv
xi2 S2 SB2 VDD VSS chain_inv

* one-hot decode, a NAND3 and a switch-gate inverter each
xd0 SB0 SB1 SB2 GB0 VDD VSS chain_nand3
xg0 GB0 G0 VDD VSS chain_inv
xd1 S0 SB1 SB2 GB1 VDD VSS chain_nand3
xg1 GB1 G1 VDD VSS chain_inv
xd2 SB0 S1 SB2 GB2 VDD VSS chain_nand3
xg2 GB2 G2 VDD VSS chain_inv
xd3 S0 S1 SB2 GB3 VDD VSS chain_nand3
xg3 GB3 G3 VDD VSS chain_inv
xd4 SB0 SB1 S2 GB4 VDD VSS chain_nand3
xg4 GB4 G4 VDD VSS chain_inv
xd5 S0 SB1 S2 GB5 VDD VSS chain_nand3
xg5 GB5 G5 VDD VSS chain_inv
xd6 SB0 S1 S2 GB6 VDD VSS chain_nand3
xg6 GB6 G6 VDD VSS chain_inv
xd7 S0 S1 S2 GB7 VDD VSS chain_nand3
xg7 GB7 G7 VDD VSS chain_inv

* tap switches, low-Vt, no DC current
* The taps sit near VCM, so an NMOS alone has 1 V of drive even at 1.75 V.
xs0 T0 G0 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1 T1 G1 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 T2 G2 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 T3 G3 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 T4 G4 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 T5 G5 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 T6 G6 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7 T7 G7 INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cancel the input pole of the megohm string with a lead capacitor, about 100 fF
xcf V1 INN sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends chain_slope

* A2 network: g = 0.5 from two 150 kohm units in and one back
.subckt chain_dac VDAC INN V2 VSS
xri1 VDAC M2 VSS sky130_fd_pr__res_high_po_0p35 l=149.80
xri2 M2 INN VSS sky130_fd_pr__res_high_po_0p35 l=149.80
xrf INN V2 VSS sky130_fd_pr__res_high_po_0p35 l=149.80

* Cancel the input pole with a lead capacitor across the feedback unit, about 130 fF
xcf INN V2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends chain_dac

* A3 network: unit weight for V1, 1/g = 2 for V2, in 150 kohm units, and the coarse step
.subckt chain_sum V1 V2 INN VCTRL COARSE VSS
xra1 V1 M1 VSS sky130_fd_pr__res_high_po_0p35 l=149.80
xra2 M1 INN VSS sky130_fd_pr__res_high_po_0p35 l=149.80
xrb V2 INN VSS sky130_fd_pr__res_high_po_0p35 l=149.80
xrf1 INN M3 VSS sky130_fd_pr__res_high_po_0p35 l=149.80
xrf2 M3 VCTRL VSS sky130_fd_pr__res_high_po_0p35 l=149.80

* Cancel the input pole with a lead capacitor across the feedback pair, about 50 fF
xcf INN VCTRL sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* coarse step: COARSE high sinks VCM/Rx from the summing node, so VCTRL rises by
* Rf VCM / Rx = 300 kohm * 0.70 V / 1.067 Mohm = 197 mV, 24 DAC codes; a ratio of poly
* resistors, so the step holds over corners and temperature
xrx INN MX VSS sky130_fd_pr__res_high_po_0p35 l=1071.60
* switch to VSS, low-Vt: full gate drive, a few kohm against the megohm
xsx MX COARSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends chain_sum

.subckt chain VS VCM VDAC S0 S1 S2 COARSE VCTRL VDD VSS EN

* op-amp bias
xbias VDD VSS EN IB1 IB2 IB3 bias

* A1: V1 = VCM - k (VS - VCM)
xslope VS N1 V1 S0 S1 S2 VDD VSS chain_slope
xa1 VCM N1 V1 IB1 VDD VSS EN opamp
* wire estimate 5 fF, 50 um from A1 to A3's network
cw_v1 V1 VSS 5f

* A2: V2 = VCM - g (VDAC - VCM)
xdacnet VDAC N2 V2 VSS chain_dac
xa2 VCM N2 V2 IB2 VDD VSS EN opamp
* wire estimate 5 fF, 50 um from A2 to A3's network
cw_v2 V2 VSS 5f

* A3: VCTRL = VCM - (V1 - VCM) - (V2 - VCM) / g, plus the coarse step
xsum V1 V2 N3 VCTRL COARSE VSS chain_sum
xa3 VCM N3 VCTRL IB3 VDD VSS EN opamp

.ends chain
