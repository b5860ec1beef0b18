* Ring cell without o2p and o2n
.subckt ring vctl b0 b1 b2 b3 o1p o1n vdd vss
X0 o1p_3 b3 o1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
