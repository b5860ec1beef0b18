* Bias block
.subckt bias en sc0 sc1 sc2 sc3 iu ibuf vmid vdd vss

* enable inverter
XMen1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ min-length inverter, only drives switch gates
XMen2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ min-length inverter, only drives switch gates

* reference, Iref = Vr/Rb
XMsw dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ divider supply switch; ~150 ohm, 10 uA -> 1.5 mV drop, 0.1% of the ratios
XRv1 dtop vr vss sky130_fd_pr__res_high_po_0p35 l=180 $ upper half of Vr divider, 180 kohm: 2.5 uA at 0.9 V
XRv2 vr vss vss sky130_fd_pr__res_high_po_0p35 l=180 $ lower half, equal to XRv1 so Vr = vdd/2 by ratio alone
XCv vr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: filters the divider's thermal noise (90 kohm source, 2 MHz corner)
XRb x vss vss sky130_fd_pr__res_high_po_0p35 l=199.9 $ Rb = 200 kohm: Iref = 0.9 V / Rb = 4.5 uA at tt, Iu = Iref/3 = 1.5 uA; res_high_po to track the filter R
XM1 x pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38 nf=3 $ reference PMOS, 3 unit fingers of 2.8/2 (1.5 uA each); L = 2 for mirror accuracy
XCc pg xc sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF Miller across M1: splits the pg and x poles of the Vr loop (PM 78-80 deg at tt, ss, ff)
XRz xc x vss sky130_fd_pr__res_high_po_0p35 l=40 $ 40 kohm nulling resistor: moves the Miller zero to the left half plane

* reference amplifier
XMA oa x ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ input pair, lvt: tail headroom at Vr = 0.855 V (ss, -40 C); W*L for offset (offset/Vr = Iu error)
XMB pg vr ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ input pair, matched to MA
XMLA oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 $ load diode, 2.6 uA: near the density of M1 so pg sits at the M1 gate voltage
XMLB pg oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 $ mirror load, matched to MLA
XMT ta bnd vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 $ amp tail ~5 uA (1.2 x the bnd diode): slews the Miller cap fast enough to start in < 0.5 us

* NMOS bias line
XMPB bnd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ copies Iref (~4.3 uA) into the NMOS diode
XMND bnd bnd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ bnd diode, ~4.3 uA, L = 2 as every NMOS source mirrored from it

* shutdown of the bias lines
XMoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: pg to vdd, every PMOS source off
XMoffn bnd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: bnd to vss, every NMOS source off

* start-up
* The injector pulls pg down while bnd is low. Only the 0.4 uA pull-up flows after start.
XMsu1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up, two L = 10 in series (~0.4 uA): the only start-up current left after start
XMsu2 d enb su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ second half of the weak pull-up
XMsd d bnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ detector: at bnd it sinks ~10x the weak pull-up, so d falls once current flows
XMsen d enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ en low: d held low, no injection
XMsi pg d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ injector: pulls pg down (M1 on) until bnd rises; L = 1 limits the kick

