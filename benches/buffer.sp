* Buffer bench

* supplies
Vvss vss 0 0
Vsup vdd 0 {vdd} $ ring, bias, divider, dummy buffer
Vbuf vddb 0 {vdd} $ the main buffer's own supply, for its power

* control from a source through a resistor, with the filter's C2 side (the filter returns to vdd)
Vctl vc 0 0.55
Rctl vc vctl 10k
Cctl vctl vdd 1p

* bias, ring, both buffers and the divider
* Keep the transistors in this order. A seed draws its mismatch in instance order, so a reordered
* deck gives other samples than earlier runs of the same seed.
Ren en vdd 1
* Tie ICPSCALE to 0: the buffers do not use iu.
xbias en vss vss vss vss iu ibuf vmid vdd vss bias
XMiu iu iu vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stands for the pump's diode that terminates iu
xring vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss ring
xbuf o1p o1n ibuf out outd vddb vss buf
xbufq o2p o2n ibuf outq outdq vdd vss buf
xdiv outd n0 n1 n2 n3 n4 rstb fb vdd vss div

* loads
Cout out vss 200f $ the converter's clock input
Coutq outq vss 200f $ the dummy's output carries the same load
Coutdq outdq vss 20f $ a divider-sized load on the dummy's outd
Cfb fb vss 5f $ the divider output's wire

* divider reset, released at 2 ns
Vrst rs 0 pwl(0 0 2n 0 2.05n {vdd})
Rrst rs rstb 1k

* code bits through 1 ohm, since the logic's kit buffers come with the logic
* The band bits sit on sources of their own, so that the search can set them.
Vb0 ab0 0 0
Rb0 ab0 b0 1
Vb1 ab1 0 0
Rb1 ab1 b1 1
Vb2 ab2 0 0
Rb2 ab2 b2 1
Vb3 ab3 0 0
Rb3 ab3 b3 1

* divider ratio 16, the ratio at 800 MHz (its load on outd does not depend on N)
Rn0 n0 vss 1
Rn1 n1 vss 1
Rn2 n2 vss 1
Rn3 n3 vss 1
Rn4 n4 vdd 1

* the divider's static flops start in a set state: they are bistable, and with some mismatch
* samples at ff neither gmin nor source stepping found an operating point without it
.ic v(xdiv.m)=0 v(xdiv.s)={vdd} v(xdiv.J2m)=0 v(xdiv.j2b)={vdd} v(xdiv.J3m)=0 v(xdiv.j3)={vdd}
+ v(xdiv.J4m)=0 v(xdiv.j4b)={vdd} v(xdiv.S4m)=0 v(xdiv.s4b)={vdd} v(xdiv.S2m)=0 v(xdiv.s2b)={vdd}
+ v(xdiv.SOm)=0 v(xdiv.ob)={vdd} v(xdiv.SSm)=0 v(xdiv.sb)={vdd}

* the kick below starts the ring: a symmetric two-stage ring may never start in a noiseless run
.ic v(o1p)={0.9 * vdd} v(o1n)={0.4 * vdd}

.control

* hold the search's values
* A vector made before the first analysis lives in the constants plot, which every later plot sees.
let vd = @vsup[dc]
let vh = vd / 2
let target = 800e6
let start = 0.55
let runs = 0
let f_try = 0
let f_band0 = 0
let f_band8 = 0
let band = 0
let attempt = 0
let tuning = 0
let points = 0
let volts = vector(9)
let freqs = vector(9)
let best = 0
let share = 0
let try_vctl = 0
let step = 0
let slope = 0
let repeat = 0
let k = 0
let neighbour = 0
let vctl_v = 0
let f_found = 0

* keep only the vectors that the measures read
save o1p o1n out outd vbuf#branch

