* vmid bench

* operating points
* Run the load mirrors from their own supply vl, so power_mw is the block's alone.
Vdd vdd 0 {vdd}
Vl vl 0 {vdd}
Ven enx 0 {vdd}
Ren enx en 1k
* Tie ICPSCALE to 0: vmid does not rest on the pump current.
X1 en 0 0 0 0 iu ibuf vmid vdd 0 bias

* pump-like termination of iu, with an ammeter and a 0.3 V compliance step
Viu iu iud 0
XD iud iud 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* ibuf copy: equal nfet at the diode's own voltage carries the buffers' reference
Vibc ibc 0 0.7
XDi ibc ibuf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* sourcing load (vmid -> vss)
Isrc vl ns 0
XNs1 ns ns 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
Vms vmid nso 0
XNs2 nso ns 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1

* sinking load (vdd -> vmid)
Isnk pk 0 0
XPk1 pk pk vl vl sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1
Vmk pko vmid 0
XPk2 pko pk vl vl sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1

* filter-type resistor (res_high_po, 13.5 kohm nominal) for the Iu x R tracking
Vrf rf 0 1
XRf rf 0 0 sky130_fd_pr__res_high_po_0p35 l=12.6

* start-up A: supply 0 -> vdd in 10 us, en tied high through 10 kohm
Vda vda 0 pwl(0 0 10u {vdd})
Rena vda ena 10k
Xa ena 0 0 0 0 iua ibufa vmida vda 0 bias
Viua iua iuda 0
XDa iuda iuda 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* start-up B: supply 0 -> vdd in 0.1 us
Vdb vdb 0 pwl(0 0 0.1u {vdd})
Renb vdb enb_ 10k
Xb enb_ 0 0 0 0 iub ibufb vmidb vdb 0 bias
Viub iub iudb 0
XDb iudb iudb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* start-up C: steady supply, en low until 2 us, high to 12 us, low to 14 us, high again (1 ns edges, 1 kohm)
Vdc vdc 0 {vdd}
Venc encx 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0 14u 0 14.001u {vdd})
Renc encx enc 1k
Xc enc 0 0 0 0 iuc ibufc vmidc vdc 0 bias
Viuc iuc iudc 0
XDc iudc iudc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* filter precharge, on a supply of its own
Vdp vdp 0 {vdd}
Renp enp vdp 1k
Xp enp 0 0 0 0 iup ibufp vmidp vdp 0 bias
XDp iup iup 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* pump's pre switch: transmission gate, about 300 ohm at vmid; gates through 1 kohm, 1 ns edges
Vpre prex 0 pwl(0 0 0.2u 0 0.201u {vdd})
Rpre prex pre 1k
Vpreb prebx 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpreb prebx preb 1k
XTn vmidp pre vctl 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XTp vmidp preb vctl vdp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

* loop filter: R 13.5 kohm (res_high_po) in series with C1 47 pF, C2 1.9 pF, both to vdd
XRfp vctl c1 0 sky130_fd_pr__res_high_po_0p35 l=12.6
XC1 c1 vdp sky130_fd_pr__cap_mim_m3_1 w=153 l=153
XC2 vctl vdp sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8

* worst precharge: C1 holds no charge, the filter sits at vdd
.ic v(vctl)={vdd} v(c1)={vdd}

.control

* hold the values that later analyses use
* A vector made before the first analysis lives in the constants plot, which every later plot sees.
let vd = @vdd[dc]
let vmid0 = 0
let iu0 = 0
let src_mv = 0

* measure the block unloaded
op
let vmid_v = v(vmid)
let iu_ua = i(viu) * 1e6
let ibuf_ua = -i(vibc) * 1e6
let power_mw = -i(vdd) * v(vdd) * 1e3
* Iu x R of res_high_po should track vdd only.
let iu_rf_mv = i(viu) / (-i(vrf)) * 1e3
echo "vmid_v = $&vmid_v"
echo "iu_ua = $&iu_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "power_mw = $&power_mw"
echo "iu_rf_mv = $&iu_rf_mv"
let vmid0 = vmid_v
let iu0 = iu_ua

* raise iu by 0.3 V
alter Viu dc = 0.3
op
let iu_comp_pct = 100 * (i(viu) * 1e6 / iu0 - 1)
let iu_comp_v = v(iu)
echo "iu_comp_pct = $&iu_comp_pct"
echo "iu_comp_v = $&iu_comp_v"
alter Viu dc = 0

* source 120 uA from vmid
* 120 uA is the pump's largest current plus the filter's precharge current, (vdd - vmid)/R.
* The mirror's ratio is not exactly 1, so a second point scales Isrc to put 120 uA through Vms.
alter Isrc dc = 120u
op
let inew = 120u * 120u / i(vms)
alter Isrc dc = $&inew
op
let load_ua = i(vms) * 1e6
if abs(load_ua - 120) gt 1
  echo "Error: sourcing load $&load_ua uA, not 120 uA"
