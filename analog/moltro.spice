* moltro clock top

.subckt moltro VDD VSS VREF VCM EN ICODE0 ICODE1 ICODE2 ICODE3 ICODE4 ICODE5 SCODE0 SCODE1 SCODE2 COARSE PEN CLK PCLK

* sensor beside the ring
xsensor VREF VS VSS sensor
* wire estimate 10 fF, 100 um of metal 2 from the core to the chain
cw_vs VS VSS 10f

* intercept DAC from the reference
xdac VREF VSS ICODE0 ICODE1 ICODE2 ICODE3 ICODE4 ICODE5 VDAC VDD VSS dac
* wire estimate 8 fF, 80 um
cw_vdac VDAC VSS 8f

* control equation
xchain VS VCM VDAC SCODE0 SCODE1 SCODE2 COARSE VCTRL VDD VSS EN chain
* wire estimate 15 fF, 150 um into the drawn core
cw_vctrl VCTRL VSS 15f

xcore VCTRL CLK VDD VSS EN moltro_core

* index ring beside the logic, not drawn yet
* wire estimate 5 fF, 50 um of PEN from the logic's edge
cw_pen PEN VSS 5f
xprobe PEN PCLK VDD VSS probe
* wire estimate 10 fF, 100 um of PCLK to the logic's edge
cw_pclk PCLK VSS 10f

.ends moltro