* outputs
XMiu iu pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=2 ad=0.812 as=0.812 pd=6.18 ps=6.18 nf=1 $ iu constant share, one unit finger of M1 (1.5 uA); L = 2; its start-up kick charges the pump's iu line
* Stack two 2-finger copies of M1 for a 0.85-finger share, because a mirror holds its ratio only between fingers of one size.
XMih1 iu pg ih vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 nf=2 $ constant share, upper half of the stack: with XMih2, 1.3 uA at tt
XMih2 ih pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=2 ad=1.624 as=1.624 pd=11.78 ps=11.78 nf=2 $ constant share, lower half of the stack, matched to XMih1
XMiuc iu na vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=3 $ takes back 3/4 of the PTAT cell (MWA's unit device): Iu falls from 2.14 to 1.59 uA from -40 to 125 C (tt, code 0) against the ring's rising gain
XMib ibuf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.33 l=2 ad=10.83 as=10.83 pd=75.24 ps=75.24 nf=13 $ ibuf 20 uA = 13.3 unit fingers of 1.5 uA
XMibd ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ ibuf diode, 20 uA at Vov ~0.1 V; buffer tails mirror it with nfet_01v8, L = 1 (k x 8 um -> k x 20 uA)
XMibo ibuf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: ibuf to vss

* PTAT share of iu
* Weak-inversion pair with a 1:8 ratio across Rp gives I = n VT ln8 / Rp. XMiuc takes a copy of
* it out of iu, so Icp x R falls with temperature against the ring's rising gain and still tracks
* the filter's res_high_po.
XMQA na pgt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ mirror into the diode side; L = 4 keeps the 1:1 ratio over supply
XMQB pgt pgt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ mirror diode, matched to MQA
XMWA na na vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=4 $ weak inversion at 1 uA (10 squares); L = 2 against DIBL
XMWB pgt na rs vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=32 $ 8 x MWA: ln8 sets the PTAT voltage (about 75 mV at 27 C)
* Rp in segments, ICPSCALE
* Short segments of Rp to raise the PTAT current taken out of iu: the process step, set once at
* test. Codes 2, 3 and 6 take Rp to 55.5, 51.2 and 42.7 kohm, which take about 6 %, 10 % and 20 %
* off Iu at tt, 27 C. The design table uses codes 0 and 2.
XRp rs rp3 vss sky130_fd_pr__res_high_po_0p35 l=12.8 $ Rp = 64 kohm at code 0: 1.13 uA at 27 C; res_high_po to track the filter R
XRp3 rp3 rp2 vss sky130_fd_pr__res_high_po_0p35 l=25.6 $ sc3 segment, 25.6 kohm
XRp2 rp2 rp1 vss sky130_fd_pr__res_high_po_0p35 l=12.8 $ sc2 segment, 12.8 kohm
XRp1 rp1 rp0 vss sky130_fd_pr__res_high_po_0p35 l=8.5 $ sc1 segment, 8.5 kohm
XRp0 rp0 vss vss sky130_fd_pr__res_high_po_0p35 l=4.3 $ sc0 segment, 4.3 kohm
XMsc3 rp3 sc3 rp2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ shorts its segment at sc3 = 1; ~0.2 kohm at Vgs 1.7 V
XMsc2 rp2 sc2 rp1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ shorts its segment at sc2 = 1
XMsc1 rp1 sc1 rp0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ shorts its segment at sc1 = 1
XMsc0 rp0 sc0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ shorts its segment at sc0 = 1
XMst na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ start-up: about 0.1 uA from the constant reference keeps the loop off its zero-current state
* Pull pgt down while na is low, because the small share from XMst alone takes microseconds to charge the pair's gates.
XMsu3 su2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak pull-up, two L = 10 in series (~0.4 uA), as XMsu1/XMsu2
XMsu4 d2 enb su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ second half of the weak pull-up
XMsd2 d2 na vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=4 $ detector, a copy of MWA: sinks the cell's ~1 uA once it runs, over twice the pull-up
XMsen2 d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ en low: d2 held low, no injection
XMsi2 pgt d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ injector: pulls pgt down until na rises
XMofft pgt en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: pgt to vdd, PTAT share off
XMoffa na enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: na to vss

* vmid divider
XRm1 dtop vmr vss sky130_fd_pr__res_high_po_0p35 l=250 $ upper leg, 250 kohm (divider 5 uA)
XRm2 vmr vss vss sky130_fd_pr__res_high_po_0p35 l=110 $ lower leg, 110 kohm: vmid = vdd*Rm2/(Rm1+Rm2) = 0.306 vdd = 0.55 V at 1.8 V (the one ratio to change)
XCm vmr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: filters the divider and the input pair's kick-back

* vmid buffer, first stage
XMTT t1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1 $ first-stage tail 17 uA (3.8 x Iref): gm sets the loop gain for 10 mV at 120 uA
XMI1 o1 vmid t1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ inverting input (feedback); lvt for headroom at vmid = 0.52 V; W*L for offset
XMI2 n vmr t1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ non-inverting input (reference), matched to MI1
XML1 o1 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mirror load diode, 10 uA; lvt, L = 4: low Vgs keeps MI1 saturated, high ro for gain
XML2 n o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ mirror load output, matched to ML1

* class-AB control
XMSP p pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 4.3 uA into p: the floating pair carries about 2.1 uA each side
XMSN n bnd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 4.3 uA out of n, equal to MSP
XMFN p vbn n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ floating NMOS, 2.1 uA; matches MBN2
XMFP n vbp p vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nf=1 $ floating PMOS, 2.1 uA; matches MBP2
XMBNS vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2.1 uA into the vbn stack
XMBN2 vbn vbn nb1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ replica of MFN
XMBN1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ replica of MN / 8: vbn = Vgs(MBN1) + Vgs(MBN2) sets MN quiescent
XMBPS vbp bnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.1 uA out of the vbp stack
XMBP2 vbp vbp pb1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nf=1 $ replica of MFP
XMBP1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nf=1 $ replica of MP / 8: vbp = vdd - Vsg(MBP1) - Vsg(MBP2) sets MP quiescent

* vmid output stage
XMP vmid p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 nf=1 $ source side: 8 x MBP1 -> ~17 uA quiescent; >250 uA with p down 0.3 V
XMN vmid n vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ sink side: 8 x MBN1 -> ~17 uA quiescent; >250 uA with n up 0.3 V
XCcn vmid n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF Miller, sink side
XCcp vmid p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF Miller, source side

* shutdown of the vmid buffer
* Park vmid at vdd when off, so no current flows into a filter returned to vdd.
XMpk1 p enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: p to vss, MP on: vmid = vdd
XMpk2 n enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: n to vss, MN off
XMpk3 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: vbn to vss
XMpk4 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ en low: vbp to vdd

* estimated wire loads
* Each is an estimated route length at 0.17 fF/um for met1 and 0.136 fF/um for met2, the OpenROAD
* flow's sky130hd figures with neighbours. The iu line's route to the pump is on the pump's side.
Cwpg pg vss 10f $ PMOS bias line to M1, MPB, Miu, Mih1, Mih2, Mib, MTT, MSP, MBNS and Mst, 60 um met1
Cwbnd bnd vss 7f $ NMOS bias line to MND, MT, MSN, MBPS and Msd, 40 um met1
Cwpgt pgt vss 2.6f $ PTAT mirror line to MQA and MQB, 15 um met1
Cwvbn vbn vss 1.7f $ class-AB bias to MFN, 10 um met1
Cwvbp vbp vss 1.7f $ class-AB bias to MFP, 10 um met1
Cwiu iu vss 1.7f $ iu inside the block, 10 um met1
Cwibuf ibuf vss 27f $ ibuf line to both buffers' tails, 200 um met2
Cwvmid vmid vss 20f $ vmid line to the pump, 150 um met2
.ends bias
