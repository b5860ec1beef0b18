"""vmid and bias bench"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from ngrun import SimulationError, measures, run, signoff_env  # noqa: E402

LOAD_UA = 120.0   # Icp,max + (vdd - vmid)/R
SETTLE_MV = 20.0  # precharge: within 20 mV


def junction(w):
    a = round(w * 0.29, 4)
    p = round(2 * (w + 0.29), 4)
    return f"ad={a} as={a} pd={p} ps={p}"


def head(env, title):
    return (f"* {title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")


def dc_deck(env):
    # Run the load mirrors from their own supply vl, so power_mw is the block's alone.
    n, p = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    return head(env, "vmid bench: operating points") + f"""
Vdd vdd 0 {{vdd}}
Vl vl 0 {{vdd}}
Ven enx 0 {{vdd}}
Ren enx en 1k
X1 en iu ibuf vmid vdd 0 bias
* pump-like termination of iu, with an ammeter and a 0.3 V compliance step
Viu iu iud 0
XD iud iud 0 0 {n} w=1 l=2 {junction(1)} nf=1
* ibuf copy: equal nfet at the diode's own voltage carries the buffers' reference
Vibc ibc 0 0.7
XDb ibc ibuf 0 0 {n} w=8 l=1 {junction(8)} nf=1
* sourcing load (vmid -> vss)
Isrc vl ns 0
XNs1 ns ns 0 0 {n} w=40 l=1 {junction(40)} nf=1
Vms vmid nso 0
XNs2 nso ns 0 0 {n} w=40 l=1 {junction(40)} nf=1
* sinking load (vdd -> vmid)
Isnk pk 0 0
XPk1 pk pk vl vl {p} w=80 l=1 {junction(80)} nf=1
Vmk pko vmid 0
XPk2 pko pk vl vl {p} w=80 l=1 {junction(80)} nf=1
* filter-type resistor (res_high_po, 13.5 kohm nominal) for the Iu x R tracking
Vrf rf 0 1
XRf rf 0 0 sky130_fd_pr__res_high_po_0p35 l=12.6
.control
set noaskquit
op
echo "m_vmid0 = $&v(vmid)"
echo "m_iu = $&i(viu)"
echo "m_ibuf = $&i(vibc)"
echo "m_idd = $&i(vdd)"
echo "m_rf = $&i(vrf)"
alter Viu dc = 0.3
op
echo "m_iu_comp = $&i(viu)"
echo "m_v_iu_comp = $&v(iu)"
alter Viu dc = 0
alter Isrc dc = {LOAD_UA}u
op
let inew = {LOAD_UA}u * {LOAD_UA}u / i(vms)
alter Isrc dc = $&inew
op
echo "m_vsrc = $&v(vmid)"
echo "m_isrc = $&i(vms)"
alter Isrc dc = 0
alter Isnk dc = {LOAD_UA}u
op
let inew = {LOAD_UA}u * {LOAD_UA}u / i(vmk)
alter Isnk dc = $&inew
op
echo "m_vsnk = $&v(vmid)"
echo "m_isnk = $&i(vmk)"
alter Isnk dc = 0
alter Ven dc = 0
op
echo "m_off_idd = $&i(vdd)"
echo "m_off_vmid = $&v(vmid)"
echo "m_off_ibuf = $&v(ibuf)"
echo "m_off_iu = $&i(viu)"
alter Ven dc = {{vdd}}
option temp = -40
op
echo "m_iu_cold = $&i(viu)"
echo "m_rf_cold = $&i(vrf)"
echo "m_vmid_cold = $&v(vmid)"
option temp = 125
op
echo "m_iu_hot = $&i(viu)"
echo "m_rf_hot = $&i(vrf)"
echo "m_vmid_hot = $&v(vmid)"
.endc
.end
"""


def startup_deck(env, tstop):
    n = "sky130_fd_pr__nfet_01v8"
    return head(env, "vmid bench: start-up") + f"""
* A: supply 0 -> vdd in 10 us, en tied high through 10 kohm
Vda vda 0 pwl(0 0 10u {{vdd}})
Rena vda ena 10k
Xa ena iua ibufa vmida vda 0 bias
Viua iua iuda 0
XDa iuda iuda 0 0 {n} w=1 l=2 {junction(1)} nf=1
* B: supply 0 -> vdd in 0.1 us
Vdb vdb 0 pwl(0 0 0.1u {{vdd}})
Renb vdb enb_ 10k
Xb enb_ iub ibufb vmidb vdb 0 bias
Viub iub iudb 0
XDb iudb iudb 0 0 {n} w=1 l=2 {junction(1)} nf=1
* C: steady supply, en low until 2 us, high to 12 us, low to 14 us, high again (1 ns edges, 1 kohm)
Vdc vdc 0 {{vdd}}
Venc encx 0 pwl(0 0 2u 0 2.001u {{vdd}} 12u {{vdd}} 12.001u 0 14u 0 14.001u {{vdd}})
Renc encx enc 1k
Xc enc iuc ibufc vmidc vdc 0 bias
Viuc iuc iudc 0
XDc iudc iudc 0 0 {n} w=1 l=2 {junction(1)} nf=1
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 1n {tstop}u 0 2n
wrdata startup.dat i(viua) i(viub) i(viuc) v(vmida) v(vmidb) v(vmidc) v(ibufc) i(vdc)
.endc
.end
"""


def precharge_deck(env, t_pre, tstop):
    n, p = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    return head(env, "vmid bench: filter precharge") + f"""
