* div: programmable divide-by-N, N = n[4:0] = 10..16 (n0 LSB), for the PLL feedback.
*
* Topology
*   Front end (full rate): a 2/3 dual-modulus prescaler of two true-single-phase-
*   clock (TSPC) flip-flops with the logic merged into their first stage:
*   Q1+ = NOR(Q1, Q2), Q2+ = Q1 AND mc. mc = 0: Q1 toggles (divide by 2);
*   mc = 1 at an edge where Q1 = 1: one extra state (divide by 3).
*   TSPC flop: stage 1 p-latch (transparent while its clock is low, gives NOT D),
*   stage 2 n-precharge (evaluates at the rising edge), stage 3 n-latch; the
*   output node is the complement of the sampled D.
*   Back end (prescaler rate, one tick a prescaler period): cclk = q1b through two
*   inverters (rises as Q1 falls, at the same clk edge where the prescaler samples
*   mc). A Johnson counter J1..J4 divides the prescaler by P = n[4:1] = 5..8:
*   three stages (P = 5, 6) or four (P = 7, 8), odd P by NOR feedback of the last
*   two stages. mc = s AND J2 AND NOT J3 is high for one prescaler period a cycle
*   when N is odd, so N = 2P + n0.
*   J1 is a static transmission-gate master-slave flop (no TSPC output glitch:
*   j1 makes out and clocks the shadow register); J2..J4 and the shadows are TSPC.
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
* Sizes: L = 0.15 um (minimum) everywhere, for speed. Junction areas on every
* device: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (one finger).
* clk pin: 2 x (PMOS 2.0 + PMOS 1.5 + NMOS 1.5 + NMOS 1.0) = 12 um of gate,
* about 14 fF switched (the divider bench prints clk_cap_ff).

.subckt div clk n0 n1 n2 n3 n4 rstb out vdd vss

*** F1: prescaler flop 1, D1 = Q1b AND Q2b (= NOR(Q1,Q2)); output node q1b = NOT Q1
* stage 1: x1 = NAND(q1b, q2b), pulled up only while clk is low
XP11 a1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ clock gate of the p-latch: wide so x1 rises within the low half period at 1.9 GHz
XP12 x1 q1b a1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ data pull-up, in series with the clock PMOS: same width
XP13 x1 q2b a1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ second NAND input, same width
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
XP21 a2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XP11
XP22 x2 q1 a2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XP12
XP23 x2 mc a2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as XP13 (mc is static for a whole prescaler period)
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
XPCB cclk cclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives three TSPC flops and the J1 flop (about 20 fF)
XNCB cclk cclkb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width: equal edges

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

* J2: TSPC flop, D = j1, clock cclk, output j2b = NOT D sampled (Johnson stage 2)
XPJ21 J2a cclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 clock PMOS: x rises within a prescaler period
XPJ22 J2x j1 J2a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 data PMOS, in series: same width
XNJ21 J2x j1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ stage 1 data NMOS: half the PMOS width
XPJ23 J2y cclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 precharge
XNJ22 J2y J2x J2c vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 evaluate: stronger than stage 3 (shallow output glitch)
XNJ23 J2c cclk vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 clock foot
XPJ24 j2b J2y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 3 pull-up: output drives a few gates
XNJ24 j2b cclk J2e vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 clock NMOS, weaker than stage 2
XNJ25 J2e J2y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 data NMOS
* J3: TSPC flop, D = d3b, clock cclk, output j3 = NOT D sampled (Johnson stage 3: D = NOT(J2 AND (J1 OR J3)) gives J3 directly)
XPJ31 J3a cclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 clock PMOS: x rises within a prescaler period
XPJ32 J3x d3b J3a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 data PMOS, in series: same width
XNJ31 J3x d3b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ stage 1 data NMOS: half the PMOS width
XPJ33 J3y cclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 precharge
XNJ32 J3y J3x J3c vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 evaluate: stronger than stage 3 (shallow output glitch)
XNJ33 J3c cclk vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 clock foot
XPJ34 j3 J3y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 3 pull-up: output drives a few gates
XNJ34 j3 cclk J3e vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 clock NMOS, weaker than stage 2
XNJ35 J3e J3y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 data NMOS
* J4: TSPC flop, D = j3, clock cclk, output j4b = NOT D sampled (Johnson stage 4)
XPJ41 J4a cclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 clock PMOS: x rises within a prescaler period
XPJ42 J4x j3 J4a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 data PMOS, in series: same width
XNJ41 J4x j3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ stage 1 data NMOS: half the PMOS width
XPJ43 J4y cclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 precharge
XNJ42 J4y J4x J4c vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 evaluate: stronger than stage 3 (shallow output glitch)
XNJ43 J4c cclk vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 clock foot
XPJ44 j4b J4y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 3 pull-up: output drives a few gates
XNJ44 j4b cclk J4e vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 clock NMOS, weaker than stage 2
XNJ45 J4e J4y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 data NMOS
XPI2 j2 j2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ true J2 for the feedback gate
XNI2 j2 j2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width: equal edges
XPI4 j4 j4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ true J4 for the feedback gate
XNI4 j4 j4b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width: equal edges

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

