# Sampling-clock PLL, SKY130: datasheet

The PLL turns a 50 MHz reference into the sampling clock of a 1.8 V SKY130 data converter, 650 MHz
nominal and programmable from 500 to 800 MHz in 50 MHz steps (N = 10 to 16). It is an integer-N
charge-pump loop around a two-stage differential ring with no tail source, tuned by the PMOS
triode loads of its cells on the control voltage vctl and banded by 16 codes of switched MIM
capacitors. Kvco is negative: a higher vctl slows the ring. The pump's current is N times a unit
current Iu. Iu is a constant share, copied from a reference current set by a resistor, less a
share of a PTAT cell, so it falls with temperature while the ring's gain rises. A process step
(ICPSCALE), which you set once at the production test, sets how much of the PTAT share is taken
out. The pump's up (source) current carries a 5-bit trim that a bang-bang arbiter and the control
logic set after lock. The control logic `pll_ctrl` runs at the reference. It starts the loop,
searches the band by counting the divider's output, trims the pump, reports lock and its loss,
and watches for a lost reference.

```
 ref 50 MHz ──┬──────────────► PFD ──up/dn──► CP ──vctl──┬── LPF (R, C1, C2 to vdd)
              │                 ▲  │       Icp = N·Iu    │
              │                 │  pherr   up trim t[4:0]│
              │                 │          pre: vctl=vmid└──► RING ──o1p/o1n──► BUF ──► clk_out
              │                 │          clamps            b[3:0]   o2p/o2n──► BUF (dummy)
              │                fb ◄──────── DIV ÷N (TSPC) ◄───────────── outd ──┘
              └──► ARB (samples fb at ref) ── early
 BIAS: Iu (constant less PTAT, over res_high_po; ICPSCALE sc[3:0]), ibuf, vmid (buffered)
 LOGIC pll_ctrl (clocked by ref; fb, pherr, early in): sequencer, band search, lock,
       trim, reference watchdog, registers ──► b[3:0], n[4:0], t[4:0], pre, en, rstb
       (through one kit buffer cell each), icp_scale ──► sc[3:0] (static)
```

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.8 | 1.89 | V |
| junction temperature | -40 | 27 | 125 | C |
| reference frequency | | 50 | | MHz |
| N | 10 | 13 | 16 | |
| output frequency (N x 50 MHz) | 500 | 650 | 800 | MHz |
| load on clk_out (the converter's clock input) | | 200 | | fF |

Hold rst_n low until vdd is within its range. The logic's bias wait counts from the release of
rst_n, and a release at the start of a supply ramp leaves vctl far from vmid at the band search's
first count (failure note PU-1).

The corners of the sign-off are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistance and
capacitance) and ff (1.89 V, -40 C, low resistance and capacitance). The oscillator rows also hold
both temperature ends of each corner, and so do the bandwidth and phase-margin rows of the bench
model_temp.

## Pins

