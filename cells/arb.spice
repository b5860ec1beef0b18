* Bang-bang arbiter
.subckt arb clk d q vdd vss

* input stages, d and its local complement
* Keep two gate delays before the latch, because without them the latch read fb as early up to 30 to 60 ps after ref.
XMi1n da d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ first inverter, small: light load on fb
XMi1p da d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 2x n: threshold near mid-supply
XMi2n dp da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ drives one latch input gate
XMi2p dp da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 2x n
XMtgn da vdd db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ always-on transmission gate: delay of about one inverter, so db lines up with dp
XMtgp da vss db vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ p half, 2x n

* StrongARM latch
XMt tl clk vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ tail switch: fast turn-on keeps the sampling aperture short
XM1 x1 dp tl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ input pair: offset sigma ~10 mV = well under 1 ps of fb edge
XM2 x2 db tl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matched to XM1
XM3 on op x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ cross-coupled n pair, regeneration
XM4 op on x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ matched to XM3
XM5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ cross-coupled p pair, restores the winning side to vdd
XM6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ matched to XM5
XM7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ precharge of on: 10 ns of clk low, minimum size
XM8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ precharge of op, matched
XM9 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ precharge of x1: no memory from the last decision
XM10 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ precharge of x2, matched

* SR latch, q = 1 when fb led
Xs on sb vss vss vdd vdd s sky130_fd_sc_hd__nand2_1 $ set side; on and op each see one A input: equal loads
Xr op s vss vss vdd vdd sb sky130_fd_sc_hd__nand2_1 $ reset side, same cell
Xo sb vss vss vdd vdd q sky130_fd_sc_hd__inv_1 $ q = not sb = s; isolates the latch from the logic's load
Xod s vss vss vdd vdd qdum sky130_fd_sc_hd__inv_1 $ dummy: gives s the same load as sb

* estimated wire loads
Cwop op vss 1f $ estimated wire load, latch output to NAND
Cwon on vss 1f $ estimated wire load, same as op
.ends arb
