* ring with stage 1 in fingers, the triode load on o1n left out
.subckt ring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss
X0 o1p o2p vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.3
X1 vss o2p o1p vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.3
X2 vdd o1n o1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
X3 o1p o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
X4 o1n o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt
+ w=8 l=0.35
X5 o1p vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X7 vdd o1p o1p vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35
X8 o1n o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=0.35
X9 o1p_0 b0 o1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X10 o1p o1p_0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X11 o2p o1n vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.3
.ends
