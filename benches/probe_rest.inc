* moltro index ring at rest, for the decks of the whole circuit
* Start the operating point from the rest levels of the index ring and the PCLK load with PEN
* low. Without these guesses the operating point needs true gmin stepping and a 60 ns trial
* takes 7.7 s of analysis against 4.7 s (tt, one thread; 3.4 s without the index ring).

* ring: even stages high, odd stages low
.nodeset v(xdut.xprobe.n0)={vdd} v(xdut.xprobe.n1)=0 v(xdut.xprobe.n2)={vdd} v(xdut.xprobe.n3)=0
.nodeset v(xdut.xprobe.n4)={vdd} v(xdut.xprobe.n5)=0 v(xdut.xprobe.n6)={vdd} v(xdut.xprobe.n7)=0
.nodeset v(xdut.xprobe.n8)={vdd} v(xdut.xprobe.n9)=0 v(xdut.xprobe.n10)={vdd} v(xdut.xprobe.n11)=0
.nodeset v(xdut.xprobe.n12)={vdd} v(xdut.xprobe.n13)=0 v(xdut.xprobe.n14)={vdd} v(xdut.xprobe.n15)=0
.nodeset v(xdut.xprobe.n16)={vdd} v(xdut.xprobe.n17)=0 v(xdut.xprobe.n18)={vdd} v(xdut.xprobe.n19)=0
.nodeset v(xdut.xprobe.n20)={vdd} v(xdut.xprobe.n21)=0 v(xdut.xprobe.n22)={vdd} v(xdut.xprobe.n23)=0
.nodeset v(xdut.xprobe.n24)={vdd} v(xdut.xprobe.n25)=0 v(xdut.xprobe.n26)={vdd} v(xdut.xprobe.n27)=0
.nodeset v(xdut.xprobe.n28)={vdd} v(xdut.xprobe.n29)=0 v(xdut.xprobe.n30)={vdd}
* divider in reset, PCLK low, and the PCLK load's flop
.nodeset v(xdut.xprobe.ck0)={vdd} v(xdut.xprobe.q1)=0 v(xdut.xprobe.qb1)={vdd}
.nodeset v(xdut.xprobe.q2)=0 v(xdut.xprobe.qb2)={vdd} v(pclk)=0 v(xdut.xprobe.qb3)={vdd}
.nodeset v(pclk_q)=0 v(pclk_d)={vdd}
