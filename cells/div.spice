* Divide-by-N
.subckt div clk n0 n1 n2 n3 n4 rstb out vdd vss

* prescaler flop F1, D1 = NOR(Q1, Q2)
* Keep the clock PMOS next to x1, because with the data PMOS there charge sharing lifted x1 and F1 toggled twice a period at slow clocks.
* stage 1, p-latch
XP11 x1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ clock gate of the p-latch, next to x1 (isolates x1 from a1 while clk is high: no charge sharing lifts x1); wide so x1 rises within the low half period at 2.1 GHz
XP12 a1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ data pull-up at vdd, in series with the clock PMOS: same width
XP13 a1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ second NAND input, parallel to XP12, same width
XN11 x1 q1b b1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ two NMOS in series: 1.0 um each pulls x1 down as fast as the PMOS pull it up
XN12 b1 q2b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ series partner of XN11
* stage 2, precharge and evaluate
XP14 y1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ precharge: y1 back high within the low half period
XN13 y1 x1 c1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ evaluate stack stronger than stage 3's: y1 falls before q1b dips (limits the TSPC output glitch)
XN14 c1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ clock foot of the evaluate stack, same width
* stage 3, n-latch
XP15 q1b y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives q1b (two NAND inputs, inverter, clock buffer: about 8 fF)
XN15 q1b clk d1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ weaker than stage 2's stack so the glitch on q1b stays shallow
XN16 d1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ series partner of XN15

* true Q1 for F2
XP17 q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives only F2's two stage-1 gates (about 4 fF)
XN17 q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width: equal rise and fall

* prescaler flop F2, D2 = Q1 AND mc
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

* counter clock from q1b
XPCA cclkb q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small: about 2 fF on q1b; drives inverter B and the J1 flop's cclkb gates
XNCA cclkb q1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width: equal edges
XPCB cclk cclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the four static J flops' clock gates and the cclkb2 inverter (about 15 fF)
XNCB cclk cclkb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width: equal edges
XPCC cclkb2 cclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ cclkb2 = NOT cclk for the static J2..J4 (about 7 um of TG and keeper gates), off q1b's load
XNCC cclkb2 cclk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ half the PMOS width: equal edges

* counter flop J1, static master-slave
* Use static flops in the counter and shadows, because a dynamic node leaked over the long cclk and j1 phases at 150 MHz, 125 C.
* master, open while cclk is low
XNM1 m cclkb fd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half
XPM1 m cclk fd1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPM2 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter
XNM2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPM3 mk mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while cclk is high): minimum size
XPM4 m cclkb mk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNM3 m cclk ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNM4 ml mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
* slave, open while cclk is high
XNS1 s cclk mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half
XPS1 s cclkb mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPS2 j1 s vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ slave inverter drives j1: three shadow clock pins, out's inverter, J2, logic (about 20 fF)
XNS2 j1 s vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width
XPS3 sk j1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while cclk is low): minimum size
XPS4 s cclk sk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNS3 s cclkb sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNS4 sl j1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size

* counter flop J2, D = j1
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

* counter flop J3, D = d3b, stores its complement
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

* counter flop J4, D = j3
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

* Johnson feedback and synchronous reset
* fd1 = NOT(k4 & J4 | m2 & J3 | m3 & J2 | NOT rstb)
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

* self-correction, j3 = J2 AND (J1 OR J3)
XNG1 ga j1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ OAI21: J1 or J3, parallel
XNG2 ga j3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ OAI21: J1 or J3, parallel
XNG3 d3b j2 ga vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ OAI21: series J2
XPG1 d3b j2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ OAI21 pull-up J2
XPG2 gb j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ OAI21 pull-up J1 series J3: wider
XPG3 d3b j3 gb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ OAI21 pull-up J1 series J3: wider

* prescaler control, mc = s AND J2 AND NOT J3
XPC1 ca sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ three PMOS in series: wide enough to raise mc (about 5 fF) within a prescaler period
XPC2 cb j2b ca vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ series PMOS
XPC3 mc j3 cb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ series PMOS
XNC1 mc sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ NOR pull-down
XNC2 mc j2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ NOR pull-down
XNC3 mc j3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ NOR pull-down

* shadow mode register, loaded as out rises
* Sample the raw n pins in four like flops and decode k4 after them, because decoding before the flop gave k4 a longer setup than o and s, and a change of N near out's edge loaded a mixed mode.

* shadow flop S4, n4
XNS4M1 S4m outb n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPS4M1 S4m j1 n4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPS4M2 S4mb S4m vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNS4M2 S4mb S4m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPS4M3 S4mk S4mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPS4M4 S4m outb S4mk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNS4M3 S4m j1 S4ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNS4M4 S4ml S4mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNS4S1 s4b j1 S4mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPS4S1 s4b outb S4mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPS4S2 s4 s4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNS4S2 s4 s4b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPS4S3 S4sk s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPS4S4 s4b j1 S4sk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNS4S3 s4b outb S4sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNS4S4 S4sl s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size