*** shadow mode register: TSPC flops clocked by j1, load as out rises (end of cycle)
* kd = NOT(n2&n1 | n4) = NOT k4 for the new N
XNK1 ka n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 series pair, static inputs: small
XNK2 kd n1 ka vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 series pair
XNK3 kd n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 n4 branch
XPK1 kb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up, static inputs: small
XPK2 kb n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up
XPK3 kd n4 kb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up series n4
* SK: TSPC flop, D = kd, clock j1, output k4 = NOT D sampled (shadow k4, loads as out rises)
XPSK1 SKa j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 clock PMOS: x rises within a prescaler period
XPSK2 SKx kd SKa vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 data PMOS, in series: same width
XNSK1 SKx kd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ stage 1 data NMOS: half the PMOS width
XPSK3 SKy j1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 precharge
XNSK2 SKy SKx SKc vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 evaluate: stronger than stage 3 (shallow output glitch)
XNSK3 SKc j1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 clock foot
XPSK4 k4 SKy vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 3 pull-up: output drives a few gates
XNSK4 k4 j1 SKe vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 clock NMOS, weaker than stage 2
XNSK5 SKe SKy vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 data NMOS
* SO: TSPC flop, D = n1, clock j1, output ob = NOT D sampled (shadow NOT o, loads as out rises)
XPSO1 SOa j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 clock PMOS: x rises within a prescaler period
XPSO2 SOx n1 SOa vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 data PMOS, in series: same width
XNSO1 SOx n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ stage 1 data NMOS: half the PMOS width
XPSO3 SOy j1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 precharge
XNSO2 SOy SOx SOc vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 evaluate: stronger than stage 3 (shallow output glitch)
XNSO3 SOc j1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 clock foot
XPSO4 ob SOy vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 3 pull-up: output drives a few gates
XNSO4 ob j1 SOe vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 clock NMOS, weaker than stage 2
XNSO5 SOe SOy vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 data NMOS
* SS: TSPC flop, D = n0, clock j1, output sb = NOT D sampled (shadow NOT s, loads as out rises)
XPSS1 SSa j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 clock PMOS: x rises within a prescaler period
XPSS2 SSx n0 SSa vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 1 data PMOS, in series: same width
XNSS1 SSx n0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ stage 1 data NMOS: half the PMOS width
XPSS3 SSy j1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 precharge
XNSS2 SSy SSx SSc vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 evaluate: stronger than stage 3 (shallow output glitch)
XNSS3 SSc j1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 nf=1 $ stage 2 clock foot
XPSS4 sb SSy vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 3 pull-up: output drives a few gates
XNSS4 sb j1 SSe vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 clock NMOS, weaker than stage 2
XNSS5 SSe SSy vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ stage 3 data NMOS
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
XPO1 outb j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ first output inverter
XNO1 outb j1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width: equal edges
XPO2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the PFD's fb input and wire (about 10 fF) with sharp edges
XNO2 out outb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width: equal edges
.ends