end
let vmid_src_mv = (v(vmid) - vmid0) * 1e3
echo "vmid_src_mv = $&vmid_src_mv"
let src_mv = vmid_src_mv
alter Isrc dc = 0

* sink 120 uA into vmid
alter Isnk dc = 120u
op
let inew = 120u * 120u / i(vmk)
alter Isnk dc = $&inew
op
let load_ua = i(vmk) * 1e6
if abs(load_ua - 120) gt 1
  echo "Error: sinking load $&load_ua uA, not 120 uA"
end
let vmid_snk_mv = (v(vmid) - vmid0) * 1e3
echo "vmid_snk_mv = $&vmid_snk_mv"
let vmid_drop_mv = abs(vmid_snk_mv)
if abs(src_mv) gt vmid_drop_mv
  let vmid_drop_mv = abs(src_mv)
end
echo "vmid_drop_mv = $&vmid_drop_mv"
alter Isnk dc = 0

* switch the block off
alter Ven dc = 0
op
let off_ua = -i(vdd) * 1e6
let off_vmid_v = v(vmid)
let off_ibuf_v = v(ibuf)
let off_iu_ua = i(viu) * 1e6
echo "off_ua = $&off_ua"
echo "off_vmid_v = $&off_vmid_v"
echo "off_ibuf_v = $&off_ibuf_v"
echo "off_iu_ua = $&off_iu_ua"

* run the start-up cases
* Hold the precharge switch open here, and switch the start-up cases off in the precharge run,
* so that each transient takes only its own time steps, as it would alone.
reset
save viua#branch viub#branch viuc#branch vmidc vmidp vctl c1 viu#branch vrf#branch vmid
alter @vpre[pwl] = [ 0 0 1 0 ]
alter @vpreb[pwl] = [ 0 $&vd 1 $&vd ]
tran 1n 20u 0 2n
rusage tranpoints accept rejected traniter

* check that each reference started
let lo = 0.5 * iu0 * 1e-6
meas tran iua_end find i(viua) at=20u > /dev/null
meas tran iub_end find i(viub) at=20u > /dev/null
meas tran iuc_end find i(viuc) at=20u > /dev/null
if iua_end lt lo
  echo "Error: slow ramp, Iu ends at $&iua_end A; the reference did not start"
end
if iub_end lt lo
  echo "Error: fast ramp, Iu ends at $&iub_end A; the reference did not start"
end
if iuc_end lt lo
  echo "Error: en toggled, Iu ends at $&iuc_end A; the reference did not restart"
end

* time Iu into 10 % of its final value and held there
* The last rise through 90 % is the settling time, unless Iu later leaves the band above 110 %.
* The first crossing alone would count the start-up kick.
let lo = 0.9 * iua_end
let hi = 1.1 * iua_end
meas tran ramp_in when i(viua)=$&lo rise=LAST > /dev/null
let ramp_out = 0
meas tran ramp_out when i(viua)=$&hi cross=LAST > /dev/null
let startup_us = ramp_in * 1e6
if ramp_out gt ramp_in
  let startup_us = ramp_out * 1e6
end
echo "startup_us = $&startup_us"

let lo = 0.9 * iub_end
let hi = 1.1 * iub_end
meas tran fast_in when i(viub)=$&lo rise=LAST > /dev/null
let fast_out = 0
meas tran fast_out when i(viub)=$&hi cross=LAST > /dev/null
let startup_fast_us = fast_in * 1e6
if fast_out gt fast_in
  let startup_fast_us = fast_out * 1e6
end
echo "startup_fast_us = $&startup_fast_us"

* time the first enable against Iu just before en falls
meas tran iuc_on find i(viuc) at=11.9u > /dev/null
meas tran iuc_before find i(viuc) at=12u > /dev/null
if abs(iuc_before - iuc_on) gt (0.1 * abs(iuc_on))
  echo "Error: en toggled, Iu not within 10 % of $&iuc_on A before en falls"
end
let lo = 0.9 * iuc_on
let hi = 1.1 * iuc_on
meas tran en_in when i(viuc)=$&lo rise=LAST from=2u to=12u > /dev/null
let en_out = 0
meas tran en_out when i(viuc)=$&hi cross=LAST from=2u to=12u > /dev/null
let startup_en_us = (en_in - 2u) * 1e6
if en_out gt en_in
  let startup_en_us = (en_out - 2u) * 1e6
end
echo "startup_en_us = $&startup_en_us"

* time the second enable
let lo = 0.9 * iuc_end
let hi = 1.1 * iuc_end
meas tran re_in when i(viuc)=$&lo rise=LAST from=14u > /dev/null
let re_out = 0
meas tran re_out when i(viuc)=$&hi cross=LAST from=14u > /dev/null
let restart_en_us = (re_in - 14u) * 1e6
if re_out gt re_in
  let restart_en_us = (re_out - 14u) * 1e6
end
echo "restart_en_us = $&restart_en_us"

