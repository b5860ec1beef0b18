* Charge pump
.subckt cp inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss

* reference mirror and trim DAC
XMN0 iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ iu diode, 4 E: Iu/4 per E, Vgs ~0.7 V, gm/Id ~11
XMT48 vbp iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 $ DAC fixed part 48 E = 12 Iu (75 % of code-16 current)
XMT0 dt0 iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ trim bit 0: 1 E = 1/64 of the code-16 DAC current
XMT1 dt1 iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ trim bit 1: 2 E
XMT2 dt2 iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ trim bit 2: 4 E
XMT3 dt3 iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ trim bit 3: 8 E
XMT4 dt4 iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ trim bit 4: 16 E
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ source reference diode, 16 P: Iu per P at code 16; long for matching and flicker

* trim steering
* Steer every trim group to vbp or to vdd, never off, so a trim step moves no charge on the iu line.
XMTS0 dt0 t0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vbp; a few mV drop at <= 7 uA
XMTS1 dt1 t1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vbp; a few mV drop at <= 7 uA
XMTS2 dt2 t2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vbp; a few mV drop at <= 7 uA
XMTS3 dt3 t3 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vbp; a few mV drop at <= 7 uA
XMTS4 dt4 t4 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vbp; a few mV drop at <= 7 uA
XMTV0 dt0 tb0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vdd (discarded)
XMTV1 dt1 tb1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vdd (discarded)
XMTV2 dt2 tb2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vdd (discarded)
XMTV3 dt3 tb3 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vdd (discarded)
XMTV4 dt4 tb4 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ to vdd (discarded)

* sink array, N x Iu
XMS0 ns gn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ n0: 1 Iu = 4 E, same E as the iu diode and the DAC
XMS1 ns gn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ n1: 2 Iu
XMS2 ns gn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ n2: 4 Iu
XMS3 ns gn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ n3: 8 Iu
XMS4 ns gn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 $ n4: 16 Iu
XMSP0 gn0 n0 iu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate switch, minimum size
XMSP1 gn1 n1 iu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate switch, minimum size
XMSP2 gn2 n2 iu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate switch, minimum size
XMSP3 gn3 n3 iu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate switch, minimum size
XMSP4 gn4 n4 iu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static gate switch, minimum size
XMSD0 gn0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: group off, minimum size
XMSD1 gn1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: group off, minimum size
XMSD2 gn2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: group off, minimum size
XMSD3 gn3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: group off, minimum size
XMSD4 gn4 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down: group off, minimum size

* source array, N x Iu x (48 + t)/64
XMU0 ps gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ n0: 1 P; Vsd,sat ~0.2 V leaves vctl up to 1.25 V at 1.71 V
XMU1 ps gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ n1: 2 P
XMU2 ps gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ n2: 4 P
XMU3 ps gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ n3: 8 P
XMU4 ps gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ n4: 16 P
XMUP0 gp0 n0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass NMOS: vbp ~0.55 V, passes fully; minimum size
XMUP1 gp1 n1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass NMOS, minimum size
XMUP2 gp2 n2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass NMOS, minimum size
XMUP3 gp3 n3 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass NMOS, minimum size
XMUP4 gp4 n4 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pass NMOS, minimum size
XMUU0 gp0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up: group off, minimum size
XMUU1 gp1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up: group off, minimum size
XMUU2 gp2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up: group off, minimum size
XMUU3 gp3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up: group off, minimum size
XMUU4 gp4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up: group off, minimum size

* code inverters
XIP pre vss vss vdd vdd preb sky130_fd_sc_hd__inv_1 $ preb for the TG's PMOS
XIN0 n0 vss vss vdd vdd nb0 sky130_fd_sc_hd__inv_1 $ code inverter
XIN1 n1 vss vss vdd vdd nb1 sky130_fd_sc_hd__inv_1 $ code inverter
XIN2 n2 vss vss vdd vdd nb2 sky130_fd_sc_hd__inv_1 $ code inverter
XIN3 n3 vss vss vdd vdd nb3 sky130_fd_sc_hd__inv_1 $ code inverter
XIN4 n4 vss vss vdd vdd nb4 sky130_fd_sc_hd__inv_1 $ code inverter
XIT0 t0 vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_1 $ trim complement
XIT1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_1 $ trim complement
XIT2 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_1 $ trim complement
XIT3 t3 vss vss vdd vdd tb3 sky130_fd_sc_hd__inv_1 $ trim complement
XIT4 t4 vss vss vdd vdd tb4 sky130_fd_sc_hd__inv_1 $ trim complement

* steering switches
* Use the same transmission gate on both sides, because a plain PMOS source switch turns at a gate level far from the sink's and skews the timing.
XMW1 ps inc psv vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source into vctl (inc=1), n half; small: little channel charge
XMW1P ps incb psv vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source into vctl, p half: carries it near 1.25 V
XMW2 ps incb psd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source into dump (inc=0), n half
XMW2P ps inc psd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source into dump, p half
XMW3 nsv dec ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink from vctl (dec=1), n half
XMW3P nsv decb ns vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink from vctl, p half
XMW4 nsd decb ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink from dump (dec=0), n half
XMW4P nsd dec ns vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink from dump, p half

* precharge, vctl tied to vmid
* Open the series switches on pre, not the steering, so the bias lines see no step when pre falls.
XMQ1 psv pre vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source path TG, p half: conducts at high vctl; open when pre = 1
XMQ1N psv preb vctl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source path TG, n half: conducts at low vctl; ~10 mV at 24 uA
XMQ2 nsv preb vctl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink path TG, n half: conducts at low vctl; open when pre = 1
XMQ2P nsv pre vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink path TG, p half: conducts at high vctl

