* Ring oscillator
.subckt ring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss
* stage 1, inputs from stage 2 crossed
* The delay cell follows "Phase noise of two-stage cross-coupled pair unsaturated ring oscillators, and their use in a second-order sigma-delta time-to-digital converter", section 2.4.
XMN1A o1n o2n vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.3 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ input: gm sets f (about gm/2piC); L 2x min for flicker; 7.2 um for 800 MHz in band 0 at ss, 125 C with the wiring's load
XMN1B o1p o2p vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.3 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ input, matched to MN1A
XMX1A o1p o1n vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ cross pair, standard Vt: a larger |Vtp| lowers Vbk, so the swing reaches 2.3 Vbk (theta < 0.95); L 0.2, because at 0.15 |Vtp| falls to 0.38 V at ff, 125 C; wide so it starts at vctl = 0
XMX1B o1n o1p vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ cross pair, matched to MX1A
XML1A o1p vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ triode load on vctl: sets s = dlnf/dvctl (-0.40 .. -0.48 /V at the lock points of N = 13); small so the ring starts at vctl = 0
XML1B o1n vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ triode load, matched to ML1A
XMD1A o1p o1p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ diode load of the pair's Vt and L: holds the pair's overdrive over process and temperature; weak, for swing; runs the ring with vctl at vdd
XMD1B o1n o1n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ diode load, matched to MD1A

* stage 2, inputs from stage 1
XMN2A o2n o1p vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.3 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ input: gm sets f (about gm/2piC); L 2x min for flicker; 7.2 um for 800 MHz in band 0 at ss, 125 C with the wiring's load
XMN2B o2p o1n vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.3 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ input, matched to MN2A
XMX2A o2p o2n vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ cross pair, standard Vt: a larger |Vtp| lowers Vbk, so the swing reaches 2.3 Vbk (theta < 0.95); L 0.2, because at 0.15 |Vtp| falls to 0.38 V at ff, 125 C; wide so it starts at vctl = 0
XMX2B o2n o2p vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ cross pair, matched to MX2A
XML2A o2p vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ triode load on vctl: sets s = dlnf/dvctl (-0.40 .. -0.48 /V at the lock points of N = 13); small so the ring starts at vctl = 0
XML2B o2n vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ triode load, matched to ML2A
XMD2A o2p o2p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ diode load of the pair's Vt and L: holds the pair's overdrive over process and temperature; weak, for swing; runs the ring with vctl at vdd
XMD2B o2n o2n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ diode load, matched to MD2A

* band bank on o1p
* These lines were first written by a short design script and are edited by hand since.
XCo1p0 o1p o1p_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 1 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1p0 o1p_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1p0 o1p_0 b0 o1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo1p1 o1p o1p_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ 2 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1p1 o1p_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1p1 o1p_1 b1 o1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo1p2 o1p o1p_2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 4 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1p2 o1p_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1p2 o1p_2 b2 o1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo1p3 o1p o1p_3 sky130_fd_pr__cap_mim_m3_1 w=8 l=16 $ 8 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1p3 o1p_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1p3 o1p_3 b3 o1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small

* band bank on o1n
XCo1n0 o1n o1n_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 1 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1n0 o1n_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1n0 o1n_0 b0 o1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo1n1 o1n o1n_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ 2 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1n1 o1n_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1n1 o1n_1 b1 o1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo1n2 o1n o1n_2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 4 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1n2 o1n_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1n2 o1n_2 b2 o1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo1n3 o1n o1n_3 sky130_fd_pr__cap_mim_m3_1 w=8 l=16 $ 8 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo1n3 o1n_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo1n3 o1n_3 b3 o1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small

* band bank on o2p
XCo2p0 o2p o2p_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 1 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2p0 o2p_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2p0 o2p_0 b0 o2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo2p1 o2p o2p_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ 2 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2p1 o2p_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2p1 o2p_1 b1 o2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo2p2 o2p o2p_2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 4 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2p2 o2p_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2p2 o2p_2 b2 o2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo2p3 o2p o2p_3 sky130_fd_pr__cap_mim_m3_1 w=8 l=16 $ 8 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2p3 o2p_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2p3 o2p_3 b3 o2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small

* band bank on o2n
XCo2n0 o2n o2n_0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 1 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2n0 o2n_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2n0 o2n_0 b0 o2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo2n1 o2n o2n_1 sky130_fd_pr__cap_mim_m3_1 w=4 l=8 $ 2 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2n1 o2n_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2n1 o2n_1 b1 o2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo2n2 o2n o2n_2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 4 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2n2 o2n_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2n2 o2n_2 b2 o2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
XCo2n3 o2n o2n_3 sky130_fd_pr__cap_mim_m3_1 w=8 l=16 $ 8 unit(s) of 4x4 um (~34 fF each); unit = ~0.16 of the band-0 node C so steps stay under the per-band tuning range; bottom plate (c1) on the switch side
XMSo2n3 o2n_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=4 ad=1.392 as=2.088 pd=10.76 ps=16.14 $ switch, 1.2 um a unit (about 400 ohm on per unit at ss: wRC ~0.1 at the unit's top band); min L for low Ron and small off-state junction
XMKo2n3 o2n_3 b3 o2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: on when b=0, holds the floating node at the output's DC level; min W, L=1 keeps its own load small
.ends ring