* run band 0 and band 8 at the bias block's nominal vmid, 50 steps a ring cycle at 800 MHz
foreach try_band 0 8
  let runs = runs + 1
  foreach bit 0 1 2 3
    let level = vd * (floor($try_band / 2^$bit) % 2)
    alter vb$bit dc = $&level
  end
  alter vctl dc = $&start
  tran 25p 10.25n 0 25p
  rusage tranpoints accept rejected traniter

  * measure the ring's frequency from o1p - o1n after 1.5 ns, settled from the kick on
  let ring_diff = v(o1p) - v(o1n)
  let count = 0
  let ring_rise = 0
  while ring_rise ge 0
    let ring_rise = -1
    let index = count + 1
    meas tran ring_rise when ring_diff=0 rise=$&index from=1.5n > /dev/null
    if ring_rise ge 0
      if count eq 0
        let first = ring_rise
      end
      let last = ring_rise
      let count = count + 1
    end
  end
  if count lt 3
    echo "Error: band $try_band, $&count ring edges after 1.5 ns; at least 3 needed"
  end
  let f_try = (count - 1) / (last - first)
  let f_mhz = f_try / 1e6
  echo "search: band $try_band, vctl $&start V, $&f_mhz MHz"
  if $try_band eq 0
    let f_band0 = f_try
  else
    let f_band8 = f_try
  end
end

* interpolate the band between bands 0 and 8 at vmid
* 1/f is close to linear in the binary-weighted code.
if f_band0 le f_band8
  echo "Error: band 8 is not slower than band 0"
end
let share = (1 / target - 1 / f_band0) / (1 / f_band8 - 1 / f_band0)
let band = floor(8 * share + 0.5)
if band lt 0
  let band = 0
end
if band gt 15
  let band = 15
end

* tune vctl in the band, and in its neighbour toward 800 MHz if 1 % is not reached
* The secant runs on ln f against vctl (vctl raised: slower), from vmid; its first step takes
* the ring's nominal gain of -0.6 /V, and the search stops within 0.5 % of 800 MHz.
let attempt = 0
while attempt lt 2
  foreach bit 0 1 2 3
    let level = vd * (floor(band / 2^$bit) % 2)
    alter vb$bit dc = $&level
  end
  let points = 0
  let tuning = 1
  while tuning gt 0
    if points eq 0
      let try_vctl = start
    end
    if points eq 1
      let step = ln(target / freqs[0]) / (-0.6)
      if step gt 0.3
        let step = 0.3
      end
      if step lt -0.3
        let step = -0.3
      end
      let try_vctl = start + step
    end
    if points ge 2
      let slope = (ln(freqs[points - 1]) - ln(freqs[points - 2])) / (volts[points - 1] - volts[points - 2])
      if slope ge 0
        echo "Error: band $&band, f does not fall with vctl"
        let tuning = 0
      end
      let try_vctl = volts[points - 1] + ln(target / freqs[points - 1]) / slope
      if try_vctl lt 0
        let try_vctl = 0
      end
      if try_vctl gt vd
        let try_vctl = vd
      end
      * stop at a point already run: clamped at a rail, 800 MHz is out of this band's reach
      let repeat = 0
      let k = 0
      while k lt points
        let repeat = repeat + (abs(try_vctl - volts[k]) lt 1e-4)
        let k = k + 1
      end
      if repeat gt 0
        let tuning = 0
      end
    end

    if tuning gt 0
      * reuse the scan's runs at vmid in bands 0 and 8
      if (points eq 0) * (band eq 0) gt 0
        let f_try = f_band0
      else
        if (points eq 0) * (band eq 8) gt 0
          let f_try = f_band8
        else
          let runs = runs + 1
          if runs gt 9
            echo "Error: the search needs more than 9 runs"
          end
          alter vctl dc = $&try_vctl
          tran 25p 10.25n 0 25p
          rusage tranpoints accept rejected traniter

          * measure the ring's frequency from o1p - o1n after 1.5 ns
          let ring_diff = v(o1p) - v(o1n)
          let count = 0
          let ring_rise = 0
          while ring_rise ge 0
            let ring_rise = -1
            let index = count + 1
            meas tran ring_rise when ring_diff=0 rise=$&index from=1.5n > /dev/null
            if ring_rise ge 0
              if count eq 0
                let first = ring_rise
              end
              let last = ring_rise
              let count = count + 1
            end
          end
          if count lt 3
            echo "Error: band $&band, $&count ring edges after 1.5 ns; at least 3 needed"
          end
          let f_try = (count - 1) / (last - first)
          let f_mhz = f_try / 1e6
          echo "search: band $&band, vctl $&try_vctl V, $&f_mhz MHz"
        end
      end
      let volts[points] = try_vctl
      let freqs[points] = f_try
      let points = points + 1
      if abs(f_try / target - 1) lt 5e-3
        let tuning = 0
      end
      if (points ge 2) * (runs ge 8) gt 0
        let tuning = 0
      end
    end
  end

  * take the point nearest 800 MHz
  let best = 0
  let k = 1
  while k lt points
    if abs(ln(freqs[k] / target)) lt abs(ln(freqs[best] / target))
      let best = k
    end
    let k = k + 1
  end
  let vctl_v = volts[best]
  let f_found = freqs[best]

  * try the neighbour toward 800 MHz
  let attempt = attempt + 1
  if abs(f_found / target - 1) gt 0.01
    let neighbour = band + 1
    if f_found lt target
      let neighbour = band - 1
    end
    if (attempt eq 1) * (neighbour ge 0) * (neighbour le 15) gt 0
      let band = neighbour
    else
      let attempt = 2
    end
  else
    let attempt = 2
  end
