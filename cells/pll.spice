* PLL top
.subckt pll ref en rstb b0 b1 b2 b3 n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 sc0 sc1 sc2 sc3 pre clk_out fb early pherr vdd vss
xbias en sc0 sc1 sc2 sc3 iu ibuf vmid vdd vss bias
xpfd ref fb up upb dn dnb pherr vdd vss pfd

* pump, inc from dn and dec from up
* The crossing follows the polarity table (Kvco < 0): fb leading must raise vctl.
xcp dn dnb up upb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss cp
xlpf vctl vdd vss lpf
xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring

* output buffers, main on stage 1
xbuf o1p o1n ibuf clk_out outd vdd vss buf
* Keep the dummy on stage 2 so both stages see the same load (later the quadrature output).
xbufq o2p o2n ibuf clk_q outdq vdd vss buf

xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div
xarb ref fb early vdd vss arb
.ends
