* pll: the top of the sampling-clock PLL, wiring the leaf cells as in the
* architecture's section 1 (loop diagram) with the polarity of its table:
*   PFD up (ref leads, ring slow) -> pump dec (sink)   -> vctl falls -> ring faster
*   PFD dn (fb leads, ring fast)  -> pump inc (source) -> vctl rises -> ring slower
* Not a listed cell: decks include it after the leaf cells.
* Ports:
*   ref            50 MHz reference (CMOS)
*   en             bias enable
*   rstb           divider reset, active low
*   b0..b3         band code (0 = fastest)
*   n0..n4         divide ratio N, binary, 10..16
*   t0..t4         pump source-current trim, 16 nominal
*   pre            ties vctl to vmid and stops the pump
*   clk_out        sampling clock to the converter (its 200 fF load is outside)
*   fb             divided clock (to the logic's counter)
*   early          arbiter decision, 1 when fb led ref (to the logic's trim)
* Code inputs are static in this version; with the logic they arrive through
* kit buffer cells (architecture, section 3).
.subckt pll ref en rstb b0 b1 b2 b3 n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre clk_out fb early vdd vss
xbias en iu ibuf vmid vdd vss bias
xpfd ref fb up upb dn dnb vdd vss pfd
* inc = dn, dec = up: the polarity table
xcp dn dnb up upb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss cp
xlpf vctl vdd vss lpf
xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring
* main buffer on stage 1: clk_out to the converter, outd to the divider
xbuf o1p o1n ibuf clk_out outd vdd vss buf
* identical dummy on stage 2 so both stages see the same load (later the quadrature output)
xbufq o2p o2n ibuf clk_q outdq vdd vss buf
xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div
xarb ref fb early vdd vss arb
.ends
