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
mismatch samples that the row holds. Source: schematic = transistors with junction areas and
estimated wire loads, and the kit's standard cells (the PFD's flops and phase flag, the arbiter's
and pump's kit gates, the benches' clock buffers and code registers) as the kit's layout
extracted with capacitance only wherever the PFD or the arbiter is simulated (the oscillator,
divider and ICPSCALE benches take the kit's plain netlist); extracted = a drawn cell's extracted
netlist (capacitance only), named where the bench's other cells are schematics; model = the loop model and budget fed by that corner's block simulations.
Random jitter and phase noise are estimates from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in transient.

<!-- rows: generated by scripts/datasheet.py -->

Generated by scripts/datasheet.py from `clean-clone .ci/run of commit 0ed4f1b, 2026-12-25` (pll OPEN, ring PASS).

| configuration | row | what it holds | limit | worst | where | source | status |
|---|---|---|---|---|---|---|---|
| pll | range_low | lowest frequency reached, slowest band, control at its slow end | ≤ 500 MHz | 406.8 MHz | ff temp=-40 | schematic, ring extracted | met |
| pll | range_high | highest frequency reached, fastest band, control at its fast end | ≥ 800 MHz | 825.7 MHz | ss temp=125 | schematic, ring extracted | met |
| pll | band_overlap | least overlap between adjacent bands across 500 to 800 MHz | ≥ 5 % | 8.85 % | ss temp=-40 | schematic, ring extracted | met |
| pll | divider_speed | miscounted output periods over N = 10 to 16, ring in its fastest band with the control at its clamp | ≤ 0 edges | 0 edges | tt | schematic, ring extracted | met |
| pll | ref_spur | reference spur after trim, from control ripple and oscillator gain | ≤ -35 dBc | -85.63 dBc | tt sample 7 | schematic of PFD, pump, filter, bias and arbiter, bench oscillator, trim code from the model's search | met |
| pll | static_phase_error | magnitude of the static phase error after trim, under mismatch | ≤ 100 ps | 22.39 ps | ss sample 4 | schematic of PFD, pump, filter, bias and arbiter, bench oscillator, trim code from the model's search | met |
| pll | duty_cycle | output duty cycle at 800 MHz, under mismatch | ≥ 47 and ≤ 53 % | 51.97 % | ff sample 3 | schematic, ring extracted | met |
| pll | bandwidth_min | smallest closed-loop -3 dB bandwidth, reference to output, sampling delay included, over every N | ≥ 1.2 MHz | 1.308 MHz | ss | model, ring extracted | met |
| pll | bandwidth_max | largest closed-loop -3 dB bandwidth, reference to output, sampling delay included, over every N | ≤ 3 MHz | 2.728 MHz | ff | model, ring extracted | met |
| pll | phase_margin | smallest phase margin over every N, sampling delay included | ≥ 50 deg | 57.26 deg | tt | model, ring extracted | met |
| pll | jitter | integrated jitter, 10 kHz to 25 MHz, worst N; an estimate from simulated sensitivities and device noise | ≤ 12 ps | 11.6 ps | ss | model, ring extracted | met |
| pll | jitter_stretch | integrated jitter, stretch goal | ≤ 10 ps | 11.6 ps | ss | model, ring extracted | missed (stretch, gates nothing) |
| pll | lock_time | power-up to lock (count on target and phase held, as loop.locked), band search included, trim codes preset, worst N | ≤ 20 us | 12.86 us | ss | model, ring extracted | met |
| pll | pn_crosscheck | magnitude of the difference in ring phase noise at 1 MHz between the correlation model and the impulse-sensitivity estimate | ≤ 6 dB | 10.44 dB | ss | model, ring extracted | missed; pending: at the lock point with the highest vctl of N = 10 to 16 (the weakest triode loads, review R5-3) the correlation model's L(1 MHz) lies 10.44 dB above the ISF estimate at ss (N = 14, band 0, 0.706 V, theta 0.902; limit 6 dB), while tt reads 4.76 dB (N = 14, band 3, 0.661 V, theta 0.828) and ff 1.06 dB (N = 12, band 9, 0.675 V, theta 0.678) (signoff sim -j 1 of the model bench at tt, ss and ff, failure note MB-16); at N = 13's lock point ss read 6.30 dB (theta 0.855); the lock points are not moved lower to mend it, because the temperature hold needs that room, and the ring's mend (theta at most 0.90 at every lock point) belongs with the hold; attempts 1 to 4 are in the failure notes |
| pll | lock_tt | transistor loop reaches and holds lock at the typical corner | ≥ 1  | 1 | tt | settling run (ring, buffers and divider fitted stand-ins) and ten transistor cycles (ring extracted) | met |
| pll | lock | transistor loop reaches and holds lock at every corner | ≥ 1  | 1 | ff | settling run (ring, buffers and divider fitted stand-ins) and ten transistor cycles (ring extracted) | met |
| pll | power | supply power of the locked loop at 650 MHz | ≤ 20 mW | 6.857 mW | tt | ten transistor cycles (ring extracted) | met |
| pll | model_match | model against transistors: phase-step response, largest deviation as a share of the step | ≤ 20 % | 5.21 % | ss | model against ten transistor cycles (ring extracted) | met |
| pll | logic_bench | self-checking bench around the loop model, calibration failure case included | ≤ 0  | 0 | tt | logic around the model | met |
| pll | logic_reset | outputs unknown after reset in Icarus | ≤ 0  | 0 | tt | logic in Icarus | met |
| pll | flow_routed | routing and antenna violations after the stock OpenROAD flow | ≤ 0  | 0 | tt | logic through the stock OpenROAD flow | met |
| pll | flow_setup | worst setup slack at slow and fast corners, 5% derate | ≥ 0 ns | 0.248 ns | tt | logic through the stock OpenROAD flow | met |
| pll | flow_hold | worst hold slack at slow and fast corners, 5% derate | ≥ 0 ns | 0.196 ns | tt | logic through the stock OpenROAD flow | met |
| pll | lock_table_vctl (project's own row) | lock vctl of this run against the lock-point table that the pump bench starts from | ≤ 10 mV | 0.02 mV | ss | schematic, ring extracted | met |
| pll | lock_table_kvco (project's own row) | Kvco at the lock point of this run against the lock-point table that the pump bench takes | ≤ 5 % | 0 % | tt | schematic, ring extracted | met |
| pll | band_table_model (project's own row) | bands 0 and 15 ramped in this run against the committed band table that the model bench takes | ≤ 0.5 % | 0 % | tt | model, ring extracted | met |
| pll | band_table_model_temp (project's own row) | bands 0 and 15 ramped in this run against the committed band table, at -40 and 125 C of each corner | ≤ 0.5 % | 0 % | tt temp=125 | model, ring extracted | met |
| pll | band_table_loop (project's own row) | bands 0 and 15 ramped in the loop bench's run against the committed band table | ≤ 0.5 % | 0 % | tt | schematic, ring extracted | met |
| pll | bandwidth_min_temp (project's own row) | smallest closed-loop bandwidth over every N, at -40 and 125 C of each corner | ≥ 1.2 MHz | 1.258 MHz | ss temp=-40 | model, ring extracted | met |
| pll | bandwidth_max_temp (project's own row) | largest closed-loop bandwidth over every N, at -40 and 125 C of each corner | ≤ 3 MHz | 2.728 MHz | ff temp=-40 | model, ring extracted | met |
| pll | phase_margin_temp (project's own row) | smallest phase margin over every N, at -40 and 125 C of each corner | ≥ 50 deg | 56.98 deg | tt temp=-40 | model, ring extracted | met |
| pll | icpscale_table (project's own row) | the ICPSCALE code of each process, from its test band sum, is the one the benches use | ≥ 1  | 1 | ff | schematic, ring extracted | met |
| pll | ring_runs_at_vdd_slowest (project's own row) | ring oscillates with full swing at vctl = vdd, slowest band (reference-loss case) | ≥ 1  | 1 | ff temp=-40 | schematic, ring extracted | met |
| pll | ring_runs_at_vdd_fastest (project's own row) | ring oscillates with full swing at vctl = vdd, fastest band (reference-loss case) | ≥ 1  | 1 | ff temp=-40 | schematic, ring extracted | met |
| pll | ring_starts_at_vctl_zero (project's own row) | lowest vctl of full swing in band 0, from the ring's start at vctl = 0 | ≤ 0 V | 0 V | tt temp=125 | schematic, ring extracted | met |
| pll | divider_speed_125 (project's own row) | every N = 10 to 16 counted right from the ring's recorded waveform at 1.25 times its clock at the clamp | ≥ 1  | 1 | ff | schematic, ring extracted | met |
| pll | trim_direction (project's own row) | source current and zero-charge phase move with the trim code as the polarity table says | ≥ 1  | 1 | ff | schematic | met |
| pll | vmid_regulation (project's own row) | largest change of vmid for +-120 uA of load | ≤ 10 mV | 4.404 mV | ss | schematic | met |
| pll | pfd_reset_pulse (project's own row) | PFD reset pulse with ref and fb aligned | ≤ 400 ps | 718.9 ps | ss | schematic | missed; pending: the PFD's aligned up and dn pulse is 538 / 719 / 403 ps at tt / ss / ff against the 400 ps of this project's row (signoff sim of the pfdarb bench at each corner, kit cells extracted): the kit's dfrtp_1, as its layout extracted, sets again unless its reset stays low for more than 327 / 458 / 242 ps (where the PFD without a reset delay fired 5 / 10 / 3 pulses a cycle), and the aligned pulse is that low time plus the flop's clock-to-Q and the NAND, so no PFD of these flops meets 400 ps at ss; the reset delay gives at least 1.2 times the longest low time that failed (failure note P-11); a PFD of faster flops of the project's own has not been tried |
| pll | pfd_single_pulse (project's own row) | most up or dn pulses in one reference cycle, with ref and fb aligned and 1 ns apart either way | ≤ 1  | 1 | tt | schematic | met |
| pll | pfd_min_pulse (project's own row) | shortest up or dn pulse (no dead zone) | ≥ 150 ps | 386.6 ps | ff | schematic | met |
| pll | arbiter_offset (project's own row) | arbiter decision point against the PFD's balance point | ≥ -30 and ≤ 30 ps | 18.43 ps | ss | schematic | met |
| pll | clamp_margin (project's own row) | smallest distance of a lock point's vctl to either clamp's onset (1 uA), over every N and every band the search can end on | ≥ 40 mV | 89.32 mV | tt | model, ring extracted | met |
| ring | core_range_high | extracted ring core alone, fastest band, vctl at the control window's fast end (0.30 V), each output loaded by a replica of its buffer's input | ≥ 800 MHz | 840.7 MHz | ss temp=125 | extracted | met |

<!-- rows: end -->

## Open items

Rows not yet met and parts not yet built stay in this list until they are done.

<!-- pending: generated by scripts/datasheet.py -->

Generated by scripts/datasheet.py from signoff/pending.

| item | reason |
|---|---|
| pll:spec:pn_crosscheck | at the lock point with the highest vctl of N = 10 to 16 (the weakest triode loads, review R5-3) the correlation model's L(1 MHz) lies 10.44 dB above the ISF estimate at ss (N = 14, band 0, 0.706 V, theta 0.902; limit 6 dB), while tt reads 4.76 dB (N = 14, band 3, 0.661 V, theta 0.828) and ff 1.06 dB (N = 12, band 9, 0.675 V, theta 0.678) (signoff sim -j 1 of the model bench at tt, ss and ff, failure note MB-16); at N = 13's lock point ss read 6.30 dB (theta 0.855); the lock points are not moved lower to mend it, because the temperature hold needs that room, and the ring's mend (theta at most 0.90 at every lock point) belongs with the hold; attempts 1 to 4 are in the failure notes |
| pump-iu-line | each change of the pump's N code loads the 1.5 uA iu line with about 3.4 pF of sink gates, which recovers over microseconds; an N change restarts the band search under pre = 1, which rides over it; the benches that start from preset codes now hold them through the co-simulation's start (benches/cosim.py), and the pump bench's CI form holds N = 13 through every run, so no bench changes N while the pump runs; the pump itself is not mended |
| ci-time | CI misses the 30-minute aim and now the 200 core-minutes too (R5-12): the clean-clone .ci/run of commit 0ed4f1b took 4595 s on 8 cores and 395 core-minutes (rows 3723 s, then the three faults 868 s), on a machine that ran the benches that did not change 1.5 to 3.0 times slower than in the clean-clone .ci/run of commit ea271c9 (1903 s, 168 core-minutes; buffer 30.0 against 15.7 core-minutes, vmid 1.6 against 0.9, flow 7.6 against 5.0, div 26.5 against 8.8); the benches' own times in core-minutes: pump 100.2, loop 89.1, osc 39.0, buffer 30.0, div 26.5, model 21.4, trim 21.1, pfdarb 18.2, model_temp 15.2, pstep 11.0, flow 7.6, logic 2.2, vmid 1.6; the benches that simulate the PFD, now with the kit cells as their extracted layout (failure note P-11), grew 2.1 to 2.6 times against about 1.9 for the others, so on the machine of the ea271c9 run the whole is estimated at about 210 core-minutes, not measured; no two-core run of this commit was made; the loop's settling run (53.6k steps, 681 to 771 s) and its ten transistor cycles (1209 s at ff) and the pump bench's 30 samples (175 to 240 s each) are the largest shares |
| loop-bench-time | the loop bench misses its aim of 10 minutes a corner at ff (R4-2) and the 400 s of one core a corner that the CI budget of R5-12 leaves it at every corner: 1535 / 1470 / 2339 s at tt / ss / ff in the clean-clone .ci/run of commit 0ed4f1b (612 / 595 / 820 s in that of commit ea271c9, on a machine that ran the unchanged benches about 1.9 times faster); at ff the block measurements took 192 s, the settling run 771 s (53683 steps at 1/50 of the lock period, as before) and the ten-cycle run of the whole transistor loop 1209 s (8300 steps and 74515 Newton iterations against 7495 and 38957 at tt), with the PFD's and the logic's kit cells as their extracted layout (failure note P-11); a settling run with fine steps only around the reference edges took 18051 steps at ff but moved the settled phase that the pump bench takes by 2.7 ps, and was not adopted (failure note LB-23) |
| power-up-run | DR-10's transistor power-up with a 10 us supply ramp (make powerup, ss 125 C and ff -40 C, ring extracted) misses with rst_n released at the ramp's start: the 200-cycle bias wait counts from rst_n, so the first count ends 5 us in, at 0.855 / 0.945 V, with vctl 375 / 414 mV above vmid and a count of 0 against 1.97 / 4.34 from the ring (failure note PU-1); with rst_n held until the ramp ends vctl is within 0.5 mV of vmid and the count within 0.5 of the ring's at both corners; the datasheet asks that rst_n stays low until vdd is in range, and no power-on reset or bias-ready start of the wait is built; run on the ring before attempt 4 of row pn_crosscheck and not run again on the present ring (hours of a core a corner) |
| trim-cycles | the successive-approximation trim takes 289 reference cycles from lock and 209 after a start in acquire (logic bench, model at tt), against the 180 aimed at, because 16 cycles of settling before every vote left -20 % at 27 for a null at 28.90 (failure note L-6); with the settling grown by 8 cycles a doubling of the step, 2 of 29 nulls of a mismatch sweep still end 1.26 and 1.39 codes off, just above a trial reached by a large step up; in the pump bench (clean-clone .ci/run of commits 718f31d and 8586957) each of the 30 model searches took 209 cycles from a start in acquire and ended at the code below its null, and the whole searches on transistors (make pump, two samples at each of tt, ss and ff) ended with cal done after four or five trials |
| warm-up-band | the band chosen at -40 C does not hold while the part warms: in the loop model's warm-up case (tests/test_warm_up.py, block figures of model_temp at -40 and 125 C of tt, ss and ff on commit e818bee, model with the ring extracted) the ring slows 16 to 26 % at a fixed band and vctl between 0.45 and 0.65 V, vctl reaches the low clamp and lock is lost between about 10 and 111 C at every corner and N from 10 to 16 (21 of 21 cases); no band chosen cold has a lock point in its window at 125 C, and the logic then searches again and locks in a faster band; not mended |
| loop-reference-digits | the loop bench's reference source writes its pwl times with six digits, so after 1 us its edges sit on a 10 ps grid, a phase step of about 3 ps at cycle 50 of the settling run at tt; with the times written to 0.001 ps settle_settled_us read 1.034 against 1.314 us at tt and the ten-cycle run's step_error_pct 1.03 / 1.10 against 1.02 / 1.06 at tt / ff (row model_match, limit met either way); not mended, because the settled phase that benches/lock_points.txt gives the pump bench would move with it (failure note LB-23) |
| pll:spec:pfd_reset_pulse | the PFD's aligned up and dn pulse is 538 / 719 / 403 ps at tt / ss / ff against the 400 ps of this project's row (signoff sim of the pfdarb bench at each corner, kit cells extracted): the kit's dfrtp_1, as its layout extracted, sets again unless its reset stays low for more than 327 / 458 / 242 ps (where the PFD without a reset delay fired 5 / 10 / 3 pulses a cycle), and the aligned pulse is that low time plus the flop's clock-to-Q and the NAND, so no PFD of these flops meets 400 ps at ss; the reset delay gives at least 1.2 times the longest low time that failed (failure note P-11); a PFD of faster flops of the project's own has not been tried |
| kit-cells-in-decks | tool: a deck bench gets the kit's plain netlist for the kit cells inside the project's cells, though their [[cell]] entries set parasitics = "c", and signoff refuses those kit cells in a deck bench's cell list because the deck does not instantiate them; in a command bench that lists them, the netlist holds the extracted copy of each first and the plain copy after it, which ngspice ignores with a warning; the PFD and trim decks run as command benches through benches/deckrun.py, and every command bench refuses a netlist whose first copy of a kit cell has no capacitor (benches/ngrun.py) |
| pump-search-record | the whole pump search on transistors with the logic (make pump, two samples at each of tt, ss and ff, failure note PB-24) was recorded on the PFD without its reset delay and has not been run again on the present PFD (about 15 minutes of a core a sample); the CI form (bench pump) runs on the present PFD |

<!-- pending: end -->

## Plots

![Ring tuning curves, extracted core](img/tuning_tt.png)

![Lock transient at tt: settling run, ten transistor cycles and the loop model](img/lock_tt.png)

![Phase noise by source at tt (model)](img/phase_noise_tt.png)

![Ring core layout](img/layout_ring.png)
