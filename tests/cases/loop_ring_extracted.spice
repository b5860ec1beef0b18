* Extracted ring cell
.subckt buf ip in ibuf out outd vdd vss
X0 out ip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt ring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss
X0 o1p_3 b3 o1p vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X1 vss b3 o1p_3 vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.69
+ as=0.348 ps=2.69 w=2.4 l=0.15
X2 o1p o1p_3 sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X3 o2n o2n_1 sky130_fd_pr__cap_mim_m3_1 l=8 w=4
X4 o2n b1 o2n_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
Cw0 b0 tail 5.4581e-15
Cw1 o1n vss 3.5703e-16
Rw0 o2p o2p_w 12.5
.ends
