* div: programmable divide-by-N, N = n[4:0] = 10..16 (n0 LSB), for the PLL feedback.
*
* Topology
*   Front end (full rate): a 2/3 dual-modulus prescaler of two true-single-phase-
*   clock (TSPC) flip-flops with the logic merged into their first stage:
*   Q1+ = NOR(Q1, Q2), Q2+ = Q1 AND mc. mc = 0: Q1 toggles (divide by 2);
*   mc = 1 at an edge where Q1 = 1: one extra state (divide by 3).
*   TSPC flop: stage 1 p-latch (transparent while its clock is low, gives NOT D),
*   stage 2 n-precharge (evaluates at the rising edge), stage 3 n-latch; the
*   output node is the complement of the sampled D. In stage 1 the data PMOS sit
*   at vdd and the clock PMOS next to the output x (see "Charge sharing" below).
*   Back end (prescaler rate, one tick a prescaler period): cclk = q1b through two
*   inverters (rises as Q1 falls, at the same clk edge where the prescaler samples
*   mc). A Johnson counter J1..J4 divides the prescaler by P = n[4:1] = 5..8:
*   three stages (P = 5, 6) or four (P = 7, 8), odd P by NOR feedback of the last
*   two stages. mc = s AND J2 AND NOT J3 is high for one prescaler period a cycle
*   when N is odd, so N = 2P + n0.
*   J1..J4 and the three shadow flops are static transmission-gate master-slave
*   flops with keepers (revision 2, see "Slow clocks" below); only the two prescaler
*   flops F1, F2 at the full clock rate are TSPC. J2..J4 are clocked by cclk and
*   cclkb2 (their own inverter from cclk), the shadows by j1 and outb (= NOT j1).
*   Self-correction: J3 takes J2 AND (J1 OR J3) instead of J2, which equals J2 on
*   every state of the main cycles and removes every parasitic Johnson cycle.
*   Mode bits k4 = n4 | n2&n1 (four stages), o = n1 (P odd), s = n0 (N odd) sit
*   in shadow flops clocked by j1: they load as out rises (state 1000), where the
*   next transition and mc are the same for every N, so a new N applies from the
*   next output period on, with no short or long period.
*   Both claims (from any of the 2^9 states of the logic the count is right after
*   at most 2 output periods; every pair of N with a change at every time gives
*   only old-N and new-N periods) were checked exhaustively on a cycle model of
*   this logic, and on transistors by the divider bench.
*   out = j1 through two inverters: one rising edge every N clk periods.
*   rstb low resets synchronously: it forces J1's D to 0; with the prescaler
*   running (it needs no reset: its fourth state Q1 = Q2 = 1 leaves at the next
*   edge) the counter reaches 0000 within four prescaler periods; out stays low
*   and mc = 0 (divide by 2) while rstb is low. Hold rstb low >= 10 ns.
*
* Slow clocks (revision 2: the divider miscounted with a 150..330 MHz clock when hot)
* Two causes, both in dynamic TSPC nodes; the logic is unchanged.
* 1) Charge sharing in stage 1 of every TSPC flop (divide by N/2 at 190 MHz).
*   The first version had the clock PMOS at vdd and the data PMOS between it and x.
*   While the clock is high, the node between them (a1) sits at vdd; when a data
*   input falls in that phase (F1: its own q1b, one gate after the edge; F2: q1;
*   J2..J4: j1, d3b, j3, one flop delay after the cclk edge) the data PMOS turns on
*   and shares a1's charge onto x, which was low: x rose to about 0.7 V (ss, 125 C),
*   the evaluate NMOS of stage 2 half turned on and discharged y within about 1 ns,
*   so the output flipped back inside the same high phase. F1 toggled twice a clk
*   period: the prescaler divided by 1 and the divider by P = N/2 (N = 10 counted 5
*   at ss 125 C, 4 at tt 125 C, clk 190 MHz, in the scratch runs). Above about
*   1 GHz the high phase ends and y is precharged before it has fallen, so fast
*   clocks counted right. The clock PMOS now sits next to x (same devices, same
*   widths, same clk load): x is cut off from a1 while the clock is high and stays low.
* 2) Leakage in the back-end TSPC flops (N = 11 counted 9 at ff 125 C, 150 MHz, after
*   fix 1). cclk stays high for up to 3 clk periods (the /3 state: 20 ns at 150 MHz)
*   and j1 for up to 8 (53 ns). Over that time the off clock PMOS leaked J2's floating
*   x node up until stage 2 discharged and j2b rose 10 ns after the edge: one extra
*   counter step. The shadow output sb drifted from 0 to 0.74 V in its hold. These
*   flops are now static (as J1 was): 16 devices each instead of 9, and the J2/J4
*   true-output inverters are gone (the static flops give both polarities).
*   F1, F2 hold a dynamic node for at most half a clk period (3.3 ns at 150 MHz),
*   which holds at ff 125 C (their x leaks up no faster than J2's did: about 10 ns).
*
* Sizes: L = 0.15 um (minimum) everywhere, for speed. Junction areas on every
* device: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (one finger).
* clk pin: 2 x (PMOS 2.0 + PMOS 1.5 + NMOS 1.5 + NMOS 1.0) = 12 um of gate,
* about 14 fF switched (the divider bench prints clk_cap_ff); revision 2 keeps it
* (13.0 fF at tt 650 MHz from the net charge of the rising edges, scratch run).
* Devices: 188 (148 before revision 2).

.subckt div clk n0 n1 n2 n3 n4 rstb out vdd vss

*** F1: prescaler flop 1, D1 = Q1b AND Q2b (= NOR(Q1,Q2)); output node q1b = NOT Q1
* stage 1: x1 = NAND(q1b, q2b), pulled up only while clk is low
XP11 x1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ clock gate of the p-latch, next to x1 (isolates x1 from a1 while clk is high: no charge sharing lifts x1); wide so x1 rises within the low half period at 2.1 GHz
XP12 a1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ data pull-up at vdd, in series with the clock PMOS: same width
XP13 a1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ second NAND input, parallel to XP12, same width
XN11 x1 q1b b1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two NMOS in series: 1.0 um each pulls x1 down as fast as the PMOS pull it up
XN12 b1 q2b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ series partner of XN11
* stage 2: y1 precharged high while clk is low, falls at the rising edge when x1 is high
XP14 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ precharge: y1 back high within the low half period
XN13 y1 x1 c1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ evaluate stack stronger than stage 3's: y1 falls before q1b dips (limits the TSPC output glitch)
XN14 c1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ clock foot of the evaluate stack, same width
* stage 3: q1b = NOT y1 while clk is high, held while clk is low
XP15 q1b y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives q1b (two NAND inputs, inverter, clock buffer: about 8 fF)
XN15 q1b clk d1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ weaker than stage 2's stack so the glitch on q1b stays shallow
XN16 d1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ series partner of XN15

*** inverter q1b -> q1 (the true Q1 for F2's AND)
XP17 q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives only F2's two stage-1 gates (about 4 fF)
XN17 q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width: equal rise and fall

*** F2: prescaler flop 2, D2 = Q1 AND mc; output node q2b = NOT Q2
XP21 x2 clk a2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XP11: clock PMOS next to x2
XP22 a2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XP12
XP23 a2 mc vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XP13 (mc is static for a whole prescaler period)
XN21 x2 q1 b2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XN11
XN22 b2 mc vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XN12
XP24 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XP14
XN23 y2 x2 c2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XN13
XN24 c2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ as XN14
XP25 q2b y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ drives only F1's two stage-1 gates (about 5 fF)
XN25 q2b clk d2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as XN15
XN26 d2 y2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ as XN16

*** counter clock: cclk = q1b through two inverters (rises as Q1 falls, once a prescaler period)
XPCA cclkb q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small: about 2 fF on q1b; drives inverter B and the J1 flop's cclkb gates
XNCA cclkb q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width: equal edges
XPCB cclk cclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the four static J flops' clock gates and the cclkb2 inverter (about 15 fF)
XNCB cclk cclkb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width: equal edges
XPCC cclkb2 cclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ cclkb2 = NOT cclk for the static J2..J4 (about 7 um of TG and keeper gates), off q1b's load
XNCC cclkb2 cclk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ half the PMOS width: equal edges

*** J1: static transmission-gate master-slave flop (glitch-free: j1 clocks the shadows and makes out)
* master, transparent while cclk is low: m = fd1
XNM1 m cclkb fd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half
XPM1 m cclk fd1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPM2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter
XNM2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPM3 mk mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while cclk is high): minimum size
XPM4 m cclkb mk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNM3 m cclk ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNM4 ml mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
* slave, transparent while cclk is high: s = NOT fd1 (= J1b), j1 = NOT s
XNS1 s cclk mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half
XPS1 s cclkb mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPS2 j1 s vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ slave inverter drives j1: three shadow clock pins, out's inverter, J2, logic (about 20 fF)
XNS2 j1 s vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width
XPS3 sk j1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while cclk is low): minimum size
XPS4 s cclk sk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNS3 s cclkb sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNS4 sl j1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size