| pin | direction | function |
|---|---|---|
| ref | in | 50 MHz reference, also the logic's clock |
| rst_n | in | asynchronous reset of the logic, active low; the reference must run while it is held |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write, sampled on ref's rising edge |
| reg_rdata[7:0] | out | the register at reg_addr |
| cfg_n[4:0], cfg_band[3:0], cfg_trim[4:0], cfg_mode[3:0] | in | straps loaded under reset: N, band preset, trim preset and {trim_en, start_in_acquire, start, enable} |
| clk_out | out | sampling clock, CMOS, 500 to 800 MHz |
| lock | out | lock |
| ref_lost | out | reference lost (from the divider's clock domain) |
| vdd, vss | supply | 1.8 V and ground |

Inside the IP the logic drives the band, trim, N, pre, en and divider-reset codes to the analog
top through one kit buffer each and the ICPSCALE register to the bias block's sc pins (static;
the benches tie those pins to the process's code instead of running them from the logic), and
reads the divider output fb, the PFD's phase flag pherr and
the arbiter's decision early.

## Registers

| address | name | bits | access | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable [1] start [2] start_in_acquire [3] trim_en [4] band_ovr [5] trim_ovr | read/write | reset value cfg_mode, overrides 0 |
| 1 | NDIV | [4:0] N | read/write | 10 to 16; another value sets the error bit and changes nothing; a new N restarts at band search |
| 2 | BAND | [3:0] | write preset, read code | with band_ovr the band follows the preset, with no search |
| 3 | TRIM | [4:0] | write preset, read code | the code until the trim starts, and always with trim_ovr; the search itself starts at 16 |
| 4 | STATUS | [0] lock [1] loss of lock [2] reference lost [3] cal done [4] band fail [5] trim fail [6] busy [7] register error | read, write 1 to clear [1] [2] [7] | an event in the same cycle wins over the clear; cal done and trim fail clear when lock falls |
| 5 | COUNT | [7:0] | read | divider count of the last search or lock window |
| 6 | ICPSCALE | [3:0] | read/write | pump-current scale, the process step: shorts segments of the bias block's Rp; reset 0; load it from the production test before start |
| 7 to 15 | reserved | | | a write sets the error bit and changes nothing |

You bring the PLL up by writing the stored ICPSCALE code, writing N to NDIV, setting enable and
start in CTRL, and polling STATUS until lock is set. At the production test (27 C, 1.8 V) you find
the code once: lock at every N from 10 to 16 without the trim, add up the seven BAND readings, and
write the code of the table below (`pll_process_step` in `sw/`). The logic then searches
the band, locks, and trims the pump. The C driver in `sw/` does this against the loop model (see
"C bring-up" in the block guide).

<!-- icpscale: generated by scripts/datasheet.py -->

Generated by scripts/datasheet.py from pll_icpscale_for_band_sum (sw/pll_driver.c) and
benches/icpscale.txt, whose sums the pstep bench measured on the schematic with the ring
extracted (`make icpscale`).

| band sum | ICPSCALE | sums on transistors (pstep bench) |
|---|---|---|
| 0 to 37 | 0 | 19 (ss), 25 (ss_rc_low), 30 (tt), 34 (ff_rc_high) |
| 38 to 105 | 2 | 43 (ff) |

<!-- icpscale: end -->

With trim_en set, the trim starts once lock is set and finds the pump's source trim by
successive approximation, one bit a vote from the most significant. Each vote is the
arbiter's majority over 16 reference cycles, after the loop has settled for 16 to 48 cycles
at the trial code. The search ends after five votes with cal done and the code up to about
one below the null, or earlier with cal done on a tied vote, which lies at the null. trim fail
is set when the null lies beyond an end stop, and the code then stays at 0 or 31. Poll STATUS
until cal done or trim fail is set. Lock stays set throughout.

## Characteristics

Every row of the specification (configuration pll) and of the drawn ring core's own
configuration (ring), with its limit and the worst figure over the corners, temperatures and
mismatch samples that the row holds. Source: schematic = transistors with junction areas;
extracted = a drawn cell's extracted netlist (capacitance only), named where the bench's other
cells are schematics; model = the loop model and budget fed by that corner's block simulations.
Random jitter and phase noise are estimates from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in transient.

<!-- rows: generated by scripts/datasheet.py -->

Generated by scripts/datasheet.py from `.ci/run on a clean clone of commit 883b376, 2026-12-24`.

| configuration | row | what it holds | limit | worst | where | source | status |
|---|---|---|---|---|---|---|---|
| pll | range_low | lowest frequency reached, slowest band, control at its slow end | ≤ 500 MHz | 377 MHz | ff temp=-40 | schematic, ring extracted | met |
| pll | range_high | highest frequency reached, fastest band, control at its fast end | ≥ 800 MHz | 803.7 MHz | ss temp=125 | schematic, ring extracted | met |
| pll | band_overlap | least overlap between adjacent bands across 500 to 800 MHz | ≥ 5 % | 7.67 % | ff temp=125 | schematic, ring extracted | met |
| pll | divider_speed | miscounted output periods over N = 10 to 16, ring in its fastest band with the control at its clamp | ≤ 0 edges | 0 edges | tt | schematic, ring extracted | met |
| pll | ref_spur | reference spur after trim, from control ripple and oscillator gain | ≤ -35 dBc | -86.07 dBc | ss sample 7 | schematic of PFD, pump, filter, bias and arbiter, bench oscillator, trim code from the model's search | met |
| pll | static_phase_error | magnitude of the static phase error after trim, under mismatch | ≤ 100 ps | 14.86 ps | tt sample 1 | schematic of PFD, pump, filter, bias and arbiter, bench oscillator, trim code from the model's search | met |
| pll | duty_cycle | output duty cycle at 800 MHz, under mismatch | ≥ 47 and ≤ 53 % | 49.11 % | ff sample 9 | schematic, ring extracted | met |
| pll | bandwidth_min | smallest closed-loop -3 dB bandwidth, reference to output, sampling delay included, over every N | ≥ 1.2 MHz | 1.61 MHz | ff | model, ring extracted | met |
| pll | bandwidth_max | largest closed-loop -3 dB bandwidth, reference to output, sampling delay included, over every N | ≤ 3 MHz | 2.81 MHz | ff | model, ring extracted | met |
| pll | phase_margin | smallest phase margin over every N, sampling delay included | ≥ 50 deg | 54.77 deg | ss | model, ring extracted | met |
| pll | jitter | integrated jitter, 10 kHz to 25 MHz, worst N; an estimate from simulated sensitivities and device noise | ≤ 12 ps | 4.633 ps | ss | model, ring extracted | met |
| pll | jitter_stretch | integrated jitter, stretch goal | ≤ 10 ps | 4.633 ps | ss | model, ring extracted | met (stretch, gates nothing) |
| pll | lock_time | power-up to lock (count on target and phase held, as loop.locked), band search included, trim codes preset, worst N | ≤ 20 us | 12.86 us | ss | model, ring extracted | met |
| pll | pn_crosscheck | magnitude of the difference in ring phase noise at 1 MHz between the correlation model and the impulse-sensitivity estimate | ≤ 6 dB | — | — | model, ring extracted | no figure; pending: the correlation model refuses this ring's lock points (theta 1.656 tt, 1.687 ss, 1.529 ff with the extracted ring core, signoff sim of the model bench at each corner; 1.78, 1.79, 1.60 with the ring's schematic in .ci/run of commit fb663d8: the strong LVT cross pair and a swing of only 1.6 Vbk), so no difference can be formed; attempt 1 (scratch variants): a standard-Vt cross pair (variant A5) gives theta 0.68 to 0.82 and a difference of 0.1 to 4.2 dB, but moves Kvco to -349..-521 MHz/V and the N = 16 bandwidth to 3.75 MHz at ss; not tried again on the extracted core; attempt 2 (scratch variants v1 to v29, failure notes): a standard-Vt cross pair with a standard-Vt diode load of the pair's own length, v25, gives theta 0.72 to 0.88 with Sc > 0 at tt, ss and ff and at -40 and 125 C of each, and the model bench on the schematic ring meets the row at 0.98 / 4.25 / 0.97 dB (tt / ss / ff), but its Kvco rises 1.2x from -40 to 125 C where the present ring's falls 1.5x to 1.9x, so with the PTAT pump bandwidth_max reads 3.10 MHz at ss and the temperature ends fall outside 1.2 to 3 MHz; not landed; attempt 3 (scratch, failure notes): with v25 and an Iu that is a constant share less a PTAT share (Iu·R falling 1.35x from -40 to 125 C at tt) and the ICPSCALE codes ss 2, tt 3, ff 6, the model bench on the schematic ring meets the row at 0.98 / 4.25 / 1.02 dB and bandwidth and phase margin at all nine corner and temperature points (least 1.270 MHz at ff, 125 C, 2.770 MHz at ss, -40 C, 55.4 deg); not landed: the ring's layout, the ICPSCALE steps of the driver and tests, and the benches that start from the loop bench's lock points must follow |
| pll | lock_tt | transistor loop reaches and holds lock at the typical corner | ≥ 1  | 1 | tt | settling run (ring, buffers and divider fitted stand-ins) and ten transistor cycles (ring extracted) | met |
| pll | lock | transistor loop reaches and holds lock at every corner | ≥ 1  | 1 | ff | settling run (ring, buffers and divider fitted stand-ins) and ten transistor cycles (ring extracted) | met |
| pll | power | supply power of the locked loop at 650 MHz | ≤ 20 mW | 6.516 mW | tt | ten transistor cycles (ring extracted) | met |
| pll | model_match | model against transistors: phase-step response, largest deviation as a share of the step | ≤ 20 % | 4.41 % | ff | model against ten transistor cycles (ring extracted) | met |
| pll | logic_bench | self-checking bench around the loop model, calibration failure case included | ≤ 0  | 0 | tt | logic around the model | met |
| pll | logic_reset | outputs unknown after reset in Icarus | ≤ 0  | 0 | tt | logic in Icarus | met |
| pll | flow_routed | routing and antenna violations after the stock OpenROAD flow | ≤ 0  | 0 | tt | logic through the stock OpenROAD flow | met |
| pll | flow_setup | worst setup slack at slow and fast corners, 5% derate | ≥ 0 ns | 0.248 ns | tt | logic through the stock OpenROAD flow | met |
| pll | flow_hold | worst hold slack at slow and fast corners, 5% derate | ≥ 0 ns | 0.196 ns | tt | logic through the stock OpenROAD flow | met |
| pll | bandwidth_min_temp (project's own row) | smallest closed-loop bandwidth over every N, at -40 and 125 C of each corner | ≥ 1.2 MHz | 1.233 MHz | ff temp=125 | model, ring extracted | met |
| pll | bandwidth_max_temp (project's own row) | largest closed-loop bandwidth over every N, at -40 and 125 C of each corner | ≤ 3 MHz | 2.81 MHz | ff temp=-40 | model, ring extracted | met |
| pll | phase_margin_temp (project's own row) | smallest phase margin over every N, at -40 and 125 C of each corner | ≥ 50 deg | 54.77 deg | ss temp=125 | model, ring extracted | met |
| pll | icpscale_table (project's own row) | the ICPSCALE code of each process, from its test band sum, is the one the benches use | ≥ 1  | 1 | ff | schematic, ring extracted | met |
| pll | ring_runs_at_vdd_slowest (project's own row) | ring oscillates with full swing at vctl = vdd, slowest band (reference-loss case) | ≥ 1  | 1 | ff temp=-40 | schematic, ring extracted | met |
| pll | ring_runs_at_vdd_fastest (project's own row) | ring oscillates with full swing at vctl = vdd, fastest band (reference-loss case) | ≥ 1  | 1 | ff temp=-40 | schematic, ring extracted | met |
| pll | divider_speed_125 (project's own row) | every N = 10 to 16 counted right from the ring's recorded waveform at 1.25 times its clock at the clamp | ≥ 1  | — | — | — | no figure; pending: the divider bench runs this case only with DIV_CASE_125=1, because it adds about half the bench's time and CI misses its time aim (R4-2), so CI gives no value; met outside CI with the estimated wire loads of the divider, pump and bias cells: div_ok_125 = 1 at 1457.38 / 1061.60 / 1894.69 MHz, tt / ss / ff, every N counted right (DIV_CASE_125=1 signoff sim -j 1 signoff/pll.toml div --corner tt, ss, ff) |
| pll | trim_direction (project's own row) | source current and zero-charge phase move with the trim code as the polarity table says | ≥ 1  | 1 | ff | schematic | met |
| pll | vmid_regulation (project's own row) | largest change of vmid for +-120 uA of load | ≤ 10 mV | 4.404 mV | ss | schematic | met |
| pll | pfd_reset_pulse (project's own row) | PFD reset pulse with ref and fb aligned | ≤ 400 ps | 363.5 ps | ss | schematic | met |
| pll | pfd_min_pulse (project's own row) | shortest up or dn pulse (no dead zone) | ≥ 150 ps | 164.3 ps | ff | schematic | met |
| pll | arbiter_offset (project's own row) | arbiter decision point against the PFD's balance point | ≥ -30 and ≤ 30 ps | 18.9 ps | ss | schematic | met |
| pll | clamp_margin (project's own row) | smallest distance of a lock point's vctl to either clamp's onset (1 uA), over every N and every band the search can end on | ≥ 40 mV | 49.01 mV | ss | model, ring extracted | met |
| ring | core_range_high | extracted ring core alone, fastest band, vctl at the control window's fast end (0.30 V), each output loaded by a replica of its buffer's input | ≥ 800 MHz | 821.8 MHz | ss temp=125 | extracted | met |

<!-- rows: end -->

## Open items

Rows not yet met and parts not yet built stay in this list until they are done.

<!-- pending: generated by scripts/datasheet.py -->

Generated by scripts/datasheet.py from signoff/pending.

| item | reason |
|---|---|
| pll:spec:pn_crosscheck | the correlation model refuses this ring's lock points (theta 1.656 tt, 1.687 ss, 1.529 ff with the extracted ring core, signoff sim of the model bench at each corner; 1.78, 1.79, 1.60 with the ring's schematic in .ci/run of commit fb663d8: the strong LVT cross pair and a swing of only 1.6 Vbk), so no difference can be formed; attempt 1 (scratch variants): a standard-Vt cross pair (variant A5) gives theta 0.68 to 0.82 and a difference of 0.1 to 4.2 dB, but moves Kvco to -349..-521 MHz/V and the N = 16 bandwidth to 3.75 MHz at ss; not tried again on the extracted core; attempt 2 (scratch variants v1 to v29, failure notes): a standard-Vt cross pair with a standard-Vt diode load of the pair's own length, v25, gives theta 0.72 to 0.88 with Sc > 0 at tt, ss and ff and at -40 and 125 C of each, and the model bench on the schematic ring meets the row at 0.98 / 4.25 / 0.97 dB (tt / ss / ff), but its Kvco rises 1.2x from -40 to 125 C where the present ring's falls 1.5x to 1.9x, so with the PTAT pump bandwidth_max reads 3.10 MHz at ss and the temperature ends fall outside 1.2 to 3 MHz; not landed; attempt 3 (scratch, failure notes): with v25 and an Iu that is a constant share less a PTAT share (Iu·R falling 1.35x from -40 to 125 C at tt) and the ICPSCALE codes ss 2, tt 3, ff 6, the model bench on the schematic ring meets the row at 0.98 / 4.25 / 1.02 dB and bandwidth and phase margin at all nine corner and temperature points (least 1.270 MHz at ff, 125 C, 2.770 MHz at ss, -40 C, 55.4 deg); not landed: the ring's layout, the ICPSCALE steps of the driver and tests, and the benches that start from the loop bench's lock points must follow |
| pump-iu-line | each change of the pump's N code loads the 1.5 uA iu line with about 3.4 pF of sink gates, which recovers over microseconds; an N change restarts the band search under pre = 1, which rides over it; the benches that start from preset codes now hold them through the co-simulation's start (benches/cosim.py), and the pump bench's CI form holds N = 13 through every run, so no bench changes N while the pump runs; the pump itself is not mended |
| ci-time | CI misses its 30-minute aim and its 200 core-minutes: the clean-clone .ci/run of commit 883b376 took 2629 s on 8 cores and 242 core-minutes, faults and the pump bench's 30 samples included (signoff run signoff/pll.toml 2626 s: the rows 1962 s, then the three faults 664 s; make test ran beside them); the loop took 690 / 687 / 958 s at tt / ss / ff (aim 600 s), the oscillator 339 to 684 s a point (aim 240 s), the model 305 to 365 s (aim 300 s), model_temp 187 to 247 s a point, the divider 237 to 253 s a corner (aim 240 s) and the pump bench 85 to 125 s a sample (aim 90 s); the runs of commits 8586957 and 718f31d, with the same benches but for the load on vctl, took 3170 s and 304 core-minutes and 2708 s and 255 core-minutes, so the machine's own speed moves the totals by about a fifth; the run of commit 4a3ed84, before R4-2's changes and without the pump bench in CI, took 3364 s and 272 core-minutes (failure notes LB-20, MB-12, O-6, D-10) |
| loop-bench-time | the loop bench misses its aim of 10 minutes a corner (R4-2): 690 / 687 / 958 s at tt / ss / ff in the clean-clone .ci/run of commit 883b376, 895 / 902 / 1211 s in that of commit 8586957 and 748 / 757 / 1051 s in that of commit 718f31d; the settling run holds about 49000 time steps until the logic's lock has held for 10 cycles (failure note LB-20) |
| power-up-run | DR-10's transistor power-up with a 10 us supply ramp (make powerup, ss 125 C and ff -40 C, ring extracted) misses with rst_n released at the ramp's start: the 200-cycle bias wait counts from rst_n, so the first count ends 5 us in, at 0.855 / 0.945 V, with vctl 375 / 414 mV above vmid and a count of 0 against 1.97 / 4.34 from the ring (failure note PU-1); with rst_n held until the ramp ends vctl is within 0.5 mV of vmid and the count within 0.5 of the ring's at both corners; the datasheet asks that rst_n stays low until vdd is in range, and no power-on reset or bias-ready start of the wait is built |
| div-crossing-ss-rc-low | the divider bench's +10 % case at ss devices with low res and cap (crossing, outside CI) counted 12 for one period at N 13 -> 10: the code pins changed 0.2 ns before fb rose, inside the divider's 1 ns interface window, because that bench's reference is not locked to fb; the logic changes N on ref's falling edge, half a period from fb in lock, so the loop is not exposed; not mended, and the crossing was not run again with the bench of R4-2 (the ring's recorded waveform replayed, one register clock edge a load at a phase not locked to fb), which can land a change in that window the same way |
| ring-swing-ff-hot-low | at ff devices, 125 C, 1.71 V (crossing) the ring reaches full swing only from vctl 0.1 V (band 0) and 0.2 V (band 15); the pump's low clamp of R4-11 has its onset at 0.303 V there and holds vctl at 0.243 V against 24 uA, and a 24 uA sink switched on 0.15 V above it undershoots to 0.217 V (scratch DC sweep and transient of the bias and pump cells with the filter, not a bench), so the slowest band keeps full swing at the clamp by 17 mV at the undershoot (the clamp before R4-11 held 0.296 V, same sweep); no bench runs the ring at this crossing's clamp and no row covers it yet; the ring variant v25 of the row pn_crosscheck's attempt 2 swings fully from vctl = 0 in bands 0 and 15 at this crossing (2.38 / 2.22 V peak to peak, scratch schematic), but it has not landed |
| pump-arbiter-offset | the pump bench's CI form searches against the corner's arbiter flip point without mismatch, so a sample's own arbiter offset is not in its static phase error; the whole search on transistors (make pump, two samples at each of tt, ss and ff) ended 10.1, 19.3 and 7.6 ps from zero in each corner's sample 2, where the sample's arbiter flipped 8 to 23 ps above the corner's point (failure note PB-19), inside the row's 100 ps; the CI form does not yet measure each sample's arbiter |
| trim-cycles | the successive-approximation trim takes 289 reference cycles from lock and 209 after a start in acquire (logic bench, model at tt), against the 180 aimed at, because 16 cycles of settling before every vote left -20 % at 27 for a null at 28.90 (failure note L-6); with the settling grown by 8 cycles a doubling of the step, 2 of 29 nulls of a mismatch sweep still end 1.26 and 1.39 codes off, just above a trial reached by a large step up; in the pump bench (clean-clone .ci/run of commits 718f31d and 8586957) each of the 30 model searches took 209 cycles from a start in acquire and ended at the code below its null, and the whole searches on transistors (make pump, two samples at each of tt, ss and ff) ended with cal done after four or five trials |
| model-bench-time | the model benches miss R4-2's times: in the clean-clone .ci/run of commit 883b376 the model bench took 315 / 305 / 365 s (tt / ss / ff) against 300 s, model_temp 187 to 247 s a point against 150 s, and pstep 98 to 125 s against 90 s (375 / 363 / 440 s, 230 to 290 s and 111 to 154 s in that of commit 8586957); the band table's 16 ramps take about half of each model bench (failure note MB-12) |
| pll:spec:divider_speed_125 | the divider bench runs this case only with DIV_CASE_125=1, because it adds about half the bench's time and CI misses its time aim (R4-2), so CI gives no value; met outside CI with the estimated wire loads of the divider, pump and bias cells: div_ok_125 = 1 at 1457.38 / 1061.60 / 1894.69 MHz, tt / ss / ff, every N counted right (DIV_CASE_125=1 signoff sim -j 1 signoff/pll.toml div --corner tt, ss, ff) |
| warm-up-band | the band chosen at -40 C does not hold while the part warms: in the loop model's warm-up case (tests/test_warm_up.py, block figures of model_temp at -40 and 125 C of tt, ss and ff on commit 8a949a5, model with the ring extracted) the ring slows 20 to 28 % at a fixed band and vctl, vctl reaches the low clamp and lock is lost between about 17 and 97 C at every corner and N from 10 to 16; no band chosen cold has a lock point at 125 C, and the logic then searches again and locks in a faster band; not mended |

<!-- pending: end -->

## Plots

![Ring tuning curves, extracted core](img/tuning_tt.png)

![Lock transient at tt: settling run, ten transistor cycles and the loop model](img/lock_tt.png)

![Phase noise by source at tt (model)](img/phase_noise_tt.png)

![Ring core layout](img/layout_ring.png)