* read the block while en is low
meas tran en_off_iu find i(viuc) at=13.9u > /dev/null
meas tran en_off_vmid_v find v(vmidc) at=13.9u > /dev/null
let en_off_iu_ua = en_off_iu * 1e6
echo "en_off_iu_ua = $&en_off_iu_ua"
echo "en_off_vmid_v = $&en_off_vmid_v"

* time vmid into 20 mV of its final value after en rises
meas tran vmc_end find v(vmidc) at=20u > /dev/null
let hi = vmc_end + 0.02
let lo = vmc_end - 0.02
let vmc_above = 14u
let vmc_below = 14u
meas tran vmc_above when v(vmidc)=$&hi cross=LAST from=14u > /dev/null
meas tran vmc_below when v(vmidc)=$&lo cross=LAST from=14u > /dev/null
let vmid_en_us = (vmc_above - 14u) * 1e6
if vmc_below gt vmc_above
  let vmid_en_us = (vmc_below - 14u) * 1e6
end
echo "vmid_en_us = $&vmid_en_us"

* run the filter precharge
reset
alter @vda[pwl] = [ 0 0 1 0 ]
alter @vdb[pwl] = [ 0 0 1 0 ]
alter Vdc dc = 0
alter @venc[pwl] = [ 0 0 1 0 ]
tran 1n 8u 0 5n
rusage tranpoints accept rejected traniter

* check that vmid ends at its unloaded value
meas tran vmp_end find v(vmidp) at=8u > /dev/null
if abs(vmp_end - vmid0) gt 0.01
  echo "Error: precharge, vmid ends at $&vmp_end V, not at its unloaded $&vmid0 V"
end
meas tran vctl_end find v(vctl) at=8u > /dev/null
meas tran c1_end find v(c1) at=8u > /dev/null
if abs(vctl_end - vmp_end) gt 0.02
  echo "Error: precharge, vctl still outside 20 mV of vmid at the end of the run"
end
if abs(c1_end - vmp_end) gt 0.02
  echo "Error: precharge, C1's plate still outside 20 mV of vmid at the end of the run"
end

* time vmid, vctl and C1's plate into 20 mV of the final vmid after pre rises
* C1's plate is where vctl jumps to once pre opens again.
let hi = vmp_end + 0.02
let lo = vmp_end - 0.02
let vmp_above = 0.2u
let vmp_below = 0.2u
meas tran vmp_above when v(vmidp)=$&hi cross=LAST from=0.2u > /dev/null
meas tran vmp_below when v(vmidp)=$&lo cross=LAST from=0.2u > /dev/null
let precharge_us = (vmp_above - 0.2u) * 1e6
if vmp_below gt vmp_above
  let precharge_us = (vmp_below - 0.2u) * 1e6
end
echo "precharge_us = $&precharge_us"

let vctl_above = 0.2u
let vctl_below = 0.2u
meas tran vctl_above when v(vctl)=$&hi cross=LAST from=0.2u > /dev/null
meas tran vctl_below when v(vctl)=$&lo cross=LAST from=0.2u > /dev/null
let vctl_settle_us = (vctl_above - 0.2u) * 1e6
if vctl_below gt vctl_above
  let vctl_settle_us = (vctl_below - 0.2u) * 1e6
end
echo "vctl_settle_us = $&vctl_settle_us"

let c1_above = 0.2u
let c1_below = 0.2u
meas tran c1_above when v(c1)=$&hi cross=LAST from=0.2u > /dev/null
meas tran c1_below when v(c1)=$&lo cross=LAST from=0.2u > /dev/null
let c1_settle_us = (c1_above - 0.2u) * 1e6
if c1_below gt c1_above
  let c1_settle_us = (c1_below - 0.2u) * 1e6
end
echo "c1_settle_us = $&c1_settle_us"

* measure the kick on vmid when pre rises
meas tran vmp_max max v(vmidp) from=0.2u to=8u > /dev/null
meas tran vmp_min min v(vmidp) from=0.2u to=8u > /dev/null
let precharge_kick_mv = (vmp_max - vmp_end) * 1e3
if (vmp_end - vmp_min) gt (vmp_max - vmp_end)
  let precharge_kick_mv = (vmp_end - vmp_min) * 1e3
end
echo "precharge_kick_mv = $&precharge_kick_mv"

* run the temperature points last
* option temp holds for every later analysis, so nothing at the corner's temperature may follow.
option temp = -40
op
let iu_cold_ua = i(viu) * 1e6
let iu_rf_cold_mv = i(viu) / (-i(vrf)) * 1e3
let vmid_cold_v = v(vmid)
echo "iu_cold_ua = $&iu_cold_ua"
echo "iu_rf_cold_mv = $&iu_rf_cold_mv"
echo "vmid_cold_v = $&vmid_cold_v"

option temp = 125
op
let iu_hot_ua = i(viu) * 1e6
let iu_rf_hot_mv = i(viu) / (-i(vrf)) * 1e3
let vmid_hot_v = v(vmid)
echo "iu_hot_ua = $&iu_hot_ua"
echo "iu_rf_hot_mv = $&iu_rf_hot_mv"
echo "vmid_hot_v = $&vmid_hot_v"
.endc
.end