* J2: static transmission-gate master-slave flop (as J1), D = j1, clock cclk/cclkb2; j2b = NOT D sampled (slave node), j2 = D sampled. Static: the cclk high phase lasts up to 3 clk periods (20 ns at 150 MHz), too long for a TSPC node at 125 C.
XNJ2M1 J2m cclkb2 j1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPJ2M1 J2m cclk j1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPJ2M2 J2mb J2m vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNJ2M2 J2mb J2m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPJ2M3 J2mk J2mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPJ2M4 J2m cclkb2 J2mk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNJ2M3 J2m cclk J2ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNJ2M4 J2ml J2mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNJ2S1 j2b cclk J2mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPJ2S1 j2b cclkb2 J2mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPJ2S2 j2 j2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNJ2S2 j2 j2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPJ2S3 J2sk j2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPJ2S4 j2b cclk J2sk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNJ2S3 j2b cclkb2 J2sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNJ2S4 J2sl j2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size
* J3: static transmission-gate master-slave flop (as J1), D = d3b, clock cclk/cclkb2; j3 = NOT D sampled (slave node), j3n = D sampled. Static: the cclk high phase lasts up to 3 clk periods (20 ns at 150 MHz), too long for a TSPC node at 125 C. j3 = J2 AND (J1 OR J3) (self-correction).
XNJ3M1 J3m cclkb2 d3b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPJ3M1 J3m cclk d3b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPJ3M2 J3mb J3m vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNJ3M2 J3mb J3m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPJ3M3 J3mk J3mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPJ3M4 J3m cclkb2 J3mk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNJ3M3 J3m cclk J3ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNJ3M4 J3ml J3mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNJ3S1 j3 cclk J3mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPJ3S1 j3 cclkb2 J3mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPJ3S2 j3n j3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNJ3S2 j3n j3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPJ3S3 J3sk j3n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPJ3S4 j3 cclk J3sk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNJ3S3 j3 cclkb2 J3sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNJ3S4 J3sl j3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size
* J4: static transmission-gate master-slave flop (as J1), D = j3, clock cclk/cclkb2; j4b = NOT D sampled (slave node), j4 = D sampled. Static: the cclk high phase lasts up to 3 clk periods (20 ns at 150 MHz), too long for a TSPC node at 125 C.
XNJ4M1 J4m cclkb2 j3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPJ4M1 J4m cclk j3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPJ4M2 J4mb J4m vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNJ4M2 J4mb J4m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPJ4M3 J4mk J4mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPJ4M4 J4m cclkb2 J4mk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNJ4M3 J4m cclk J4ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNJ4M4 J4ml J4mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNJ4S1 j4b cclk J4mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPJ4S1 j4b cclkb2 J4mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPJ4S2 j4 j4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNJ4S2 j4 j4b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPJ4S3 J4sk j4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPJ4S4 j4b cclk J4sk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNJ4S3 j4b cclkb2 J4sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNJ4S4 J4sl j4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size

