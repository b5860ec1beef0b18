* Pump trim bench

* supply
Vdd vdd 0 {vdd}

* static codes: N = 13, trim 16, each pin tied through 1 kohm
* Each level sits on a source of its own, so that the control section can alter it.
Vn0 an0 0 {vdd}
Rn0 an0 n0 1k
Vn1 an1 0 0
Rn1 an1 n1 1k
Vn2 an2 0 {vdd}
Rn2 an2 n2 1k
Vn3 an3 0 {vdd}
Rn3 an3 n3 1k
Vn4 an4 0 0
Rn4 an4 n4 1k
Vt0 at0 0 0
Rt0 at0 t0 1k
Vt1 at1 0 0
Rt1 at1 t1 1k
Vt2 at2 0 0
Rt2 at2 t2 1k
Vt3 at3 0 0
Rt3 at3 t3 1k
Vt4 at4 0 {vdd}
Rt4 at4 t4 1k
Vpre apre 0 0
Rpre apre pre 1k
Ven aen 0 {vdd}
Ren aen en 1k

* pump currents at vctl = vmid, the switches set by static inputs
Vinc ainc 0 0
Rinc ainc inc 1k
Vincb aincb 0 {vdd}
Rincb aincb incb 1k
Vdec adec 0 0
Rdec adec dec 1k
Vdecb adecb 0 {vdd}
Rdecb adecb decb 1k
* Tie ICPSCALE to 0: the trim direction does not rest on the process step.
Xbiasdc en 0 0 0 0 iudc ibufdc vmiddc vdd 0 bias
Xcpdc inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmiddc iudc vcpdc vdd 0 cp

* ammeter: vctl held at vmid; i(vam) > 0 is current the pump drives into vctl
Vam vcpdc vmiddc 0

* PFD, pump, filter and arbiter
Xbias en 0 0 0 0 iu ibuf vmid vdd 0 bias

* reference and feedback clocks: ideal pulses through 1 kohm into kit clock buffers
Vref aref 0 pulse(0 {vdd} 19.8n 100p 100p 9.9n 20n)
Rref aref rref 1k
Xbref rref 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_2
Vfb afb 0 pulse(0 {vdd} 19.8n 100p 100p 9.9n 20n)
Rfb afb rfb 1k
Xbfb rfb 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_2
Xpfd ref fb up upb dn dnb pherr vdd 0 pfd

* polarity table: inc = dn (source), dec = up (sink)
Xcp dn dnb up upb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vcp vdd 0 cp

* ammeter between the pump and the filter: i(vq) > 0 is charge into vctl
Vq vcp vctl 0
Xlpf vctl vdd 0 lpf
Xarb ref fb q vdd 0 arb

* vctl starts at vmid (from the dc part): no precharge release kick in the measured cycles
.param vstart=0.55
.ic v(vctl)={vstart} v(vcp)={vstart}

.control

* hold the values that later analyses use
* A vector made before the first analysis lives in the constants plot, which every later plot sees.
let vd = @vdd[dc]
let vh = vd / 2
let k = 0
let src = vector(5)
let snk = 0
let idle = 0
let isnk_ua = 0
let rises = 0
let runs = 0
let vmid_dc = 0
let guess = 0
let nominal = 0
let offset = 0
let pass = 0
let skew = vector(3)
let charge = vector(3)
let spe = vector(3)

* measure the source current at codes 0, 8, 16, 24, 31, and the sink and idle pump at 16
foreach code 00 08 16 24 31
  foreach bit 0 1 2 3 4
    let level = vd * (floor($code / 2^$bit) % 2)
    alter vt$bit dc = $&level
  end
  alter vinc dc = $&vd
  alter vincb dc = 0
  op
  let src[k] = i(vam)
  alter vinc dc = 0
  alter vincb dc = $&vd
  if $code eq 16
    alter vdec dc = $&vd
    alter vdecb dc = 0
    op
    let snk = i(vam)
    let vmid_dc = v(vmiddc)
    alter vdec dc = 0
    alter vdecb dc = $&vd
    op
    let idle = i(vam)
  end
  let k = k + 1
end

* print the currents less the idle pump's
let k = 0
foreach code 00 08 16 24 31
  let value = (src[k] - idle) * 1e6
  echo "isrc_t{$code}_ua = $&value"
  let src[k] = value
  let k = k + 1
end
let isnk_ua = -(snk - idle) * 1e6
let ileak_na = idle * 1e9
let updown_mismatch_pct = 100 * (src[2] / isnk_ua - 1)
let trim_step_pct = 100 * (src[4] - src[0]) / 31 / src[2]
let trim_range_pct = 100 * (src[0] / src[2] - 1)
let trim_range_hi_pct = 100 * (src[4] / src[2] - 1)
let rises = (src[1] gt src[0]) * (src[2] gt src[1]) * (src[3] gt src[2]) * (src[4] gt src[3])
echo "isnk_ua = $&isnk_ua"
echo "vmid_v = $&vmid_dc"
echo "ileak_na = $&ileak_na"
echo "updown_mismatch_pct = $&updown_mismatch_pct"
echo "trim_step_pct = $&trim_step_pct"
echo "trim_range_pct = $&trim_range_pct"
echo "trim_range_hi_pct = $&trim_range_hi_pct"
echo "isrc_rises_with_code = $&rises"
if rises eq 0
  echo "source current does not rise with the trim code"
