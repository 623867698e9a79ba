* drawn core: bias mirror, ring and output buffer
.subckt moltro_core VCTRL CLK VDD VSS EN
* bias, its diodes drawn in the ring's source rows
xmirror VCTRL VBP VBN VDD VSS EN mirror
* ring, beside the bias
xring VBP VBN RING VDD VSS EN ring
* output buffer, beside the ring's output
xbuffer RING CLK VDD VSS buffer
.ends moltro_core
