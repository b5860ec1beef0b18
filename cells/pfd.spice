* Tri-state PFD
.subckt pfd ref fb up upb dn dnb pherr vdd vss

* phase flops
Xfu ref vdd rst vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1 $ up flop, clocked by ref
Xfd fb vdd rst vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1 $ dn flop, clocked by fb, same cell as up

* reset NAND, two stacks with inputs swapped
* Two stacks are used because one kit NAND2 gave 5 to 9 ps of up/dn skew.
XMa1 rn qu xa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ top of stack 1 (qu)
XMa2 xa qd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ bottom of stack 1 (qd)
XMb1 rn qd xb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ top of stack 2 (qd): inputs swapped against stack 1
XMb2 xb qu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ bottom of stack 2 (qu)
XMpa rn qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ releases reset; only needs to finish well within a period
XMpb rn qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same as XMpa: qu and qd loaded alike

* reset delay, two inverters
* Hazard: the kit flop's reset must stay low until its master latch has cleared while the clock
* is still high, or the flop sets again as reset releases and the PFD fires a burst. As drawn
* (extracted) the flop needed about 340 / 470 / 260 ps of low reset at tt / ss / ff; this delay
* gives 441 / 611 / 329 ps, about 1.3 times that, and tracks it, being made of the same devices.
XMr1n rd rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ long channel sets the delay
XMr1p rd rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 2x n, long as the n
XMr2n rst rd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sharp edge into both flops' reset pins
XMr2p rst rd vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x n: equal edges

* up and upb drivers
XMu1n uq1 qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ first inverter of the up path, small: light load on qu
XMu1p uq1 qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 2x n for pmos mobility
XMu2n up uq1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ output inverter, ~25 ps edge into 10 fF
XMu2p up uq1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x n: equal rise and fall
XMutn qu vdd ut vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ always-on transmission gate: its delay stands in for the first inverter of the up path
XMutp qu vss ut vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ p half of the gate, 2x n
XMub2n upb ut vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ output inverter, same as up's
XMub2p upb ut vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as up's

* dn and dnb drivers
XMd1n dq1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as up path
XMd1p dq1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as up path
XMd2n dn dq1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as up path
XMd2p dn dq1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as up path
XMdtn qd vdd dt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ as up path
XMdtp qd vss dt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ as up path
XMdb2n dnb dt vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ as up path
XMdb2p dnb dt vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ as up path

* phase flag
* Sample the PFD's own output one delay after it rises: up OR dn is high for the phase error plus
* the reset pulse, so one line and one flop flag either sign alike. It holds high if the PFD
* stops resetting (a missing edge), and needs no ref or fb edge of its own.
* Launch the line from a one-shot, not from up OR dn itself: the delay cells swallow a pulse
* as short as the reset pulse, and the flag would then hold its last value in lock.
Xpo up dn vss vss vdd vdd px sky130_fd_sc_hd__or2_1 $ px = up OR dn: up on A, dn on B
Xpob upb dnb vss vss vdd vdd pxdum sky130_fd_sc_hd__or2_1 $ dummy: upb and dnb loaded as up and dn, same pins
Xpg px vdd pgr vss vss vdd vdd pq sky130_fd_sc_hd__dfrtp_1 $ one-shot: set as px rises, cleared once its edge has run the line
Xpd1 pq vss vss vdd vdd pd1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ kit delay cell, about 0.4 ns at tt
Xpd2 pd1 vss vss vdd vdd pd2 sky130_fd_sc_hd__clkdlybuf4s50_1 $ second cell
Xpd3 pd2 vss vss vdd vdd pxd sky130_fd_sc_hd__clkdlybuf4s50_1 $ three cells and the one-shot's flop: about 1.6 ns at tt
Xpi pxd vss vss vdd vdd pgr sky130_fd_sc_hd__inv_1 $ clears the one-shot
Xps pxd px vss vss vdd vdd pherr sky130_fd_sc_hd__dfxtp_1 $ px still high one delay after it rose: phase error over the threshold

* estimated wire loads
Cwqu qu vss 2f $ estimated wire load, flop Q to NAND and drivers
Cwqd qd vss 2f $ estimated wire load, same as qu
Cwrn rn vss 1f $ estimated wire load, NAND to delay
Cwrd rd vss 2f $ estimated wire load, inside the delay
Cwrst rst vss 3f $ estimated wire load, reset line to both flops
.ends pfd
