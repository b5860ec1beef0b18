* extracted ring core, cut down for the pump bench's load test
.subckt ring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss
X12 o1n vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35
X39 vdd vctl o2p vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
X40 o1p o1n vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
Cw15 b0 vctl 7.42e-17
Cw16 vctl vss 1.5e-16
Cw17 o1p o1n 2e-16
.ends
