* pfd: tri-state phase-frequency detector.
* Two kit resettable flops with D = 1: qu rises on ref's rising edge, qd on
* fb's. Both are cleared by NAND(qu, qd) on their RESET_B pins: the reset pulse
* (up and dn both high when ref and fb arrive together) is the NAND's fall +
* the flop's reset-to-Q, 185 ps (ff) to 364 ps (ss), long enough
* for the pump switches to switch fully (no dead zone) and short enough to keep
* the pump's overlap charge small.
* Each output pair is made by two matched paths from the flop's Q so that up
* and upb (dn and dnb) cross near mid-supply: inverter + inverter for up,
* transmission gate + inverter for upb. The up and dn halves are identical,
* and the reset NAND's two inputs load qu and qd alike.
* Outputs drive the pump's steering switch gates (about 10 fF each assumed).
.subckt pfd ref fb up upb dn dnb vdd vss

* --- phase flops: D tied high (no tie cell needed in a hand netlist); smallest
* kit flop: its reset-to-Q (0.11 to 0.21 ns) is most of the reset pulse
Xfu ref vdd rn vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1 $ up flop, clocked by ref
Xfd fb vdd rn vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1 $ dn flop, clocked by fb, same cell as up

* --- reset: rn = NAND(qu, qd), the AND with the active-low polarity that
* RESET_B needs, driving both flops' RESET_B pins directly. The reset pulse
* is this NAND's fall plus the flop's reset-to-Q (~110 ps ff, ~210 ps ss).
* Drawn as two NAND2 in parallel with their inputs swapped, so that qu and
* qd see the same gate (one kit NAND2 made 5..9 ps of up/dn skew: its
* stacked inputs are unequal). The NMOS width sets the pulse: 2x nand2_1
* gave 174 ps (ff) to 335 ps (ss), too close to 150 at ff; 1x nand2_1 gave
* 397 ps at ss; a further two-inverter delay gave 380 ps at ss. 0.75x of
* the pair sits between.
XMa1 rn qu xa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ top of stack 1 (qu): width sets the reset pulse, see above
XMa2 xa qd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ bottom of stack 1 (qd)
XMb1 rn qd xb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ top of stack 2 (qd): inputs swapped against stack 1
XMb2 xb qu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ bottom of stack 2 (qu)
XMpa rn qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ releases reset; only needs to finish well within a period
XMpb rn qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same as XMpa: qu and qd loaded alike

* --- up / upb drivers (from qu)
XMu1n uq1 qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ first inverter of the up path, small: light load on qu
XMu1p uq1 qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 2x n for pmos mobility
XMu2n up uq1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ output inverter, ~25 ps edge into 10 fF
XMu2p up uq1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x n: equal rise and fall
XMutn qu vdd ut vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ always-on transmission gate: its delay stands in for the first inverter of the up path
XMutp qu vss ut vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ p half of the gate, 2x n
XMub2n upb ut vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ output inverter, same as up's
XMub2p upb ut vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as up's

* --- dn / dnb drivers (from qd), identical to up / upb
XMd1n dq1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as up path
XMd1p dq1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as up path
XMd2n dn dq1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as up path
XMd2p dn dq1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as up path
XMdtn qd vdd dt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as up path
XMdtp qd vss dt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as up path
XMdb2n dnb dt vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as up path
XMdb2p dnb dt vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as up path

* --- estimated wire loads (not devices): short local nets
Cwqu qu vss 2f $ estimated wire load, flop Q to NAND and drivers
Cwqd qd vss 2f $ estimated wire load, same as qu
Cwrst rn vss 3f $ estimated wire load, reset line to both flops
.ends pfd
