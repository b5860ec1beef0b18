* model bench: band 14, vctl ramped down and up, corner tt
.include header.spice
.include cells.spice
.option method=trap rshunt=1e12
vvss vss 0 0
Vsup vdd 0 1.8
Vctl vc 0 pwl(0 1.8 1.07941e-08 1.8 8.99411e-08 0 9.87352e-08 0 1.77882e-07 1.8 1.86676e-07 1.8)
Rctl vc vctl 1k $ bench element: control from a source through a resistor
Cctl vctl vdd 0.2p $ the filter's shunt side, small so that vctl follows the ramp
* no kicks: the ring is kicked only where it stopped on the way down
Ren en vdd 1k $ code bit tied to a rail
xbias en sc0 sc1 sc2 sc3 iu ibuf vmid vdd vss bias
Rsc0 sc0 vss 1k $ ICPSCALE bit 0
Rsc1 sc1 vss 1k $ ICPSCALE bit 1
Rsc2 sc2 vss 1k $ ICPSCALE bit 2
Rsc3 sc3 vss 1k $ ICPSCALE bit 3
XMiu iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the pump's own iu diode (4 units)
xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring
xbuf o1p o1n ibuf clk_out outd vdd vss buf
xbufq o2p o2n ibuf clk_q outdq vdd vss buf
Cout clk_out vss 200f $ the converter's clock input
Cdiv outd vss 15f $ the divider's clock-pin load, checked by the held points
Rb0 b0 vss 1k $ code bit tied to a rail
Rb1 b1 vdd 1k $ code bit tied to a rail
Rb2 b2 vdd 1k $ code bit tied to a rail
Rb3 b3 vdd 1k $ code bit tied to a rail
.ic v(o1p)=1.350 v(o1n)=1.080
* the .ic starts the ring: a symmetric two-stage ring may never start in a noiseless run
.tran 4.228e-11 1.86676e-07 0 4.228e-11
.control
set wr_singlescale
set wr_vecnames
run
rusage tranpoints accept rejected traniter
let diff = v(o1p) - v(o1n)
wrdata ramp.txt v(clk_out) v(vctl) diff
.endc
.end