end
if abs(f_found / target - 1) gt 0.01
  let f_mhz = f_found / 1e6
  echo "Error: no vctl in band $&band gives 800 MHz (best $&f_mhz MHz at $&vctl_v V)"
end

* run the final deck at 100 steps a ring cycle
* At 50 steps a cycle duty_pct moved by 0.03 to 0.07 and duty_outd_pct by 0.2 (tt, samples 1 and 2).
foreach bit 0 1 2 3
  let level = vd * (floor(band / 2^$bit) % 2)
  alter vb$bit dc = $&level
end
alter vctl dc = $&vctl_v
tran 12.5p 24.875n 0 12.5p
rusage tranpoints accept rejected traniter
let runs = runs + 1

* measure duty over whole periods after 8 ns
* The buffer's coupling (RF*CC about 3 ns) has settled to 0.05 % of duty by then.
let which = 0
foreach node out outd
  let count = 0
  let high = 0
  let clock_rise = 0
  while clock_rise ge 0
    let clock_rise = -1
    let index = count + 1
    meas tran clock_rise when v($node)=$&vh rise=$&index from=8n > /dev/null
    if clock_rise ge 0
      if count eq 0
        let first = clock_rise
      else
        meas tran clock_fall when v($node)=$&vh fall=1 from=$&last > /dev/null
        if clock_fall ge clock_rise
          echo "Error: no falling edge of $node between rising edges at $&last and $&clock_rise s"
        end
        let high = high + (clock_fall - last) / (clock_rise - last)
      end
      let last = clock_rise
      let count = count + 1
    end
  end
  if count lt 13
    echo "Error: $&count rising edges of $node after 8 ns; 13 needed"
  end
  let duty = high / (count - 1) * 100
  if which eq 0
    echo "duty_pct = $&duty"
    let f_mhz = (count - 1) / (last - first) / 1e6
    let periods = count - 1
    meas tran buffer_charge integ i(vbuf) from=$&first to=$&last > /dev/null
    let power_mw = -vd * buffer_charge / (last - first) * 1e3
  else
    echo "duty_outd_pct = $&duty"
  end
  let which = which + 1
end

echo "f_mhz = $&f_mhz"
echo "band = $&band"
echo "vctl_v = $&vctl_v"
echo "buf_power_800_mw = $&power_mw"
echo "periods = $&periods"
echo "runs = $&runs"
.endc
.end