* shadow flop S2, n2
XNS2M1 S2m outb n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master transmission gate, NMOS half (open while the clock is low)
XPS2M1 S2m j1 n2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ master transmission gate, PMOS half
XPS2M2 S2mb S2m vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ master inverter: drives the slave gate and the slave node's load
XNS2M2 S2mb S2m vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ master inverter, half the PMOS width
XPS2M3 S2mk S2mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper (tristate, on while the clock is high): minimum size
XPS2M4 S2m outb S2mk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock PMOS: minimum size
XNS2M3 S2m j1 S2ml vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper clock NMOS: minimum size
XNS2M4 S2ml S2mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ master keeper NMOS: minimum size
XNS2S1 s2b j1 S2mb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave transmission gate, NMOS half (open while the clock is high)
XPS2S1 s2b outb S2mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ slave transmission gate, PMOS half
XPS2S2 s2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ slave inverter: drives the keeper and a few gates
XNS2S2 s2 s2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ slave inverter, half the PMOS width
XPS2S3 S2sk s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper (tristate, on while the clock is low): minimum size, holds the slave node statically
XPS2S4 s2b j1 S2sk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock PMOS: minimum size
XNS2S3 s2b outb S2sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper clock NMOS: minimum size
XNS2S4 S2sl s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ slave keeper NMOS: minimum size

* k4 = n4 OR (n2 AND n1) of the sampled bits
XNK1 ka s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 series pair, inputs from the shadow flops: small
XNK2 kd obn ka vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 series pair
XNK3 kd s4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ AOI21 n4 branch
XPK1 kb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up, inputs from the shadow flops: small
XPK2 kb obn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up
XPK3 kd s4 kb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ AOI21 pull-up series n4
XPK4 k4 kd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ k4 driver: six gates of the feedback and mode lines (about 6 fF)
XNK4 k4 kd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half the PMOS width

* shadow flop SO, odd P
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

* shadow flop SS, odd N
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

* mode lines, m2 = NOT k4 OR o, m3 = NOT k4 AND o
XPD1 m2 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 pull-up
XPD2 m2 ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 pull-up
XND1 m2 k4 da vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 series
XND2 da ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NAND2 series
XPD3 db k4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NOR2 series
XPD4 m3 ob db vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ NOR2 series
XND3 m3 k4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ NOR2 pull-down
XND4 m3 ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ NOR2 pull-down

* output inverters
XPO1 outb j1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ first output inverter; outb is also the shadow flops' complementary clock (about 7 um of gates)
XNO1 outb j1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1 $ half the PMOS width: equal edges
XPO2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives the PFD's fb input and wire (about 10 fF) with sharp edges
XNO2 out outb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the PMOS width: equal edges

* estimated wire loads
* Each is an estimated route length at 0.17 fF/um, the OpenROAD flow's sky130hd met1 figure with
* neighbours (li1 0.15 fF/um). Replace them with extracted values once the divider is drawn.
Cwx1 x1 vss 1.5f $ F1 stage-1 output to XN13 and the clock PMOS, 9 um met1
Cwa1 a1 vss 0.3f $ series node in shared diffusion, 2 um li1 strap to XP13
Cwb1 b1 vss 0.3f $ series node in shared diffusion, 2 um li1
Cwy1 y1 vss 1.5f $ F1 stage-2 output to XP15 and XN16, 9 um met1
Cwc1 c1 vss 0.3f $ series node in shared diffusion, 2 um li1
Cwd1 d1 vss 0.3f $ series node in shared diffusion, 2 um li1
Cwq1b q1b vss 2.0f $ F1 output to its NAND, the Q1 inverter and the counter clock inverter, 12 um met1
Cwq1 q1 vss 1.7f $ Q1 to F2's stage 1, 10 um met1
Cwx2 x2 vss 1.5f $ as x1, 9 um met1
Cwa2 a2 vss 0.3f $ as a1, 2 um li1
Cwb2 b2 vss 0.3f $ as b1, 2 um li1
Cwy2 y2 vss 1.5f $ as y1, 9 um met1
Cwc2 c2 vss 0.3f $ as c1, 2 um li1
Cwd2 d2 vss 0.3f $ as d1, 2 um li1
Cwq2b q2b vss 1.7f $ F2 output back to F1's stage 1, 10 um met1
Cwmc mc vss 3.4f $ mode line from the counter's NOR to F2, 20 um met1
Cwclk clk vss 3.4f $ clock pin to the eight clock gates of F1 and F2, 20 um met1
Cwcclkb cclkb vss 1.7f $ counter clock inverter to its driver and J1, 10 um met1
Cwcclk cclk vss 5.1f $ counter clock along J1 to J4 and the cclkb2 inverter, 30 um met1
Cwcclkb2 cclkb2 vss 4.3f $ complementary counter clock along J2 to J4, 25 um met1
Cwj1 j1 vss 5.1f $ j1 along the four shadow flops, J2, the mode gate and the output inverter, 30 um met1
Cwoutb outb vss 4.3f $ shadow flops' complementary clock and the output inverter, 25 um met1
.ends