end

* find the zero-charge skew for trim codes 8, 16, 24
* Interpolate to zero charge only, because the pump's pin capacitance scales the measured
* charge by the same factor at every skew, so only its zero is the pump's own.
alterparam vstart = $&vmid_dc
reset
save ref fb q vq#branch

* Tighten reltol, because a balance point rests on a net charge of a few hundredths of a fC. At the
* default reltol spe_t16_ps read -13.5 / -9.4 / 1.7 ps (tt / ss / ff) instead of 2.5 / 5.4 / 4.9 ps,
* and the other balance points moved by 1.9 to 12.0 ps.
option reltol=1e-4
let k = 0
foreach code 08 16 24
  foreach bit 0 1 2 3 4
    let level = vd * (floor($code / 2^$bit) % 2)
    alter vt$bit dc = $&level
  end

  * guess from the DC ratio and a 300 ps reset pulse, then step 20 ps either side
  let guess = -300 * (isnk_ua / src[k + 1] - 1)
  let pass = 0
  while pass lt 3
    if pass eq 0
      let nominal = guess - 20
    end
    if pass eq 1
      let nominal = guess + 20
    end
    * aim the third run at the secant's zero, less the clock buffers' offset of the second
    if pass eq 2
      if charge[1] eq charge[0]
        echo "Error: trim $code, charge does not change with skew"
      end
      let nominal = skew[0] - charge[0] * (skew[1] - skew[0]) / (charge[1] - charge[0]) - offset
    end
    let delay = 19.8n + nominal * 1p
    alter @vfb[pulse] = [ 0 $&vd $&delay 100p 100p 9.9n 20n ]
    tran 10p 130n 0 50p
    rusage tranpoints accept rejected traniter
    let runs = runs + 1

    * measure the mean fb - ref skew over reference edges 2 to 6
    let sum = 0
    foreach edge 2 3 4 5 6
      meas tran ref_edge when v(ref)=$&vh rise=$edge > /dev/null
      meas tran fb_edge when v(fb)=$&vh rise=$edge > /dev/null
      if abs(fb_edge - ref_edge) gt 10n
        echo "Error: trim $code, fb edge $edge is not paired with a ref edge"
      end
      let sum = sum + fb_edge - ref_edge
      if $edge eq 2
        let first = ref_edge - 10n
      end
    end
    let last = ref_edge - 10n

    * integrate the charge into vctl over whole cycles, half a period away from the edges
    meas tran cycles_charge integ i(vq) from=$&first to=$&last > /dev/null
    meas tran arb_end find v(q) at=130n > /dev/null
    let skew[pass] = sum / 5 * 1e12
    let charge[pass] = cycles_charge / 4
    let skew_now = skew[pass]
    let charge_now = charge[pass] * 1e15
    echo "trim $code, run $&pass: nominal $&nominal ps, skew $&skew_now ps, charge $&charge_now fC"
    let offset = skew[pass] - nominal
    let pass = pass + 1
  end

  * interpolate zero charge from the run nearest it and the nearest run across zero
  * The third run can land within 2 ps of the second, and then the charge's noise of a few
  * hundredths of a fC sets their slope. So the pair brackets zero where it can, and only
  * runs that all lie on one side extrapolate from the two nearest.
  let near1 = 0
  foreach other 1 2
    if abs(charge[$other]) lt abs(charge[near1])
      let near1 = $other
    end
  end
  let near2 = -1
  foreach other 0 1 2
    if $other ne near1
      if near2 lt 0
        let near2 = $other
      else
        let across = (charge[$other] * charge[near1]) lt 0
        let across_before = (charge[near2] * charge[near1]) lt 0
        let closer = abs(charge[$other]) lt abs(charge[near2])
        if (across gt across_before) + (across eq across_before) * closer gt 0
          let near2 = $other
        end
      end
    end
  end
  let x1 = skew[near1]
  let x2 = skew[near2]
  let q1 = charge[near1]
  let q2 = charge[near2]
  if q2 eq q1
    echo "Error: trim $code, no slope at the balance point"
  end
  let spe[k] = x1 - q1 * (x2 - x1) / (q2 - q1)
  let spe_ps = spe[k]
  let qnet_fc = charge[2] * 1e15
  let skew_ps = skew[2]
  let slope = (q2 - q1) / (x2 - x1) * 1e15
  let arb_q = floor(arb_end / vd + 0.5)
  echo "spe_t{$code}_ps = $&spe_ps"
  echo "qnet_bal_t{$code}_fc = $&qnet_fc"
  echo "skew_bal_t{$code}_ps = $&skew_ps"
  echo "dq_dskew_t{$code}_fc_per_ps = $&slope"
  echo "arb_q_t{$code} = $&arb_q"
  let k = k + 1
end

let ok = (spe[0] lt spe[1]) * (spe[1] lt spe[2]) * rises
echo "trim_direction_ok = $&ok"
echo "tran_runs = $&runs"
.endc
.end