Vdd vdd 0 {{vdd}}
Ren en vdd 1k
X1 en iu ibuf vmid vdd 0 bias
XD iu iu 0 0 {n} w=1 l=2 {junction(1)} nf=1
* pump's pre switch: transmission gate, about 300 ohm at vmid; gates through 1 kohm, 1 ns edges
Vpre prex 0 pwl(0 0 {t_pre}u 0 {t_pre + 0.001}u {{vdd}})
Rpre prex pre 1k
Vpreb prebx 0 pwl(0 {{vdd}} {t_pre}u {{vdd}} {t_pre + 0.001}u 0)
Rpreb prebx preb 1k
XTn vmid pre vctl 0 {n} w=3 l=0.15 {junction(3)} nf=1
XTp vmid preb vctl vdd {p} w=6 l=0.15 {junction(6)} nf=1
* loop filter: R 13.5 kohm (res_high_po) in series with C1 47 pF, C2 1.9 pF, both to vdd
XRf vctl c1 0 sky130_fd_pr__res_high_po_0p35 l=12.6
XC1 c1 vdd sky130_fd_pr__cap_mim_m3_1 w=153 l=153
XC2 vctl vdd sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8
* worst precharge: C1 holds no charge, the filter sits at vdd
.ic v(vctl)={{vdd}} v(c1)={{vdd}}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
tran 1n {tstop}u 0 5n
wrdata precharge.dat v(vmid) v(vctl) v(c1)
.endc
.end
"""


def last_outside(t, v, target, band, start):
    """Time after which |v - target| stays within band, counted from start (bench helper:
    measure.py has no settling function). Raises if v is still outside at the end."""
    keep = t >= start
    t, v = t[keep], v[keep]
    outside = np.abs(v - target) > band
    if not len(t):
        raise MeasureError("no samples after the start time")
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the run")
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]
    # interpolate the last exit from the band
    edge = target + np.sign(v[k] - target) * band
    t_exit = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return float(t_exit - start)


def reach_and_stay(t, v, final, start, stop=np.inf):
    """Time from start after which v stays within 10 % of final up to stop (reaches 90 % and
    holds: the first crossing alone would count the start-up kick). Bench helper on measure.crossings."""
    keep = (t >= start) & (t < stop)
    t, v = t[keep], v[keep]
    if abs(v[-1] - final) > 0.1 * abs(final):
        raise MeasureError("not within 10 % of the final value at the end of the run")
    low = crossings(t, v, 0.9 * final, "rise")
    if not len(low):
        raise MeasureError(f"never reaches 90 % of {final:g} after {start:g} s")
    return max(float(low[-1]), last_outside(t, v, final, 0.1 * abs(final), float(t[0])) + float(t[0])) - start


def main():
    t0 = time.time()
    env = signoff_env()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    fig = {}

    # run the operating points
    print("vmid: operating points", flush=True)
    log = run(dc_deck(env), folder, "dc")
    names = ["m_vmid0", "m_iu", "m_ibuf", "m_idd", "m_rf", "m_iu_comp", "m_v_iu_comp", "m_vsrc", "m_isrc",
             "m_vsnk", "m_isnk", "m_off_idd", "m_off_vmid", "m_off_ibuf", "m_off_iu", "m_iu_cold", "m_rf_cold",
             "m_vmid_cold", "m_iu_hot", "m_rf_hot", "m_vmid_hot"]
    m = measures(log, names)
    for name in ("m_isrc", "m_isnk"):
        if abs(m[name] * 1e6 - LOAD_UA) > 1.0:
            raise SimulationError(f"{name}: load {m[name] * 1e6:.2f} uA, not {LOAD_UA} uA")
    fig["vmid_v"] = m["m_vmid0"]
    fig["vmid_src_mv"] = (m["m_vsrc"] - m["m_vmid0"]) * 1e3
    fig["vmid_snk_mv"] = (m["m_vsnk"] - m["m_vmid0"]) * 1e3
    fig["vmid_drop_mv"] = max(abs(fig["vmid_src_mv"]), abs(fig["vmid_snk_mv"]))
    fig["iu_ua"] = m["m_iu"] * 1e6
    fig["iu_comp_pct"] = 100 * (m["m_iu_comp"] / m["m_iu"] - 1)
    fig["iu_comp_v"] = m["m_v_iu_comp"]
    fig["ibuf_ua"] = -m["m_ibuf"] * 1e6
    fig["power_mw"] = -m["m_idd"] * vdd * 1e3
    # Iu x R of res_high_po, which should track vdd only
    fig["iu_rf_mv"] = m["m_iu"] / (-m["m_rf"]) * 1e3
    fig["iu_cold_ua"] = m["m_iu_cold"] * 1e6
    fig["iu_hot_ua"] = m["m_iu_hot"] * 1e6
    fig["iu_rf_cold_mv"] = m["m_iu_cold"] / (-m["m_rf_cold"]) * 1e3
    fig["iu_rf_hot_mv"] = m["m_iu_hot"] / (-m["m_rf_hot"]) * 1e3
    fig["vmid_cold_v"] = m["m_vmid_cold"]
    fig["vmid_hot_v"] = m["m_vmid_hot"]
    fig["off_ua"] = -m["m_off_idd"] * 1e6
    fig["off_vmid_v"] = m["m_off_vmid"]
    fig["off_ibuf_v"] = m["m_off_ibuf"]
    fig["off_iu_ua"] = m["m_off_iu"] * 1e6

    # run the start-up cases
    print("vmid: start-up", flush=True)
    tstop = 20.0
    run(startup_deck(env, tstop), folder, "startup")
    d = read_wrdata(folder / "startup.dat")
    t = d["time"]
    iu_a, iu_b, iu_c = d["i(viua)"], d["i(viub)"], d["i(viuc)"]
    final_a = iu_a[-1]
    if final_a < 0.5 * m["m_iu"]:
        raise MeasureError(f"slow ramp: Iu ends at {final_a * 1e6:.3f} uA; the reference did not start")
    fig["startup_us"] = reach_and_stay(t, iu_a, final_a, 0.0) * 1e6
    final_b = iu_b[-1]
    if final_b < 0.5 * m["m_iu"]:
        raise MeasureError(f"fast ramp: Iu ends at {final_b * 1e6:.3f} uA; the reference did not start")
    fig["startup_fast_us"] = reach_and_stay(t, iu_b, final_b, 0.0) * 1e6
    final_c = iu_c[-1]
    if final_c < 0.5 * m["m_iu"]:
        raise MeasureError(f"en toggled: Iu ends at {final_c * 1e6:.3f} uA; the reference did not restart")
    on_c = iu_c[np.searchsorted(t, 11.9e-6)]
    fig["startup_en_us"] = reach_and_stay(t, iu_c, on_c, 2e-6, 12e-6) * 1e6
    fig["restart_en_us"] = reach_and_stay(t, iu_c, final_c, 14e-6) * 1e6
    at_off = np.searchsorted(t, 13.9e-6)
    fig["en_off_iu_ua"] = iu_c[at_off] * 1e6
    fig["en_off_vmid_v"] = d["v(vmidc)"][at_off]
    # measure vmid settling after en rises
    fig["vmid_en_us"] = last_outside(t, d["v(vmidc)"], d["v(vmidc)"][-1], SETTLE_MV * 1e-3, 14e-6) * 1e6

    # run the filter precharge
    print("vmid: precharge", flush=True)
    t_pre, tstop = 0.2, 8.0
    run(precharge_deck(env, t_pre, tstop), folder, "precharge")
    d = read_wrdata(folder / "precharge.dat")
    t, vm, vc = d["time"], d["v(vmid)"], d["v(vctl)"]
    vm_end = vm[-1]
    if abs(vm_end - fig["vmid_v"]) > 0.01:
        raise MeasureError(f"precharge: vmid ends at {vm_end:.4f} V, not at its no-load {fig['vmid_v']:.4f} V")
    ts = t_pre * 1e-6
    fig["precharge_us"] = last_outside(t, vm, vm_end, SETTLE_MV * 1e-3, ts) * 1e6
    fig["vctl_settle_us"] = last_outside(t, vc, vm_end, SETTLE_MV * 1e-3, ts) * 1e6
    # measure C1's plate, where vctl jumps to when pre opens
    fig["c1_settle_us"] = last_outside(t, d["v(c1)"], vm_end, SETTLE_MV * 1e-3, ts) * 1e6
    after = t >= ts
    fig["precharge_kick_mv"] = float(np.max(np.abs(vm[after] - vm_end))) * 1e3

    fig["runtime_s"] = time.time() - t0
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, OSError) as error:
        print(f"vmid bench failed: {error}", file=sys.stderr)
        sys.exit(1)