*** feedback (Johnson twist with tap and odd-length choice, plus synchronous reset)
* fd1 = NOT(m1&J4 | m2&J3 | m3&J2 | rb), m1 = k4, m2 = NOT k4 | o, m3 = NOT k4 & o, rb = NOT rstb
* (= rstb AND NOT(k4 ? J4 | o&J3 : J3 | o&J2)): one gate level; four-high PMOS stack, so wide
XNF1 fa k4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ branch m1&J4, series pair
XNF2 fd1 j4 fa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ branch m1&J4
XNF3 fb m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ branch m2&J3, series pair
XNF4 fd1 j3 fb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ branch m2&J3
XNF5 fc m3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ branch m3&J2, series pair
XNF6 fd1 j2 fc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ branch m3&J2
XNF7 fd1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ reset: fd1 = 0 while rstb is low
XPF1 f1 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ PMOS group 1 (four groups in series: wide)
XPF2 f1 j4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ PMOS group 1
XPF3 f2 m2 f1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ PMOS group 2
XPF4 f2 j3 f1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ PMOS group 2
XPF5 f3 m3 f2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ PMOS group 3
XPF6 f3 j2 f2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ PMOS group 3
XPF7 fd1 rb f3 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ PMOS group 4 (reset)
XPRB rb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ reset inverter, static input
XNRB rb rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ half the PMOS width: equal edges
* self-correction: d3b = NOT(J2 & (J1 | J3)); J3 flop stores its complement, so j3 = J2 & (J1 | J3)
XNG1 ga j1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ OAI21: J1 or J3, parallel
XNG2 ga j3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ OAI21: J1 or J3, parallel
XNG3 d3b j2 ga vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ OAI21: series J2
XPG1 d3b j2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ OAI21 pull-up J2
XPG2 gb j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ OAI21 pull-up J1 series J3: wider
XPG3 d3b j3 gb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ OAI21 pull-up J1 series J3: wider
* prescaler control: mc = NOR(sb, J2b, J3) = s & J2 & NOT J3, high in state 110(0) only
XPC1 ca sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ three PMOS in series: wide enough to raise mc (about 5 fF) within a prescaler period
XPC2 cb j2b ca vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ series PMOS
XPC3 mc j3 cb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ series PMOS
XNC1 mc sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ NOR pull-down
XNC2 mc j2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ NOR pull-down
XNC3 mc j3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ NOR pull-down