* dump path dummies
* Keep these always on, so both steering states see the same drop and ps and ns stay put.
XMQ3 psd vss dmp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy of MQ1
XMQ3N psd vdd dmp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy of MQ1N
XMQ4 nsd vdd dmp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy of MQ2
XMQ4P nsd vss dmp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy of MQ2P
XMRN vctl pre vmid vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ pre: ~100 ohm at vmid 0.55 V, << R of the filter
XMRP vctl preb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pre: keeps the TG low-ohmic should vmid move up to ~1 V

* auxiliary bias
XMNA vbpa iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ Iu into the aux PMOS diode
XMPA vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ aux PMOS diode: Iu; l=1 keeps the tails small
XMPB vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 $ Iu into the aux NMOS diode
XMNB vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ aux NMOS diode: Iu

* dump buffer, dmp follows vctl
* Keep its offset small, because each steering event shares about 0.2 pF x offset with vctl (1 mV is about 9 ps of phase).
XMBPT tp vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=10.58 ps=10.58 m=16 $ tail 16 Iu = 24 uA: carries the whole pump current when a pulse runs long
XMBP1 bd1 vctl tp vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=2 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 m=2 $ + input; lvt, wide: small Vsg, input range up to ~1 V; 10 % wider than MBP2: cancels the systematic offset (dmp within ~1.5 mV of vctl at 0.3..0.55 V)
XMBP2 dmp dmp tp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 $ - input = output (unity gain); l=2 for low lambda
XMBN3 bd1 bd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ mirror load; lvt leaves the pair Vsd at vctl 0.3 V; l=4 for low systematic offset
XMBN4 dmp bd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ mirror load output
XMBNT tn vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 $ tail 16 Iu = 24 uA: carries the whole pump current when a pulse runs long
XMBN1 be1 vctl tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ + input; lvt for range down to ~0.6 V
XMBN2 dmp dmp tn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ - input = output
XMBP3 be1 be1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ mirror load; lvt leaves the pair Vds at vctl 1.25 V
XMBP4 dmp be1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 $ mirror load output
XCD dmp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: a 1 ns, 24 uA pulse moves dmp by 30 mV

* clamp references
XRT vdd vhiref vss sky130_fd_pr__res_high_po_0p35 l=114 $ RT: sets Vhi, about -3.4 mV a um; 5.3 uA string, 0.35 um wide: least area
XRM vhiref vloref vss sky130_fd_pr__res_high_po_0p35 l=180 $ RM: between the two levels; RM + RB kept at 241 um, so Vhi stays
XRB vloref vss vss sky130_fd_pr__res_high_po_0p35 l=61 $ RB: sets Vlo = 0.312 V at 1.8 V, about +4 mV a um; 61 um keeps every lock point 40 mV and more above the onset

* low clamp, sources below vloref
* Draw each matched group common-centroid (tail with threshold, XMLA with XMLB, the three
* NMOS), because the onset must stay 40 mV under the lock points and the old small devices
* scattered it by 7 to 14 mV (1 sigma).
XMLS vbl vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Iu into XMLR, a copy of XMNB
XMLR vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the clamp's own diode; L = 4 runs tail and threshold in strong inversion, where Vt mismatch moves their currents least
XMLT lt vbl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ tail 4 Iu, four units of XMLR; with XMLTH 1.8 mV of onset scatter
XMLA la vctl lt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ vctl side; lvt: input range at 0.25 V; 64 um2 a side (lvt PMOS mismatch is the kit's largest): 1.3 mV
XMLB lb vloref lt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ reference side, interleaved with XMLA
XMLN3 lb lb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ dummy load: holds XMLB's drain at XMLA's, so the pair sees no Vds offset
XMLN1 la la vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ vctl-side current; standard Vt (lvt scatters 1.6x more), 32 um2: 2.2 mV; L = 2 keeps the la pole fast enough that the clamp settles without ringing
XMLN2 ld la vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ copies it into ld
XMLTH ld vbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ threshold 2 Iu = half the tail: no output until vctl < vloref
XMLD ld ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ carries the excess over the threshold
XMLC vctl ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=18 $ x18 into vctl: with the pair at 2 Iu a side, about 0.35 uA a mV as before and up to ~40 uA; gate at vdd inside the window

* high clamp, sinks above vhiref
XMHT ht vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ tail 2 Iu
XMHA ha vctl ht vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vctl side
XMHB vdd vhiref ht vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference side
XMHP1 ha ha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vctl-side current
XMHP2 hd ha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies it into hd
XMHTH hd vbna vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold Iu = half the tail
XMHD hd hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries the excess over the threshold
XMHC vctl hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=36 $ x36 out of vctl: up to ~64 uA; gate at vss inside the window

* estimated wire loads
* Each is an estimated route length at 0.17 fF/um for met1 and 0.136 fF/um for met2, the OpenROAD
* flow's sky130hd figures with neighbours. Replace them with extracted values once the pump is drawn.
Cwps ps vss 10f $ source array drains (31 P of 4/4 um) to both steering gates, 60 um met1
Cwns ns vss 14f $ sink array drains (124 E of 1/8 um) to both steering gates, 80 um met1
Cwdmp dmp vss 7f $ dump buffer output, XCD and the dummies, 40 um met1
Cwiu iu vss 30f $ iu line from the bias block (150 um met2) and along the DAC and sink gate switches (60 um met1)
Cwvbp vbp vss 8.5f $ XMPD, the DAC's steering and the source gate switches, 50 um met1
.ends
