* CML-to-CMOS buffer
.subckt buf ip in ibuf out outd vdd vss

* input pair and tail
XM1 an ip tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair: W*L = 0.75 um^2 gives sigma(Vos) ~8 mV (<= 10 mV); ~5 fF on the ring node; switches fully at 1.3 V differential
XM2 ap in tl vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input pair, matched to XM1
XMT tl ibuf vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ tail 120 uA: 6 fingers of the bias diode (8/1 at 20 uA), same L for mirror accuracy; Vov ~0.1 V keeps it saturated with the tail at ~0.4 V
XRLP vdd ap vss sky130_fd_pr__res_high_po_0p35 l=6.2 $ load ~6.5 kohm: 120 uA x R ~0.8 V swing into the coupling cap; R x ~25 fF ~0.15 ns, fast enough for 1.5 GHz
XRLN vdd an vss sky130_fd_pr__res_high_po_0p35 l=6.2 $ load, matched to XRLP

* AC coupling and self-biased inverters
* Slice each side at its own trip point, so the pair's common mode and every inverter threshold drop out of the duty cycle.
XCCP bp ap sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ ~53 fF coupling cap (bottom plate on the low-impedance side ap): 0.9 of the swing reaches bp against ~5 fF of inverter gate
XCCN bn an sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ coupling cap, matched to XCCP
XRFP bp cp vss sky130_fd_pr__res_high_po_0p35 l=60 $ feedback ~55 kohm: sets bp at I1 own trip point; RF*CC ~3 ns: settles within ~8 ns of a start, high-pass corner ~50 MHz
XRFN bn cn vss sky130_fd_pr__res_high_po_0p35 l=60 $ feedback, matched to XRFP
XN1P cp bp vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ I1: sized for trip-point matching (sigma ~10 mV) and gain ~5 on the 0.7 V input; crossbar current is most of its power
XP1P cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ I1 PMOS, ratio 2.5: trip point ~0.49 vdd
XN1N cn bn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ I1, matched to XN1P
XP1N cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ I1, matched to XP1P

* second inverters and cross-coupled pair
XN2P dp cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I2: squares cp to rail-to-rail, drives I3 (fan-out ~2.5) and X
XP2P dp cp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ I2 PMOS, ratio 2.5
XN2N dn cn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I2, matched to XN2P
XP2N dn cn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ I2, matched to XP2P
XNXP dp dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ X: minimum, ~0.4 of I2, aligns dp/dn crossings without latching against I2
XPXP dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ X PMOS, ratio 2.5
XNXN dn dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ X, matched to XNXP
XPXN dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ X, matched to XPXP

* third inverters and cross-coupled pair
XN3P ep dp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ I3: pre-driver, fan-out ~7 into the out driver's gate (~40 fF)
XP3P ep dp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 nf=1 ad=1.088 as=1.088 pd=8.08 ps=8.08 $ I3 PMOS, ratio 2.5 (duty moves ~1 % per 20 % of this width: kept equal on both sides)
XN3N en dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ I3, matched to XN3P
XP3N en dn vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 nf=1 ad=1.088 as=1.088 pd=8.08 ps=8.08 $ I3, matched to XP3P
XNYP ep en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Y: minimum, aligns ep/en although their driver loads differ
XPYP ep en vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ Y PMOS, ratio 2.5
XNYN en ep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ Y, matched to XNYP
XPYN en ep vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 nf=1 ad=0.305 as=0.305 pd=2.68 ps=2.68 $ Y, matched to XPYP

* drivers
XN4P out ep vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ out driver: 4 x 2 um, ~80 ps edges into 200 fF; a 4/10 driver moved duty by 2 % over a 20 % P/N change, this one by <0.5 %
XP4P out ep vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 nf=8 ad=2.552 as=3.19 pd=19.92 ps=24.9 $ out driver PMOS 8 x 2.2 um: ratio 2.2 centres out's duty at vdd/2 (tt 50.3, ss 50.1, ff 49.9 % nominal, stand-in source)
XN4N outd en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outd driver: TSPC clock pin ~10-30 fF, ~50 ps edges
XP4N outd en vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ outd driver PMOS, ratio 2.5

* estimated wire loads
C_wap ap vss 2f $ estimated wire load plus MIM bottom-plate parasitic (the kit MIM model has none)
C_wan an vss 2f $ estimated wire load plus MIM bottom-plate parasitic
C_wbp bp vss 1f $ estimated wire load
C_wbn bn vss 1f $ estimated wire load
C_wdp dp vss 1f $ estimated wire load
C_wdn dn vss 1f $ estimated wire load
C_wep ep vss 2f $ estimated wire load (route to the driver)
C_wen en vss 2f $ estimated wire load
.ends
