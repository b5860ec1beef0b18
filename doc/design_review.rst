Design review
=============

The architecture plan was reviewed before any circuit existed, against the specification and the
plan alone. The review worked concrete cases through it (headroom, range, stability and start-up
at the worst corner, the logic's sequences, the CPU time of the longest run) and kept only faults
that a failing case could show (DR-1 to DR-12).
A second reading of the plan added R2-1 and R2-2, and the first loop that locked on transistors
was reviewed the same way (R3-1 to R3-7). The plan was fixed after each round, and no limit of
the specification was eased. Every finding has a test or run in the project, and its result
names the run that made it. Figures come from the schematic (transistors with junction areas)
unless they are marked model or extracted. Runs before the ring core was drawn carried 23 fF of
estimated wire load on each ring output. Only the ring core is drawn, and since commit 7870eb5
every bench that uses the ring simulates its extracted core. A finding that is still open says
so and names what it waits for. Severity is high where a binding row or lock would fail, medium where a row is at risk or a
figure would be wrong, and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 22 7 20 20 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result with its run
   * - DR-1
     - Kvco < 0 puts the PFD's dn on the pump's source. Locked with fb leading by Δ, the source
       is the weak side, so a trim rule "fb leads, less up current" runs to an end stop and
       leaves about 0.33·t_rst of phase error (up to 133 ps at ss).
     - high
     - One polarity table (Blocks, ports and polarity, section Polarity) for every sign, wired
       so in the top (dn to inc, up to dec). Rule: fb leads, raise the source current.
     - Trim bench (source current and zero-charge phase against the code). Logic bench
       trim_plus10, trim_minus10, trim_fail. Pump bench with the logic, unplanted and with a
       planted source error. Fault logic_trim_direction.
     - Trim bench: the source rises 1.555 % a code and the zero-charge phase rises with the code,
       -55.4 / +6.9 / +63.4 ps at codes 8 / 16 / 24, trim_direction_ok = 1 (``signoff sim
       signoff/pll.toml trim --corner tt``, after R3-1). Logic bench (model): +10 % walks
       16 -> 9 (null 9.5), -10 % walks 16 -> 23 (null 22.5), the phase error falling each step
       (``signoff sim signoff/pll.toml logic``). The fault is caught, failures = 2 on a patched
       copy. Pump bench at tt, sample 1: unplanted the code walks 16 -> 23 and the phase error
       falls from -24.5 ps to the PFD's balance, then dithers 22/23 at the arbiter's null,
       +11.85 ps (``python3 benches/pump.py``). With +10 % planted it walks 16 -> 20, final
       +13.19 ps (``--planted-mismatch 0.1``), though the plant acts at about half its nominal
       strength. With -10 % planted the code walks 16 -> 27 and back to 26, the phase error
       falling from -51.3 ps to +1.35 ps at code 24, and the run fails at its bound of 12
       decisions before the second reversal (``--planted-mismatch -0.1``, failure note PB-8). So
       the null moves from 23 to 20 (+10 %) and to 26 or 27 (-10 %), the way the polarity table
       says. These runs used the trim that walked one code a decision. With the
       successive-approximation trim (R4-1) the logic bench's trim cases end at the code below
       each null, +20 % at 3 and -20 % at 28, and the end stops set trim fail (``signoff sim
       signoff/pll.toml logic``, failures = 0); the pump bench's CI form at tt chose codes 10 to
       18 for ten samples with their nulls at 10.5 to 18.5 (``signoff sim signoff/pll.toml pump
       --corner tt``), and the fault logic_trim_direction is caught, failures = 8. The planted
       source errors of the pump bench were not run again with the new trim.
   * - DR-2
     - The plan sized crossover, but the row holds the closed-loop -3 dB bandwidth: 2.22, 2.97
       and 3.80 MHz at N = 10, 13, 16 (tt, sampling delay included), so bandwidth_max fails at
       N = 16.
     - high
     - Bandwidth is the -3 dB point of the reference-to-output transfer with the delay, and
       the loop was retargeted (Iu, R, C1, C2 = C1/25).
     - Budget unit test on a textbook second-order loop. Model bench rows bandwidth_min,
       bandwidth_max, phase_margin.
     - Unit test: f-3dB = 2.06·fn at ζ = 0.707 within 2 %, the delay's sign and a factor 2 in Icp
       caught, 21 passed (``python3 -m pytest -q tests/test_budget_loop.py``). Model bench, every
       N and every band the search can end on: 1.513 to 2.724 MHz, PM ≥ 61.1 deg (tt); 1.263 to
       2.588 MHz, PM ≥ 59.9 deg (ss); 1.531 to 2.693 MHz, PM ≥ 61.3 deg (ff), all met (model fed
       by schematic measurements, ``signoff sim signoff/pll.toml model --corner tt`` and ss, ff).
   * - DR-3
     - A full-period pulse kicks vctl below Vlo within R·C2, the ring's swing collapses, the
       divider drops edges and fb stops. The PFD then holds up, the sink holds vctl at its
       compliance, and the loop sits in a stable dead state.
     - high
     - Pump clamp at Vlo with the ring still running there. The logic pulses pre after two
       cycles without fb. The model's ring gives f = 0 outside its measured range.
     - Oscillator bench sweeps of vctl in bands 0 and 15. Divider bench at the clamp. Logic
       bench dead_ring. Loop release with fb lagging 0.9 of a period at N = 16.
     - The ring swings fully over 0 to vdd in bands 0 and 15 at every corner and temperature
       end, except band 15 at ff, 125 C from 0.1 V (``.ci/run``, bench osc). The low clamp holds
       vctl at 0.304 / 0.275 / 0.335 V (tt / ss / ff), and the divider counts every N right there
       (``signoff sim signoff/pll.toml div --corner tt`` and ss, ff). Logic bench dead_ring (model):
       pre pulsed, lock at 3.27 us. At the crossing ff_hot_low the ring is under full swing below
       vctl = 0.1 V in band 0 and 0.2 V in band 15, near the clamp, with no row yet (``signoff sim -j
       1 crossings/pll.toml osc --corner ff_hot_low --at temp=125``). **Open**: the release with fb
       lagging 0.9 of a period at N = 16 (the model's phase preset takes at most 0.4 of a period,
       and the logic bench's worst is 7.5 ns).
   * - DR-4
     - The binary search at vmid with thin overlap keeps a band that cannot reach the target, so
       every loss of lock picks it again. At the range edges (ss, N = 16) the fastest band reads
       too slow and the search reports a false band fail.
     - high
     - After the search the result and its slower neighbour are counted and the nearer kept;
       acquire time-outs step the band at most twice before band fail.
     - Oscillator bench band overlap. Logic bench overlap_5pct and band_fail. Model bench: a
       mirror of the logic's search on the measured band table, and a cold start at every N at
       each corner.
     - Least overlap 28.0 / 12.2 % (tt, -40 / 125 C), 22.7 / 18.5 % (ss), 25.9 / 7.3 % (ff), the
       5 % limit met and the 20 % design target missed at 125 C (``.ci/run``, bench osc).
       overlap_5pct (model): band 7, lock 12.21 us, no band fail; band_fail: band fail with pre
       held (``signoff sim signoff/pll.toml logic``). Model bench (model fed by schematic
       measurements): every N locks from power-up in a band the mirror allows, worst 12.54 us
       (tt), 13.18 us (ss, 125 C, N = 16 included), 12.22 us (ff, -40 C, N = 10 included).
   * - DR-5
     - A target of 900 MHz on the schematic, times 0.45 to 0.8 after extraction, gives 405 to
       720 MHz, so range_high fails once the core is drawn.
     - high
     - Schematic targets of at most 400 MHz at ff, -40 C and at least 1.0 GHz at ss, 125 C, with
       estimated wire loads, and the band plan re-centred on the extracted core.
     - Oscillator bench at every corner and both temperature ends. Ring core bench (row
       core_range_high). Extracted-to-schematic ratio when the core is drawn.
     - fmax 1053 MHz at ss, 125 C (target met), fmin 410 MHz at ff, -40 C (target missed by
       10 MHz, limit 500 met) (``.ci/run``, bench osc). Core bench: worst 1054.5 MHz at ss, 125 C,
       so the drawn core may lose about 24 % (``signoff sim -j 1 signoff/ring.toml core --corner
       tt,ss,ff``). **Open**: the layout and its extracted ratio.
   * - DR-6
     - s is about 1/(vdd - vctl - abs(Vtp)), 0.95 /V at Vlo and 2.2 /V at Vhi, so a lock point
       anywhere in the window breaks the bandwidth spread.
     - medium
     - Lock points confined to a sub-window, bands fine enough that every N has one, and BW, PM
       and jitter evaluated at the actual lock point with the local slope.
     - Oscillator bench s at Vlo, vmid, Vhi for every band. Model bench: each N at its own band
       and lock point.
     - Within one corner s at vmid varies ±5 % over the bands in use, and across corners from
       -0.28 /V (ff, 125 C) to -0.66 /V (tt, -40 C) (``.ci/run``, bench osc). Model bench: lock
       points 0.359 to 0.683 V over every band the search can reach, all inside the clamps, Kvco
       -252 to -483 MHz/V, so the ±15 % of the plan is not held, yet the bandwidth rows are met at
       tt, ss and ff (model, ``signoff sim signoff/pll.toml model --corner tt`` and ss, ff). The
       spread over temperature is R3-2.
   * - DR-7
     - The sequencer always runs bias wait and band search with pre = 1, which erases the preset
       vctl and phase error. The transistor run becomes an 11 us cold start, and a logic held in
       reset keeps lock low on a good loop.
     - high
     - start_in_acquire: pre = 0 and the divider running from the strap load under reset, band and
       trim from the presets, lock windows armed at once.
     - Loop bench with the logic in co-simulation. Logic bench acquire_n10_late,
       acquire_n16_early. Co-simulation tests.
     - Loop bench in the two-run form (``signoff sim signoff/pll.toml loop --corner tt``, ss and ff
       on commit 8352936): in the settling run (PFD, pump, filter, bias and arbiter on
       transistors; ring, buffers and divider stand-ins fitted at the corner) pre never rose and
       the band pins held the preset at tt, ss and ff; the logic's lock rose at 1.159 us at every
       corner and held to the end. The ten cycles on transistors alone (ring core extracted)
       counted 10 fb edges and took back 69.6 / 63.8 / 72.6 % of the 0.5 ns step (tt / ss / ff);
       locked = 1 at every corner, bench time 995 / 1011 / 1328 s. The preset codes are held
       through the co-simulation's start and the reference's first period matches the divider's
       (failure notes LB-7, LB-8, LB-15 to LB-18). Logic bench (model): lock at 2.13 and 1.81 us,
       pre never high, band held. Co-simulation: 18 passed (``python3 -m pytest -q
       tests/test_cosim.py``). The model, started from the ten cycles' state at their step,
       gives model_match 17.5 % (tt), 17.2 % (ss) and 16.2 % (ff), met.
   * - DR-8
     - A count sampled half a period from fb edges passes any loop within 3.1 %, so lock and the
       trim can start on a slipping loop, and a loss checked during acquire can send the first
       window back to search.
     - high
     - Lock needs the count exactly on target in 3 windows of 16 and the PFD's phase flag low in
       every cycle of them (R3-3). Loss of lock is checked only once locked.
     - Logic bench slow_on_clamp and acquisitions at N = 10 and 16 from ±7.5 ns. The model's
       lock assertion in every case. The loop bench's lock test and the logic's lock.
     - slow_on_clamp (model, ring 0.3 % slow on the clamp, 60 ps a cycle): never locked in the
       slow band, stepped to band 5, lock at 19.25 us. The acquisitions never return to band
       search, and no lock assertion failed (``signoff sim signoff/pll.toml logic``). The plan's
       2 % case is not run on its own, because the 0.3 % case is the harder one. The loop bench's
       lock test is tested on slipping and drifting cases (``make test``).
   * - DR-9
     - The logic runs on ref, so with ref stopped it freezes with lock = 1 while the PFD holds
       dn and vctl runs to its limit.
     - high
     - A watchdog in the fb domain (10 fb edges with no ref edge) clears lock, sets the sticky
       bits and holds pre, and the sequencer restarts at band search when ref returns.
     - Logic bench ref_loss. Transistor run of the whole loop with the reference stopped.
       Loop bench with the logic and ``--ref-stop``.
     - ref_loss (model, ref stopped 15 to 17 us): lock cleared at the 13th fb edge after the last
       ref edge, pre held, both sticky bits set, relock at 25.05 us (``signoff sim
       signoff/pll.toml logic``). Transistors at tt: the ring runs on, fb at 38.5 MHz, vctl held
       by the pump's high clamp at 1.248 V (``benches/loop.py --ref-stop 5 --tstop 2.5e-6``, design
       run before the logic). **Open**: the loop bench with the logic and ``--ref-stop`` (not run
       in this round), and the transistor run at ss and ff.
   * - DR-10
     - The filter returns to vdd, so vctl rises with the supply and C1 is not precharged; the
       first trial of 320 ns is under R·C1, the first decision reads "too slow" and the search
       lands in the wrong band.
     - high
     - pre = 1 from reset through a bias wait, and vmid buffered to source and sink Icp,max plus
       the precharge current.
     - vmid bench (regulation and C1's settling through the pre gate). The logic's bias wait.
       Transistor power-up with a 10 us supply ramp through the first count.
     - vmid moves 3.17 mV against ±120 uA at tt (``signoff sim signoff/pll.toml vmid --corner
       tt``, after R3-1), worst 4.22 mV at ss (``.ci/run``). C1 reaches vmid within 20 mV in
       2.72 / 3.54 / 2.08 us (tt / ss / ff), so the plan's 128 cycles were too short and the logic
       waits 200 cycles (4 us). Power-up with a 10 us ramp (``make powerup``, ss 125 C and ff
       -40 C, ring extracted): with rst_n released at the ramp's start the first count ends 5 us
       in, at 0.855 / 0.945 V, vctl 375 / 414 mV above vmid and a count of 0, because the bias
       wait counts from rst_n (failure note PU-1); with rst_n held until the ramp ends vctl is
       within 0.5 mV of vmid and the count 16 / 32 against 15.83 / 31.53 from the ring.
       **Open**: no power-on reset; the datasheet asks that rst_n stays low until vdd is in range.
   * - DR-11
     - 30 minutes on 8 cores is 240 core-minutes, 120 on 2, before the faults rerun their rows and
       the loop repeats the block measurements.
     - medium
     - At most 150 core-minutes in all: the transistor loop at most 6 minutes a corner, block
       measurements at most 4, faults aimed at short benches.
     - CI prints each bench's time. One recorded timing of the whole run on two cores.
     - Earlier whole run: 1393 s on 8 cores, 91 core-minutes of command benches. ``.ci/run`` on a
       clean clone of commit 1f52569: 3953 s and 226 core-minutes. After the lighter phase flag
       (failure note P-9), the loop run ended on lock and the shorter noise run: ``.ci/run`` on a
       clean clone of commit fb663d8, 3171 s on 8 cores and 186 core-minutes in all (user and
       system time of every process CI waited for, faults included); the loop bench took 1282 /
       1108 / 2000 s at tt / ss / ff and the three faults 630 s after the rows. With the extracted
       ring core a whole-loop run took 54 to 87 minutes a corner (failure notes LB-12, LB-13), so
       the loop bench took the specification's two-run form: ``.ci/run`` on a clean clone of
       commit 8352936, 2902 s on 8 cores and 213 core-minutes in all, faults included; the loop
       bench took 1000 / 966 / 1305 s at tt / ss / ff, the divider bench 843 / 799 / 930 s, and
       the three faults 723 s after the rows; the run of commit 32ccc78 took 2965 s and 215
       core-minutes. The pump bench takes 9 to 19 minutes a sample, so
       its 30 samples run outside CI (sweeps/pll.toml). The 30-minute aim, the 200 core-minutes
       and the plan's 6 minutes a loop corner are missed. **Open**: CI's wall time and core time,
       the pump bench in CI, and the two-core timing.
   * - DR-12
     - Band, trim, N and pre change on the reference's rising edge, where the pump pulses and the
       arbiter samples.
     - minor
     - Codes change on the reference's falling edge.
     - Model assertion (no code change within 2 ns of a reference rising edge). Logic bench check
       (every code within 1 ns after a falling edge). Co-simulation test at the kit buffers'
       outputs.
     - 0 violations in every logic bench case (model, ``signoff sim signoff/pll.toml logic``), and
       every crossing at the kit buffers within 1 ns after a falling edge (``python3 -m pytest -q
       tests/test_cosim.py``).
   * - R2-1
     - With the reference stopped the ring latches before the watchdog trips, so fb stops and lock
       stays high.
     - high
     - A fixed diode load beside each triode load keeps the ring running with vctl at vdd, and the
       pump's high clamp stops vctl near 1.26 V, so fb keeps running and the fb-domain watchdog
       can trip.
     - Oscillator sweeps to vdd. Transistor loop with the reference stopped. Logic bench ref_loss.
     - The ring oscillates with vctl at vdd in every band checked (``.ci/run``, bench osc), and the
       transistor loop ran on with fb at 38.5 MHz (``benches/loop.py --ref-stop 5 --tstop
       2.5e-6``, tt). The watchdog is built (10 fb edges) and ref_loss passes (model). **Open**: the
       watchdog on transistors (loop bench with the logic and ``--ref-stop``).
   * - R2-2
     - The drawn ring core has no configuration that checks its DRC, LVS or extraction.
     - medium
     - A configuration of kind analog for the ring, with its layout, schematic and layout fault,
       and the osc, model and loop benches on its extracted netlist.
     - Ring configuration with the core bench.
     - The core is drawn (``layout/ring.py``). ``signoff run signoff/ring.toml`` gives zero DRC
       errors in both decks, an LVS match of 64 devices and 11 ports, and row core_range_high met
       on the extracted core at 821.8 MHz (ss, 125 C, extracted). The layout fault
       ring_switch_drain is caught by lvs. ``signoff/pll.toml`` gives the ring its layout key, so
       the osc, div, buffer, model and loop benches simulate the extracted core (the loop's
       settling run uses a ring stand-in fitted to it); results in the README's table.
   * - R3-1
     - With Iu = 1.75 uA and s about -0.6 /V the bandwidth is 3.22 MHz at N = 16, tt (3.17 ff,
       3.00 ss).
     - high
     - Iu re-centred to 1.5 uA (Rb 200 kohm), ibuf held at 20 uA.
     - vmid and trim benches after the change. Model bench bandwidth rows. Loop bench at N = 16.
     - Iu 1.512 uA, Icp = N·1.503 uA, ibuf 20.11 uA (``signoff sim signoff/pll.toml vmid --corner
       tt`` and ``trim --corner tt``). Model bench (model): 1.513 to 2.724 MHz at tt, 1.263 to 2.588
       at ss, 1.531 to 2.693 at ff, PM ≥ 59.9 deg, so the rows are met. The review's own target
       (1.5 to 2.6 MHz, PM ≥ 60 deg) is missed at the top (2.72 tt, 2.69 ff) and at ss (1.26 MHz
       when N = 10 ends on band 5). **Open**: the loop bench at N = 16 (not run).
   * - R3-2
     - s spreads from -0.28 /V (ff, 125 C) to -0.66 /V (tt, -40 C), 3.7x with N against the 2.5x
       that 1.2 to 3 MHz allows: 0.81 MHz at ff, 125 C, N = 10.
     - high
     - Iu 70 % PTAT in the bias block, so Icp·R rises 1.40x from -40 to 125 C (vmid bench, tt)
       (attempt 1, failure note BW-1), and a process step: ICPSCALE shorts segments of the PTAT
       cell's Rp, set once at the production test from the band sum of N = 10 to 16 (ss code 0,
       tt 2, ff 6; attempt 2, BW-2).
     - Rows bandwidth_min_temp, bandwidth_max_temp and phase_margin_temp of the bench model_temp
       (the model bench's block measurements and budget) at -40 and 125 C of tt, ss and ff, in
       every sign-off run; row icpscale_table (pstep bench) checks each process's code.
     - Model on the extracted ring core, ``signoff sim signoff/pll.toml model_temp --corner
       tt,ss,ff --at temp=-40,125`` with the committed codes: tt -40 C 1.41 to 2.56 MHz, tt 125 C
       1.24 to 2.46, ss -40 C 1.27 to 2.20, ss 125 C 1.74 to 2.73, ff -40 C 1.57 to 2.78, ff 125 C
       1.23 to 2.15; PM ≥ 59.2 deg. All met; ff, 125 C keeps 2 % of margin and tt, 125 C 3 %. The clean-clone CI run's figures are in the README.
   * - R3-3
     - The top exports no PFD state. Sampling up and dn at ref's falling edge flags only errors over
       10 ns, so a ring 0.3 % slow on the clamp, slipping 60 ps a cycle, reads lock about a third of
       the time and the band never steps.
     - high
     - A pherr port: up OR dn sampled by one kit flop about 1.6 ns after it rises (a one-shot
       and three kit delay cells), inside the PFD, with the pairs loaded alike. A loss within the acquire time-out
       counts toward a band step.
     - pfdarb bench with the flag at tt, ss, ff. Logic bench slow_on_clamp. Loop bench with pherr
       to the logic.
     - Flag thresholds +942 / -957.5 ps (tt), +1241 / -1159 ps (ss), +743 / -757 ps (ff), low over
       the whole ±200 ps sweep and again on the balanced cycle after each flagged stretch, min
       pulse 164.3 ps at ff, still met (``signoff sim signoff/pll.toml pfdarb --corner tt`` and
       ss, ff, schematic). slow_on_clamp passes (model). In the loop bench, with the earlier
       two-line flag, a 0.8 ns step set pherr at tt (865 ps against 844 ps) and the logic's lock
       did not rise in the run (``signoff sim signoff/pll.toml loop --corner tt --out
       build/loop/tt``), so the flag and the lock test work together on transistors. With the
       present flag and the 0.5 ns step pherr never rose at tt, ss or ff, and lock rose at about
       1.06 us at each (``.ci/run`` on a clean clone of commit fb663d8). The first form of the
       one-line flag held its last value in lock; the pump bench found it (failure note P-10).
   * - R3-4
     - The divider's ff miss (14 counted at a change 10 -> 16) came from the bench, whose N bits
       came from independent sources timed for another clock.
     - medium
     - N from a kit register clocked as the logic clocks it, the change judged from the n pins'
       own edges, and the divider mended only if a miss remains.
     - Divider bench writing the n pins and the divider's mode nodes, at tt, ss, ff and the
       crossings.
     - With the cell as it stood: 0 errors at tt and ff, so the ff miss was the bench's; 1 error
       at ss in the fast case, a real setup skew of k4, mended with four like shadow flops. After
       the mend: 0 errors at tt, ss and ff in both cases (``signoff sim signoff/pll.toml div
       --corner tt`` and ss, ff). **Open**: 1 error in the fast case at the crossing ss_rc_low, a
       change 0.20 ns before fb rose (``signoff sim -j 1 crossings/pll.toml div --corner
       ss_rc_low``, mended cell, bench before its clamp fix).
   * - R3-5
     - -60 ps passes a row with only a maximum, and a failed balance search leaves 1e6 ps, which
       passes too.
     - medium
     - The row arbiter_offset holds -30 to +30 ps, and a failed search voids the run.
     - pfdarb bench.
     - 12.15 / 19.46 / 8.33 ps at tt / ss / ff (``signoff sim signoff/pll.toml pfdarb --corner tt``
       and ss, ff), 27.13 ps at the crossing ff_hot_low. The old error line was read as a failed
       measure, and the new wording voids the run (scratch deck read by sign-off's log reader; a
       whole run with a failing search was not made).
   * - R3-6
     - The pump-side benches balance 7 to 25 ps away from the loop, because ref and fb come from
       identical buffers at vmid and not from the loop's drivers.
     - medium
     - The pump bench drives fb through the divider's own output stage and ref through the loop's
       reference driver, at the lock point's vctl.
     - Pump bench rows static_phase_error and ref_spur.
     - At trim 16 the pump bench settles at -24.5 ps, near the loop bench's -19.5 ps and unlike the
       trim bench's +2.7 ps. After the trim: +11.85 ps and -97.7 dBc at tt, sample 1 (schematic with
       the bench oscillator, ``python3 benches/pump.py`` with the environment of tt sample 1).
       At ss sample 2: +17.4 ps and -93.6 dBc (code 16 -> 14); at ff sample 1: +12.6 ps and
       -95.9 dBc (code 16 -> 19); ss sample 1 failed, its trim not settled within the bench's 12
       decisions (``signoff sim sweeps/pll.toml pump --corner ss --samples 2`` and ff, stopped
       after these samples). **Open**: the other samples, and the bench's place in CI (about
       11 to 16 minutes a sample).
   * - R3-7
     - The plan asks the divider to count right 10 % above the ring's top at the clamp, and the
       bench ran only at the clamp.
     - medium
     - A case 10 % above the clamp.
     - Divider bench fast case (a bench source at 1.10 times the measured clamp clock into the
       real buffer).
     - 0 errors at 1620.9 / 1174.0 / 2096.4 MHz (tt / ss / ff), every N counted right (``signoff
       sim signoff/pll.toml div --corner tt`` and ss, ff). **Open**: the crossing ss_rc_low (see
       R3-4).
   * - R4-1
     - The trim walks one code every 33 cycles after a 64-cycle wait until the direction has
       reversed twice, so a pump-bench sample takes 9 to 19 minutes. In the logic bench the
       +10 % case took 336 cycles from lock (model, ``python3 benches/logic.py`` before the
       change).
     - high
     - The logic's part: a successive-approximation trim, five bits from the most significant,
       each by the arbiter's majority over 16 samples. The settling before a vote grows with the
       step into the trial (16 to 48 cycles, failure note L-6), and the wait after lock is 80
       cycles after an acquisition and none after a start in acquire.
     - Logic bench (model) cases trim_plus20, trim_minus20, trim_plus10, trim_minus10,
       trim_half, trim_acquire_minus20, trim_fail and trim_fail_low, each printing its
       trim_cycles. Fault logic_trim_direction on a patched copy.
     - Every case passes, failures = 0: +20 % ends at 3 (null 3.10), -20 % at 28 (null 28.90),
       in 289 cycles from lock and 209 after a start in acquire; the end stops fail at 31 and 0
       in 313 and 321 cycles (``signoff sim signoff/pll.toml logic``). The fault is caught,
       failures = 8. **Open**: the 180 cycles aimed at are not reached (L-6); the pump bench
       with the new trim is not run.
   * - R4-2
     - CI took 3364 s and 272 core-minutes on 8 cores (clean clone of commit 4a3ed84) against 30
       minutes and 200 core-minutes: the divider bench 870 to 967 s a corner, the oscillator 331
       to 616 s a point, the loop 1084 to 1556 s a corner, the faults 862 s after the rows.
     - medium
     - Shorter runs with the same checks and rows: the divider replays the ring's recorded
       waveform through every N in one transient (failure note D-10); the oscillator reads two
       bands a run after one start (O-6); the model bench ramps 36 periods and runs the PFD 5 ns a
       skew (MB-12); the loop bench stops 13 cycles after the logic's lock, reads its lock point
       in one run and starts its transistor runs from a saved state (LB-19, LB-20); ``make
       test`` and both configurations run side by side in ``.ci/run``. The model-row fault stays
       on the model bench, whose row phase_margin it moves.
     - ``.ci/run`` prints every bench's time (scripts/bench_times.py), each configuration's time,
       and the wall and core totals.
     - Clean clone of commit 718f31d, the pump bench's 30 samples now included: 2708 s and 255
       core-minutes, SIGNOFF OPEN (pll) and PASS (ring); rows 1959 s, then the faults 745 s. The
       divider met its 240 s (200 to 223 s a corner); the loop took 748 / 757 / 1051 s (tt / ss
       / ff), the oscillator 294 to 621 s a point, the model 296 to 371 s, model_temp 204 to 256 s
       a point, pstep 97 to 120 s and the pump 80 to 121 s a sample. The same benches on commit
       8586957 took 3170 s and 304 core-minutes (rows 2320 s, faults 848 s; the divider 258 to
       294 s), so the machine's own speed moves the totals by about a fifth. **Open**: both totals
       are missed (pending ci-time, loop-bench-time, model-bench-time).
   * - R4-3
     - The ring lies outside the correlation model's regime: theta = 1.66 / 1.69 / 1.53 at tt /
       ss / ff, because the low-Vt cross pair turns on at Vbk = 0.67 V against a swing of
       1.10 V, so no cross-check can be formed and the jitter rests on the impulse-sensitivity
       estimate alone.
     - high
     - A cross pair of standard Vt with a diode load of its own Vt and length, which holds the
       pair's overdrive, and a weaker diode that gives back swing (variant v25); re-centre the
       bands, redraw and re-extract. Not landed, see the result.
     - Row pn_crosscheck, attempt 2 (failure notes): the ring noise bench's figures at 64 points
       at the lock points of tt, ss and ff and at -40 and 125 C of each, the osc and model benches
       on the schematic variant (scratch copy, ``signoff sim signoff/pll.toml model --corner
       tt,ss,ff --schematic``).
     - v25 gives theta 0.72 to 0.88 with Sc > 0 at all seven points and pn_check_db 0.98 / 4.25 /
       0.97 dB at tt / ss / ff (8.5 dB at ff, 125 C), starts at vctl = 0 and meets range and
       overlap (schematic, with a wiring stand-in). Its Kvco rises 1.2x from -40 to 125 C where
       the present ring's falls, so the PTAT pump puts bandwidth_max at 3.10 MHz at ss. Attempt
       3 makes Iu a constant share less a PTAT share, with ICPSCALE codes 2 / 3 / 6 at ss / tt /
       ff: the bandwidth then holds 1.270 to 2.770 MHz with at least 55.4 deg at all nine corner
       and temperature points and pn_check_db stays 0.98 / 4.25 / 1.02 dB (schematic ring,
       scratch copy). Attempt 4 drew the ring with 6 um diodes (v29), took 64 held points of
       the cycle and landed it with that bias and codes 0 below a band sum of 38 and 2 from 38:
       theta 0.721 / 0.855 / 0.692 and pn_check_db 0.63 / 6.30 / 0.51 dB at tt / ss / ff, every
       other model, loop and osc row met (extracted ring, runs named in the failure notes,
       commit e818bee). **Open** (pending pn_crosscheck): ss is 0.3 dB over its 6 dB.
   * - R4-4
     - The model matched the transistors with 12 % margin and an unknown cause: the ten
       transistor cycles took back less of the phase step than the loop model, most of it in the
       first cycle after the step (model_match 7.3 / 6.7 / 8.4 % after failure note LB-19).
     - medium
     - The ring's delay to fb against vctl and its frequency lag after a vctl step are measured
       and printed; both are too small to explain the gap. The pump's idle input adds about
       0.7 pF to vctl, which the model's C2 lacked, so the loop bench fits the capacitance on
       vctl with the pump attached and both model comparisons take it (failure note LB-21).
     - Loop bench at tt before and after, ss and ff after (``signoff sim signoff/pll.toml loop
       --corner tt -j 1``, ring extracted); tests/test_loop_ring_vctl.py.
     - step_error_pct 7.27 to 2.84 % (tt), 6.65 to 2.36 % (ss), 8.44 to 4.41 % (ff);
       ring_freq_lag_ps 285 / 283 / 260, ring_fb_delay_ps_per_v -56 / -36 / -34, vctl_load_pf
       0.70 / 0.70 / 0.67 (schematic, ring extracted). The model bench now adds the pump's and
       the ring's load on vctl to each loop's C2 (failure note MB-15): the phase margin fell to
       57.0 / 54.8 / 58.2 deg and bw_max at ff rose to 2.810 MHz, inside their limits (model,
       ``signoff sim -j 1 signoff/pll.toml model --corner tt`` and ss, ff).
   * - R4-5
     - The model reports failures from an if-and-display task, not SystemVerilog assertions, so no
       tool sees them as assertions.
     - low
     - Every check of the loop model is an immediate assertion (``assert ... else $error``) that
       Icarus and Verilator report with its file and line. The model still counts each failure in
       failures, so every bench and test that reads the count fails as before.
     - tests/test_model_assertions.py: three deliberate test bugs applied to copies (codes on the
       rising edge, an unreset lock flop, lock after one window) in Icarus, through the logic
       bench and in Verilator, and the 20-message limit; ``make test``; ``signoff sim
       signoff/pll.toml logic``.
     - Each planted bug fails its run: logic bench failures = 1 on the patched copy, C bring-up
       failures = 8. The clean logic bench has failures = 0 and unknown_outputs = 0, every case
       with no model assertion (model).
   * - R4-6
     - A count of fb at two control voltages cannot set the bandwidth, and a part calibrated
       cold keeps its setting as it warms.
     - high
     - Iu is about 70 % PTAT, with ICPSCALE for the process step (Blocks, ports and polarity,
       sections Bias block and Process step), so no count sets the pump current. A loop-model
       case locks with the -40 C block figures and moves them to the 125 C figures over 50 us
       while locked.
     - Model bench at the temperature ends (rows bandwidth_min_temp, bandwidth_max_temp,
       phase_margin_temp); tests/test_warm_up.py with the model_temp figures of tt, ss and ff at
       -40 and 125 C (``signoff sim signoff/pll.toml model_temp --corner tt,ss,ff --at
       temp=-40,125 -j 1`` on commit 8a949a5).
     - The temperature rows are met (README). The warm-up case misses at every corner and N
       (model, ring extracted): at -40 C the bandwidth is 1.283 to 2.814 MHz with at least
       57.9 deg, but the ring slows 20 to 28 % at a fixed band as it warms, vctl reaches the low
       clamp and lock is lost between about 17 and 97 C, so the band chosen cold has no lock
       point at 125 C and the logic searches again. **Open** (pending warm-up-band).
   * - R4-7
     - A standard-Vt cross pair cannot hold theta in 0.5 to 0.9 over temperature, and the cold
       end can lose start-up.
     - high
     - The pair's overdrive is held by a diode load of the same Vt and length, and the cold start
       is checked at ss, -40 C, 1.71 V and ff, 125 C with vctl = 0.
     - Scratch start-up and range runs on the variants of attempt 2 (failure notes, row
       pn_crosscheck).
     - v25 keeps theta within 0.72 to 0.88 from -40 to 125 C at every corner and starts at
       vctl = 0 at ss, -40 C, 1.71 V (1779 / 351 MHz in bands 0 / 15) and at ff, 125 C (1754 /
       491 MHz), from the bench's kick (schematic). The landed ring (attempt 4, extracted) swings
       fully from vctl = 0 in band 0 at the start of the osc bench's run at -40 and 125 C of every
       corner, now the row ring_starts_at_vctl_zero (``signoff sim signoff/pll.toml osc --corner
       ss --at temp=125`` and ``--corner ff --at temp=-40`` before commit e818bee; the other
       points in CI). A start from the DC point without a kick was not run.
   * - R4-8
     - The rows ref_spur and static_phase_error bind ten mismatch samples at each of tt, ss and
       ff, and their only bench took 9 to 19 minutes a sample with the logic trimming on
       transistors, so it ran outside CI and the rows stayed pending.
     - high
     - A CI form of the pump bench: transistor runs at trim codes 8 and 24, the logic's search
       on the loop model fitted to those two points, then spur and static phase error on
       transistors at the code the search chose. The whole search on transistors stays in
       sweeps/pll.toml as pump_search (``make pump``).
     - Bench pump in CI, ten samples at each of tt, ss and ff (``.ci/run`` on a clean clone of
       commit 8586957); the whole search on transistors, ``make pump``, two samples a corner.
     - Schematic, bench oscillator, model search, in that CI run: all 30 searches ended with
       trim done at the code below their null (codes 10 to 20, nulls 10.2 to 20.0, at least 10
       codes from either end stop); static phase error at most 14.9 ps (tt sample 1) and spur at
       most -86.1 dBc (ss sample 7) against the rows' 100 ps and -35 dBc, both rows met at every
       corner. 91 to 145 s a sample beside the other benches (80 to 121 s in the run of commit
       718f31d, with the same codes). The whole search on
       transistors took 1591 s at tt sample 1 of its own draw (16 -> 15, +5.1 ps, -91.0 dBc,
       ``signoff sim sweeps/pll.toml pump_search --corner tt --samples 2``, and again in 1212 s
       to the same figures), tt sample 2 ended at 16 (+10.1 ps), and at ss and ff two samples
       each ended at 14 and 16 (ss) and 15 and 16 (ff), at most 19.3 ps and -89.6 dBc, in 1143
       to 1354 s (``--corner ss,ff --samples 2 -j 4``, ``--corner tt --samples 2 -j 2``). There the sample's
       own arbiter, with its mismatch, flipped 15 to 23 ps above the corner's flip point in ss
       sample 2, and the CI form takes that flip point without mismatch (Blocks, ports and
       polarity, section Pump bench; pending pump-arbiter-offset). **Open**: the 90 s a sample
       aimed at is missed (run of commit 8586957; in that of 718f31d tt alone met it at 80 to 98 s).
   * - R4-9
     - A short form that drives the PFD and the arbiter from ideal edges would read the static
       phase error and the arbiter's null off by the skew of the real drivers, since fb's path
       through the divider's output stage lags ref's through the reference driver by about
       100 ps.
     - medium
     - Every transistor run of the CI form takes ref through the loop's reference driver and fb
       through the divider's output stage copied from the div cell; the phase error, the
       arbiter's flip point and the PFD's pulses are read at the PFD's pins.
     - Bench pump as R4-8; the arbiter runs ``PUMP_ARBITER=1 signoff sim signoff/pll.toml pump
       --corner tt --samples 0`` (and ss, ff).
     - fb path less ref path 110 / 138 / 87 ps (tt / ss / ff, arbiter runs without mismatch),
       and 106 to 119 / 132 to 138 / 84 to 87 ps in the first cycles of the samples' pump_low
       runs; the arbiter flips at +6.6 / +6.8 / +5.6 ps of phase error, and the model's search
       takes that flip as its arbiter's offset.
   * - R4-10
     - A noiseless search ends at the lower of the two codes between which the votes change
       sign, up to one code (about 6 ps at ss) from the null, and no final vote compares the two.
     - minor
     - Kept: the result is the code at the last sign change, and a tied vote ends the search
       at the tied code with cal done.
     - Logic bench (model) case trim_half, the null exactly between codes 10 and 11, and the
       cases at ±10 % and ±20 %.
     - trim_half ends at 10 and every trim case within one code of its null (``signoff sim
       signoff/pll.toml logic``). A sweep of the mismatch from -22.4 % to +22.4 % left 2 of 29
       nulls 1.26 and 1.39 codes off, each just above a trial reached by a large step up
       (scratch copies, failure note L-6).
   * - R4-11
     - At ss, N = 16 locks at vctl 0.350 V with the low clamp's onset at 0.348 V. Below its onset
       the clamp gives about 0.5 uA a mV, and 75 nA at N = 10 is already 100 ps of static phase
       error.
     - high
     - The model's part: the loop model takes each clamp's measured curve (five points of its DC
       sweep) in place of a hard clamp level, and the model bench prints each lock point's
       distance to both onsets, with the row clamp_margin (40 mV at least, every band the search
       can end on). The cell's part: RB shortened from 71 to 61 um and RM lengthened as much, so
       vloref falls 50 mV and vhiref stays. The low clamp's tail and threshold run from a long
       diode of their own, the pair is 64 um² a side and the mirror standard-Vt with a dummy, each
       group common-centroid (Blocks, ports and polarity, section Charge pump).
     - Model bench row clamp_margin at tt, ss and ff. Loop model known answers (a clamp leak of
       148.8 nA gives 138.7 ps of static phase error, both clamps). The cell's part: model bench
       at ss and model_temp at both temperature ends of each corner (vlo_onset_v and every lock
       point), scratch DC sweeps with mismatch for the scatter, trim and vmid benches.
     - The model's part: 152.8 / 49.0 / 205.2 mV at tt / ss / ff, the smallest at N = 16, band 0,
       ss (model, ``signoff sim -j 1 signoff/pll.toml model --corner tt`` and ss, ff, with the
       lowered clamp in the working tree).
       The cell's part (schematic): onset 0.301 V and margin 48.8 mV at ss, 125 C (``signoff sim
       signoff/pll.toml model --corner ss``). At the temperature ends (``signoff sim
       signoff/pll.toml model_temp --corner tt --at temp=-40`` and the others) the margins are
       159.2 / 143.3 mV (tt, -40 / 125 C), 128.9 mV (ss, -40 C) and 205.2 / 44.5 mV (ff, -40 /
       125 C), and 152.8 mV at tt, 27 C (``signoff sim signoff/pll.toml model --corner tt``). The
       smallest is 44.5 mV at ff, 125 C, for N = 13 in band 4, one of the bands the search can
       end on. The ss, -40 C figure was first read with the committed benches, because the
       working tree's band ramp left a hole there (failure note MB-14); after that fix the same
       run gave the same 128.9 mV. The onset's scatter fell from 13 to 14 mV to 2.6 to 2.8 mV (1 sigma, 20
       mismatch samples at tt and at ss, 125 C, scratch DC sweeps of the bias and pump cells).
       The high clamp is unchanged: vhi_v 1.201 to 1.316 V over these runs.
   * - R4-12
     - The divider, pump and bias cells carried no wire capacitance. 1.5 to 2 fF a node on the
       prescaler's 5 to 8 fF nodes would slow it 15 to 25 %, more than the 10 % margin shown.
     - medium
     - The cell's part: estimated wire loads to vss on every internal node of the prescaler
       flops, on mc and on the clock nets clk, cclkb, cclk, cclkb2, j1 and outb (0.3 to 5.1 fF),
       on the pump's ps, ns, dmp, iu and vbp (7 to 30 fF) and on the bias lines (1.7 to 27 fF),
       each a route length at the sky130hd met1 or met2 figure with neighbours (0.17 and
       0.136 fF/um) of the OpenROAD flow. Blocks, ports and polarity lists them (sections
       Divider, Charge pump, Bias block). The divider part: the divider bench's transient runs a
       case at 1.25 times the ring's clock at the clamp after its other two, on request
       (DIV_CASE_125=1), because it adds about half the bench's time; row divider_speed_125.
     - Divider bench at tt, ss and ff (row divider_speed), pstep bench at tt (row
       icpscale_table), model, trim and vmid benches. The divider part: divider bench with
       DIV_CASE_125=1 at tt, ss and ff (row divider_speed_125, pending while CI does not run it).
     - The cell's part (schematic, with the lowered clamp of R4-11): divider bench at ff, 0
       errors at the clamp (1517.4 MHz, vctl 0.290 V), 10 % above it (1669.1 MHz) and 25 % above
       it (1896.8 MHz) (``signoff sim signoff/pll.toml div --corner ff``). pstep at tt: band sum
       28, code 2, as the table (icpscale_table_ok = 1). vmid_drop_mv 3.17 at tt, trim_direction_ok
       = 1 at tt. The divider part (schematic, the extracted ring core's waveform recorded at the
       clamp): div_ok_125 = 1 at 1457.38 / 1061.60 / 1894.69 MHz (tt / ss / ff), every N counted
       right, and 0 errors at the clamp and 10 % above it (``DIV_CASE_125=1 signoff sim -j 1
       signoff/pll.toml div --corner tt`` and ss, ff). The case runs in every sign-off since
       commit 5fb023f; with the register's loads locked to fb (D-13) the clean-clone .ci/run of
       commit ea271c9 read div_ok_125 = 1 at tt, ss and ff.
   * - R5-2
     - The datasheet set a wrong process step: it told the production test to write ICPSCALE 0
       for a band sum of 0 to 25, 2 for 26 to 35 and 6 for 36 to 105, where the driver and the
       benches use code 2 from band sum 38, else 0, and it called Iu "70 % PTAT", the reverse of
       the present bias.
     - high
     - scripts/datasheet.py generates the datasheet's ICPSCALE table from the driver's steps
       (pll_icpscale_for_band_sum in sw/pll_driver.c), and the bias text describes the present
       cell: a constant share (whole fingers of M1 copying Iref) less 3/4 of the PTAT cell, so Iu
       falls with temperature.
     - tests/test_icpscale_agreement.py fails when the driver, benches/icpscale.txt, the benches'
       design table, the datasheet or the blocks guide disagree (a case for each).
     - The table reads band sum 0 to 37: code 0, 38 to 105: code 2, with the pstep sums of
       benches/icpscale.txt beside each step; the test passes in `make test` of the clean-clone .ci/run of commit 10c681c.
   * - R5-3
     - Jitter and the correlation model were checked at N = 13's lock point only, where the
       ring's triode loads are not at their weakest.
     - high
     - The model bench measures the ring's noise at the lock point with the highest vctl over
       N = 10 to 16, measures theta at the lowest as well, prints theta at every N (the five
       between as an estimate linear in vctl) and takes the rows jitter, jitter_stretch and
       pn_crosscheck from the noise point (failure note MB-16). The lock points are not moved.
     - Model bench at tt, ss and ff (rows jitter, pn_crosscheck).
     - Model bench in the clean-clone .ci/run of commit 10c681c (model, ring extracted):
       noise points tt N = 14, 0.661 V, theta 0.828, pn_crosscheck 4.76 dB, jitter 4.26 ps;
       ss N = 14, 0.706 V, theta 0.902, 10.44 dB, 11.47 ps; ff N = 12, 0.675 V, theta 0.678,
       1.06 dB, 2.21 ps. jitter met (limit 12 ps), jitter_stretch missed at ss. **Open**:
       pn_crosscheck missed at ss (pending, with attempts 1 to 4); the ring's mend (theta at
       most 0.90 at every lock point) belongs with the temperature hold.
   * - R5-5
     - The pump bench ran on a lock point, Kvco, loop phase and arbiter flip point typed from
       scratch runs, a sample's own arbiter offset never entered its search, and ss sample 5 gave
       no value because its run at trim 24 had not settled within the 15 ps bound.
     - high
     - The lock point, Kvco and loop phase come from benches/lock_points.txt, generated by
       scripts/lock_table.py from the loop bench's logs; the loop bench's rows lock_table_vctl
       (10 mV) and lock_table_kvco (5 %) fail when the design moves away from it. Each sample
       bisects its own arbiter's flip in six open-loop cycles, and the model's search takes it
       (PB-21). A tied run goes on a cycle at a time until its window has settled, up to 30
       cycles (PB-20).
     - Pump bench, ten samples at tt, ss and ff (rows ref_spur, static_phase_error); loop bench
       rows lock_table_vctl and lock_table_kvco; tests/test_pump_bench.py and
       tests/test_lock_table.py.
     - The clean-clone .ci/run of commit 10c681c: ref_spur worst -88.12 dBc (ss sample 9),
       static_phase_error worst 12.98 ps (ss sample 10), 30 of 30 samples with a value (ss
       sample 5: code 27, 10.87 ps); lock_table_vctl 0.01 to 0.02 mV, lock_table_kvco 0.00 %.
       The whole search on transistors (make pump) was not run again on the present ring
       (pending pump-search-record). On the present ring (failure note PB-24) the whole search
       ended with cal done in all six samples, at codes 19, 19 (tt), 20, 19 (ss) and 17, 19
       (ff), inside the CI form's spread at each corner, with 9.61 ps and -91.30 dBc at worst;
       the clean-clone .ci/run of commit ea271c9 gave the CI form's rows again with 30 of 30
       samples.
   * - R5-6
     - README and datasheet tables and plots came from the run of commit 883b376, the previous
       ring and bias.
     - medium
     - `make tables RUN=... COMMIT=...` writes the README's and datasheet's tables and a run
       record (commit, sha256 of cells/ and rtl/, kit and ngspice versions); `make tables-check`,
       run by `make test`, fails when the record no longer matches the tree.
     - tests/test_results_table.py, tests/test_datasheet.py; the tables of the clean-clone
       .ci/run of commit 69decee.
     - README, datasheet, their run record and the three plots come from the clean-clone
       .ci/run of commit 69decee; `make tables-check` passes on the tree.
   * - R5-7
     - CI would not finish on a two-core machine: 226 to 283 core-minutes.
     - high
     - Every bench prints its ngspice steps, rejected steps and Newton iterations (sim_steps,
       sim_rejected, sim_newton), and CI's bench-time report prints them beside each time. Runs
       that were simulated twice (the oscillator bench's plans, O-8), simulated but not read (the
       loop's stand-in ring waveform, LB-22) or held a register and a bias that do not move
       (the divider, D-12) were removed; the pstep plan's margin went. Tolerances tighter than
       ngspice's default stay where they move figures (BD-4, BD-5, PB-22). The ring's band table
       is a generated table that each run guards with two ramps (MB-18), the divider's loads
       are locked to fb (D-13), the pump's runs end at their last measured edge (PB-23) and the
       oscillator's later runs start from a recorded state (O-9).
     - `.ci/run` prints wall and core time.
     - The clean-clone .ci/run of commit 10c681c: 2413 s on 8 cores and 217 core-minutes,
       SIGNOFF OPEN (pll) and PASS (ring); rows 1809 s, then the faults 602 s. The clean-clone
       .ci/run of commit 69decee (the divider's bias block put back): 2733 s and 230
       core-minutes, the same verdicts. The clean-clone .ci/run of commit ea271c9: 1903 s on 8
       cores and 168 core-minutes, SIGNOFF OPEN (pll, pn_crosscheck alone) and PASS (ring);
       rows 1556 s, then the faults 344 s. On two cores (``taskset -c 0,1 .ci/run``, a clean
       clone of the same commit): 4765 s and 148 core-minutes, the same verdicts and figures,
       within the 110 minutes asked. The clean-clone .ci/run of commit 0ed4f1b (kit cells
       extracted, R6-1): 4595 s and 395 core-minutes on a machine about twice as slow; no
       two-core run. **Open**: the 30 minutes on 8 cores are missed (pending ci-time).
   * - R5-12
     - The CI budget did not close: model_temp, pstep and `make test` were left out of the
       tally, and the supply rows, hold checks and per-sample arbiter add more.
     - medium
     - Every bench is counted in the tally that CI prints (the shell's children's user and
       system time), and the divider's 1.25x case and the per-sample arbiter are in it.
     - `.ci/run` on a clean clone.
     - The clean-clone .ci/run of commit 10c681c: 217 core-minutes against the 170 aimed at
       (loop 44.1, pump 43.8, osc 28.4, model_temp 19.2, model 15.5, divider 15.4, buffer
       13.9, trim 12.6, pfdarb 7.7, pstep 5.2, flow 5.1 core-minutes of the benches' own
       times); 230 in the clean-clone .ci/run of commit 69decee. The clean-clone .ci/run of
       commit ea271c9: 168 core-minutes, within the 170 (pump 45.8, loop 33.8, osc 26.7, buffer
       15.7, model 10.0, trim 9.1, divider 8.8, model_temp 7.2, pfdarb 7.1, flow 5.0, pstep 4.8
       core-minutes of the benches' own times). The clean-clone .ci/run of commit 0ed4f1b: 395
       core-minutes on a machine about twice as slow, estimated at about 210 on the earlier one.
       **Open** (pending ci-time).
   * - R6-1
     - Kit flops, as drawn, set again after a short reset: PFD bursts, no lock.
     - high
     - Reset delay, 1.2x margin (P-11).
     - Row pfd_single_pulse, kit cells extracted.
     - One pulse at tt, ss, ff (clean-clone .ci/run of commit 0ed4f1b).