*** shadow mode register: static flops clocked by j1 (outb its complement), load as out rises (end of cycle)
* kd = NOT(n2&n1 | n4) = NOT k4 for the new N
XNK1 ka n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 series pair, static inputs: small
XNK2 kd n1 ka vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 series pair
XNK3 kd n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 n4 branch
XPK1 kb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up, static inputs: small
XPK2 kb n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up
XPK3 kd n4 kb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up series n4
* SK: static transmission-gate master-slave flop (as J1), D = kd, clock j1/outb; k4 = NOT D sampled (slave node), k4n = D sampled. Static: it holds for up to 8 clk periods (53 ns at 150 MHz). Clock j1 with outb (= NOT j1, the output inverter) as its complement.
XNSKM1 SKm outb kd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPSKM1 SKm j1 kd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPSKM2 SKmb SKm vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNSKM2 SKmb SKm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPSKM3 SKmk SKmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPSKM4 SKm outb SKmk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNSKM3 SKm j1 SKml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNSKM4 SKml SKmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNSKS1 k4 j1 SKmb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPSKS1 k4 outb SKmb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPSKS2 k4n k4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNSKS2 k4n k4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPSKS3 SKsk k4n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPSKS4 k4 j1 SKsk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNSKS3 k4 outb SKsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNSKS4 SKsl k4n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size
* SO: static transmission-gate master-slave flop (as J1), D = n1, clock j1/outb; ob = NOT D sampled (slave node), obn = D sampled. Static: it holds for up to 8 clk periods (53 ns at 150 MHz). Clock j1 with outb (= NOT j1, the output inverter) as its complement.
XNSOM1 SOm outb n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPSOM1 SOm j1 n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPSOM2 SOmb SOm vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNSOM2 SOmb SOm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPSOM3 SOmk SOmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPSOM4 SOm outb SOmk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNSOM3 SOm j1 SOml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNSOM4 SOml SOmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNSOS1 ob j1 SOmb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPSOS1 ob outb SOmb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPSOS2 obn ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNSOS2 obn ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPSOS3 SOsk obn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPSOS4 ob j1 SOsk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNSOS3 ob outb SOsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNSOS4 SOsl obn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size
* SS: static transmission-gate master-slave flop (as J1), D = n0, clock j1/outb; sb = NOT D sampled (slave node), sbn = D sampled. Static: it holds for up to 8 clk periods (53 ns at 150 MHz). Clock j1 with outb (= NOT j1, the output inverter) as its complement.
XNSSM1 SSm outb n0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPSSM1 SSm j1 n0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPSSM2 SSmb SSm vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNSSM2 SSmb SSm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPSSM3 SSmk SSmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPSSM4 SSm outb SSmk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNSSM3 SSm j1 SSml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNSSM4 SSml SSmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNSSS1 sb j1 SSmb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPSSS1 sb outb SSmb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPSSS2 sbn sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNSSS2 sbn sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPSSS3 SSsk sbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPSSS4 sb j1 SSsk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNSSS3 sb outb SSsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNSSS4 SSsl sbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size
* mode lines: m2 = NAND(k4, ob) = NOT k4 | o, m3 = NOR(k4, ob) = NOT k4 & o (static between loads)
XPD1 m2 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 pull-up
XPD2 m2 ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 pull-up
XND1 m2 k4 da vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 series
XND2 da ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 series
XPD3 db k4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NOR2 series
XPD4 m3 ob db vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NOR2 series
XND3 m3 k4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ NOR2 pull-down
XND4 m3 ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ NOR2 pull-down

*** output: one rising edge every N clk periods
XPO1 outb j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ first output inverter; outb is also the shadow flops' complementary clock (about 7 um of gates)
XNO1 outb j1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ half the PMOS width: equal edges
XPO2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the PFD's fb input and wire (about 10 fF) with sharp edges
XNO2 out outb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width: equal edges
.ends
