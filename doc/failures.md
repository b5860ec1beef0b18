# Design failures

Each entry: symptom, cause, fix, and the run that showed it. Runs named
`loop.py --behavioural ...` are design runs of the loop bench with some cells
swapped for the behavioural stand-ins of model/spice/behavioural.spice (model);
all others are on the schematic.

## Loop closure on behavioural blocks

### F-1: behavioural divider started with its output high
- Symptom: in the all-behavioural loop at tt, vctl rose from the preset 0.547 V to
  0.706 V before the first reference edge, and the phase error then swung to -9 ns;
  no lock in 2 us.
- Cause: the XSPICE divider's count started inside its high phase, so fb was high at
  t = 0; the PFD's dn flop set on it and, with no reference edge yet, the pump sourced
  for 18 ns.
- Fix: the stand-in divider starts its count in the low phase (i_count = high cycles),
  as the transistor divider does out of reset.
- Run: `benches/loop.py --behavioural ring,bias,pfd,cp,lpf,div,buf,arb --tstop 2e-6` at tt
  (locked = 0); after the fix, with --tstop 3e-6: locked = 1, final phase error -3.8 ps.

### F-2: the transistor PFD came out of the operating point with its dn flop set
- Symptom: with the transistor ring, bias, PFD and arbiter (pump, filter, divider and
  buffers behavioural) at tt, vctl rose from the preset 0.486 V to 0.590 V before the first
  reference edge, the phase error swung to -6.2 ns, and the loop had not settled after
  2.5 us (locked = 0, drift 60 ps over the last 10 cycles).
- Cause: the PFD's flops have no reset pin; the operating point left the fb flop set, so
  dn held the pump sourcing until the first reference edge. Presetting the PFD's outputs
  (up, dn) did not help: the flop's storage node, behind its output inverter, kept its state.
- Fix: the loop bench holds the PFD's reset net low through the operating point
  (`.ic v(xpll.xpfd.rn)=0`), which clears both flops' storage; released at t = 0.
- Run: `benches/loop.py --behavioural cp,lpf,div,buf --tstop 2.5e-6` at tt, and a 12 ns
  debug run of its deck with up, dn, qu, qd written out.

### Swap order and outcome (loop bench at tt, N = 13, reference 1.4 ns ahead of fb at the start)

| cells on transistors (the rest behavioural) | locked | final phase error | run |
|---|---|---|---|
| none | 1 | -3.8 ps | `loop.py --behavioural ring,bias,pfd,cp,lpf,div,buf,arb --tstop 3e-6` |
| bias | 1 | -2.4 ps | `loop.py --behavioural ring,pfd,cp,lpf,div,buf,arb --tstop 3e-6` |
| bias, ring | 1 | -2.6 ps | `loop.py --behavioural pfd,cp,lpf,div,buf,arb --tstop 3e-6` |
| bias, ring, pfd, arb | 0 (F-2) | 48.8 ps, drifting | `loop.py --behavioural cp,lpf,div,buf --tstop 2.5e-6` |
| bias, ring, pfd, arb, cp, lpf (after F-2's fix) | 1 | -5.2 ps | `loop.py --behavioural div,buf` (2 us) |
| all | 1 | -22.1 ps | `loop.py` (2 us), the sign-off bench's own form |

Each is a design run of `benches/loop.py` with the corner's model header and the cells'
netlist assembled in a scratch folder (sign-off's `loop` bench runs the last row).

## Bias block (schematic; scratch runs of the block, then `signoff sim signoff/pll.toml vmid --corner tt|ss|ff`)

- **B-1** Symptom: the ss run stopped with "Fatal: Pclm not positive" for a 0.42/20 um pfet.
  Cause: that size lies outside the model's valid range. Fix: two 0.42/10 in series. Run:
  scratch operating point at ss.
- **B-2** Symptom: one bias stack sat at 2 mV at tt. Cause: the regular pfet's |Vth| of about
  1.1 V at long L leaves no headroom. Fix: low-Vt devices in the mirrors, stacks and output
  stage. Run: scratch operating point at tt.
- **B-3** Symptom: Iu 18 % high (2.065 uA). Cause: narrow-width effect in a 2.8 vs 8 um mirror.
  Fix: M1 drawn as three identical fingers, iu one of them. Run: scratch operating point at tt.
- **B-4** Symptom: the reference loop's phase margin was 47..57 deg. Fix: 1 pF Miller plus
  40 kohm nulling resistor (78..80 deg). Run: scratch loop-break AC run.
- **B-5** Symptom: start-up after en took 1.1..2.1 us. Cause: the amplifier's 2 uA tail slewed
  its Miller cap. Fix: 6 uA tail (0.26..0.48 us). Run: scratch start-up transients.
- **B-6** (bench) Symptom: a false 0.05 us start-up time. Cause: the injector's kick crossed
  90 % first. Fix: the measure requires Iu to reach 90 % and stay within 10 %. Run:
  `signoff sim signoff/pll.toml vmid --corner tt`.
- **B-7** Symptom: with the PTAT share added, the model bench's t_bias read 3.4 to 5.8 us at -40
  and 27 C (0.3 to 0.85 us before). Cause, in part: the PTAT cell started only from XMst's 0.1 uA,
  which charges the pair's 3.5 pF of gates in microseconds. Fix: a second start-up circuit (weak
  pull-up, a copy of the pair's diode as detector, an injector on pgt). The rest of the reading
  was MB-11. Run: `signoff sim -j 8 signoff/pll.toml model --corner tt,ss,ff --at
  temp=-40,27,125`, and the bench's bias deck with the cell swapped, at six of those points.
- **B-8** Symptom: with the constant share cut to a 0.45 uA finger of M1, the pump's iu line
  stood at 0.648 V 1 us after en rose (tt, -40 C), against 0.728 V settled. Cause: the old
  1.5 uA finger's start-up kick had charged the line's 10 pF or more of mirror gates, and the
  smaller finger's kick did not. Fix: XMiu back to the full unit finger and the surplus copy of
  Iref taken back by an NMOS from the bnd line (XMiuc). Run: the bench's bias deck at tt, -40 C,
  with v(iu), pgt, na and the output devices' currents saved.
- **B-9** (design) XMQA, XMQB, XMWA and XMWB were first named XMPA, XMPB, XMNA and XMNB, and
  XMPB was already the bnd line's PMOS. ngspice accepted the two XMPB while their models differed
  and stopped with "device already exists" once they did not. Fix: new names; a one-off awk listing
  of the instance names in each subcircuit of cells/ found no other repeat. Run: the bench's bias
  deck with a low-Vt variant.

## PFD and arbiter (schematic; `benches/pfd_arb.sp` and scratch sweeps at tt, ss, ff)

- **P-1** Symptom: "Timestep too small" at a PWL breakpoint where a source drove a kit
  buffer directly. Cause: not found (only with ngbehavior=hsa). Fix: 2 kohm and 50 fF source
  impedance in front of each kit buffer, as a real driver has. Run: scratch decks.
- **P-2** Symptom: reset pulse 420 ps at ss (limit 400) with a kit NAND2 and buffer. Cause: one
  nand2_1 drives eight RESET_B gates slowly. Fix: a pair of transistor NAND2s with swapped
  inputs (also equalises the up and dn paths), 0.75x sizing: 364 ps at ss, 185 ps at ff.
  Run: scratch reset sweeps at ss and ff.
- **P-3** Symptom: the arbiter flipped 40/59/30 ps (tt/ss/ff) after ref's edge, ss beyond the
  30 ps budget. Cause: the StrongARM's decision delay. Fix: d and its complement both two
  stages after fb, which moves the decision back onto ref's edge (12/19/8 ps). Run: scratch
  arbiter sweeps.
- **P-4** Symptom: 5..9 ps up/dn skew. Cause: a single NAND2's stacked inputs. Fix: the
  swapped-input pair (3..5 ps left). Run: `benches/pfd_arb.sp`.

- **P-5** (phase flag, found on reading the timing, no run of the faulty form) Symptom: with
  one kit flop clocked by ref delayed 1.6 ns sampling up OR dn, as first planned, a leading fb
  would never set pherr. Cause: when fb leads, dn is reset about 0.3 ns after ref's edge, long
  before the delayed sample. Fix: dn is sampled by a like flop clocked by fb through a like
  delay line, and the two samples are ORed (dummy flops on upb and dnb keep the pairs loaded
  alike). Run: `signoff sim signoff/pll.toml pfdarb --corner tt|ss|ff`: lead thresholds
  -856.5 / -1058.5 / -656 ps, lag +844 / +1041 / +644 ps.
- **P-6** (bench) Symptom: the pfdarb bench at tt stopped at its 5 minute time-out once the flag
  was in. Cause: the flag's eight delay cells and four flops make each simulated ns about four
  times dearer under the deck's tight trtol, and the deck runs 0.92 us longer. Fix: the bench
  entry's limit raised from 5 to 15 minutes. Run: `signoff sim signoff/pll.toml pfdarb --corner
  tt` (time-out), then the same run in 10 min; a 300 ns scratch slice of the deck took 25 s
  against 5.8 s with the old PFD.
- **P-7** (bench, R3-5) Symptom: a failed balance search left pfd_balance_ps = 1e6 and the run
  passed. Cause: sign-off reads a line `Error: measure failed: ...` as a failed measure named
  `failed:`, not as an error. Fix: every failed search or missing edge prints an `Error:` line
  that does not begin with `measure`, which voids the run. Run: a scratch control-block deck
  of both wordings, its log parsed by sign-off's own log reader. A whole pfdarb run with a
  failing search was not made.
- **P-8** (delay cell choice) Symptom: the kit's dlygate4sd3_1 gave 0.40 ns at tt and 0.34 ns at
  ss, and with model checks on, its long high-Vt PMOS stopped the ss run with "Fatal: Dsub =
  -0.14 is negative". Cause: the device lies at the edge of the kit's model bins (sign-off's
  runs set ng_nomodcheck). Fix: clkdlybuf4s50_1, 0.41 / 0.54 / 0.32 ns a cell (tt / ss / ff),
  four in a line. Run: a scratch deck of seven kit delay cells, each driven by a clkbuf_2 into
  3 fF, at tt, ss 1.71 V 125 C and ff 1.89 V -40 C.

- **P-9** (CI time) Symptom: the loop bench took 1223 s of transistor loop at tt and 2165 s at ff
  in the clean-clone CI run, and the pump bench 11 to 16 minutes a mismatch sample. Cause: the
  flag of P-5 had two lines of four delay cells and four flops (about 170 devices), toggling
  every cycle, in every deck with the PFD. Fix: one line on up OR dn and one sampling flop (about
  60 devices): up OR dn is high for the phase error plus the reset pulse, so one sample flags
  either sign. With four dlygate4sd3_1 the ss threshold fell to 0.64 ns (its long high-Vt
  devices speed up at 125 C while the reset pulse grows); with three clkdlybuf4s50_1 the ff
  threshold was 0.54 ns, next to the loop bench's 0.5 ns step; so the line has four
  clkdlybuf4s50_1. This line still swallowed short pulses (P-10). Runs: a 1.2 us slice of
  the pump bench's ss sample 2 deck, 116 s with the old PFD and 73 s with the new (four
  dlygate4sd3_1); `signoff sim signoff/pll.toml loop --corner tt` (run loop_tt) with the
  same cells, loop_run_s 883 against 1223 (its lock is void: the flag was stuck low, P-10);
  `signoff sim signoff/pll.toml pfdarb --corner tt|ss|ff` for the thresholds.

- **P-10** Symptom: in the pump bench at tt without mismatch the loop sat at -10 ps, but pherr
  stayed high for 260 cycles and the logic never read lock until an acquire time-out's
  precharge. Cause: the line of P-9, launched by up OR dn itself, swallowed every pulse up to
  about 390 ps wide (the reset pulse plus 140 ps of error), so in lock the flop never clocked
  and kept its power-up 1. The pfdarb bench missed it: its balanced cycles after the flagged
  sweeps read the held 1 and nothing checked them. Fix: a kit dfrtp one-shot, set as up OR dn
  rises and cleared by the line's end, launches the line, so the line always carries a pulse
  as long as itself (three cells then give the thresholds in the PFD's design note). The pfdarb
  bench now requires pherr low on the balanced cycle after each flagged stretch
  (pherr_clears = 2). Runs: `signoff sim sweeps/pll.toml pump --corner tt --samples 0`; a trace
  of the pfdarb deck's px, line and pherr with the old line (pherr 1.8 on the balanced cycles
  106, 128 and 129); `signoff sim signoff/pll.toml pfdarb --corner tt|ss|ff` with the one-shot.

- **P-11** Symptom: with the kit cells simulated as their layout extracted with capacitance
  only, the PFD fired again after its own reset, 5 / 10 / 3 up or dn pulses in one reference
  cycle at tt / ss / ff (aligned and 1 ns either way, row pfd_single_pulse), and the pfdarb deck
  voided its run (pherr stuck high). With the kit's plain netlists every bench had seen one
  pulse. Cause: the PFD had no reset delay: RESET_B was low only for the NAND's delay and the
  flops' reset-to-Q, 327 / 458 / 242 ps, and it released before the dfrtp_1's master latch had
  cleared while its clock was still high, so the flop set again. Scratch sweeps of the PFD alone
  with the extracted kit cells bracket what the flop needs: a fast two-inverter delay gave
  355 / 485 / 266 ps of low reset and one pulse, the bare PFD failed at 327 / 458 / 242 ps, and
  at ss, 1.71 V, -40 C the bare PFD failed at 465 ps and the fast delay passed at 495 ps. Fix: a
  reset delay of two inverters, the first with 0.35 um channels, the second sized to drive both
  reset pins sharply; it gives 436 / 609 / 323 ps of low reset, at least 1.2 times the longest
  low time that failed, and one pulse at tt, ss, ff and at the crossings of 1.71 and 1.89 V with
  -40 and 125 C. The aligned up and dn pulse grows to 538 / 719 / 403 ps (row pfd_reset_pulse,
  400 ps, pending): the extracted flop alone needs more than 400 ps of low reset at ss. On the
  cell as committed, scratch decks of the PFD alone gave one pulse at all ten crossings of ss, ff
  and tt with 1.71 / 1.89 V and -40 / 125 C, with 390 to 590 ps of low reset (590 ps at ss,
  1.71 V, -40 C, where the bare PFD failed at 465 ps). The cell's own comment gives 441 / 611 /
  329 ps, the figures of the scratch variant with 2 fF more at the NAND's output; the cell
  gives 436 / 609 / 323 ps, and its comment is left for the next change to cells/, because the
  run record hashes cells/. The
  benches now list the kit cells with `parasitics = "c"`; the PFD and trim decks run as command
  benches (benches/deckrun.py), because a deck bench gets the kit's plain netlist for the kit
  cells inside the project's cells. Runs: `signoff sim signoff/pll.toml pfdarb --corner
  tt|ss|ff` before and after (pulse counts by benches/pfd_pulses.py), and scratch decks of the
  PFD alone at the corners and crossings.

## Charge pump (schematic; scratch DC decks and `signoff sim signoff/pll.toml trim --corner tt`)

- **C-1** Symptom: dump node 100 mV below vctl at 1.25 V. Cause: regular-Vt mirror loads in
  the dump buffer. Fix: low-Vt loads. Run: scratch DC sweep.
- **C-2** Symptom: high clamp sank only 0.5 uA at 1.4 V; low clamp reached 28 uA only at 0.21 V.
  Cause: diode loads starved the clamp pairs. Fix: low-Vt mirrors, wider pairs, x36 output
  mirror. Run: scratch DC sweep.
- **C-3** Symptom: zero-charge skew +41 ps at trim 16. Cause: the pre gates in the vctl paths
  alone moved the shared source and sink nodes at every switch. Fix: matched always-on
  copies in the dump paths (-32 ps left). Run: first trim transient at tt.
- **C-4** Symptom: source switches switched at a gate level near ground, the sink's near 1 V
  (+34 ps left). Fix: identical transmission gates on both sides. Run: scratch transient.
- **C-5** Symptom: 0.85 fC a cycle shared into vctl. Cause: +4.5 mV dump-buffer offset. Fix:
  longer OTA devices and a 10 % wider input (+2.7 ps at trim 16). Run: `trim` at tt.
- **C-6** (bench) Symptom: 4.5 min a transient at a 5 ps step. Fix: 50 ps maximum step with
  reltol 1e-4, five cycles, vctl started at vmid. Run: `trim` at tt (104 s).
- **C-7** Symptom: at ss, 125 C, N = 16 locked at vctl 0.350 V with the low clamp's onset at
  0.348 V, and the onset scattered 13 to 14 mV (1 sigma) over 20 mismatch samples. Cause:
  vloref sat only 6 mV under the slowest lock point, and the clamp's tail and threshold sources
  ran in weak inversion from the shared aux diode beside a small lvt pair and mirror. Fix: RB
  71 -> 61 um and RM 170 -> 180 um (vloref 50 mV lower, vhiref unchanged), an own long diode
  for tail and threshold, a 64 um² pair, a standard-Vt mirror with a dummy on the reference
  side, each group common-centroid (2.6 to 2.8 mV). Run: `signoff sim signoff/pll.toml model
  --corner ss` (onset 0.301 V, clamp_margin_mv 48.8), scratch DC sweeps with mismatch.
- **C-8** Symptom: the first larger clamps rang after a 24 uA sink switched on (vctl swinging
  0.18 to 0.42 V over 150 ns at tt). Cause: 4 um long mirror gates (about 0.5 pF on la) put
  that node's pole under the clamp loop's crossover, and a doubled output mirror raised the
  crossover. Fix: the mirror at L = 2, and the output mirror x18 with the pair at twice the
  current, so the gain stays as before. Run: scratch transient of the bias, pump and filter.
- **C-9** (kit) Symptom: "Fatal: Vsat at current temperature ... is not positive" for fingered
  devices of 1 and 2 um fingers at L = 4 (nfet_01v8_lvt w=4 nf=2, pfet_01v8 w=4 nf=4 and
  w=4 nf=2), at 27 and 125 C. Cause: those finger sizes fall outside the bins the kit picks for
  them. Fix: 4 um PMOS fingers at L = 4 and 4 um NMOS fingers at L = 2. Run: scratch DC sweeps.

## Output buffer (schematic; scratch runs and `signoff sim signoff/pll.toml buffer --corner tt|ss|ff`)

- **U-1** Symptom: ngspice stopped with "u0 not positive" for a 6 um nfet at L = 0.15 (the
  5..7 um bin). Fix: the driver NMOS as 4 fingers of 2 um. Run: scratch sweep.
- **U-2** Symptom: duty spread 49.0..50.6 % over six mismatch seeds. Cause: input pair
  W = 2, L = 0.15 (offset sigma about 16 mV). Fix: W = 3, L = 0.25 (49.6..50.25 %). Run: scratch
  mismatch runs.
- **U-3** Symptom: 52.0 % duty at ss. Cause: a 4/10 driver into 200 fF moved the duty 2 % per
  20 % of P/N ratio. Fix: 8/20 driver, P/N 2.2. Run: scratch corner runs.
- **U-4** Symptom: the self-biased inverters took 15 periods to settle. Cause: 100 kohm
  feedback. Fix: 55 kohm (6 periods), driver ratio re-centred. Run: scratch runs.
- **U-5** (bench) Symptom: a short run in band 15 caught three edges and failed. Fix: the band
  interpolated from bands 0 and 8, two periods accepted in the search. Run: `buffer` at tt.

## Ring (schematic; scratch runs, then `signoff sim signoff/pll.toml osc --corner tt|ss|ff`)

- **R-1** Symptom: the first cut (NMOS 6/0.3, regular-Vt PMOS, loads 6/0.3, fixed load with
  its gate on vss) never oscillated: stage 1's outputs sat at 0.07 V, stage 2's high.
  Cause: a pseudo-differential two-stage ring has a positive common-mode loop, whose gain
  gm_n/(gm_x + g_load) was well above 1. Fix: a wide low-Vt cross pair, a narrower NMOS pair
  and a diode-connected fixed load. Run: scratch start-up runs at five corner points.
- **R-2** Symptom: with the fixed load's gate on vss the ring latched for vctl >= 1.2 V.
  Fix: the fixed load diode-connected; the ring then oscillates with vctl at vdd. Run:
  scratch vctl sweeps.
- **R-3** Symptom: at ff, 125 C the ring started only above vctl = 0.45 V. Cause: load and
  diode too strong against the cross pair. Fix: smaller load and diode. Run: scratch sweep.
- **R-4** (bench) Symptom: "Timestep too small" when 0 V sources drove the band-switch gates
  of a dead ring. Fix: code bits tied to the rails through resistors. Run: scratch runs.
- **R-5** (bench) Symptom: singular matrix at fb when the divider was left out of a run.
  Fix: no fb node in those runs. Run: `osc` at tt during its design.

## Divider (schematic; scratch cycle model and pulse-driven runs, then `benches/div.py`)

- **D-1** Symptom: the plain Johnson counter had parasitic cycles (for example N = 12 stuck
  dividing by 4). Cause: a Johnson counter is not self-starting. Fix: J3 takes
  J2·(J1 + J3) in place of J2, equal on every state of the main cycles; the exhaustive cycle
  model then recovers from all 2^9 start states within two output periods. Run: the cycle
  model of the divider's logic (scratch).
- **D-2** Symptom: a 25 ns probe of the divider built on kit cells took 60 s. Cause: about 330
  transistors in the counter. Fix: a transistor counter (148 transistors in all). Run:
  scratch pulse-driven bench (353 s to 141 s).
- **D-3** Symptom: no output from the new counter. Cause: a feedback node named like a
  prescaler node. Fix: renamed. Run: scratch pulse bench at tt, 1.5 GHz (42 errors to 0).
- **D-4** (bench) Symptom: one wrong period at ss and at ff. Cause: the bench changed n at a
  random moment, within 0.2 ns of the divider's load edge. Fix: the bench clocks the code in
  on fb's falling edge, as the logic will (interface condition in doc/blocks.md). Run:
  `signoff sim signoff/pll.toml div --corner ss` and `--corner ff`.
- **D-5** Symptom: in the oscillator bench's divider check, band 15 at Vhi (a clock of about
  190..330 MHz), N = 10, every output period held 5 clock periods at 125 C (tt, ss, ff), and
  one held 9 at ff, -40 C; band 0 counts right. Run: `signoff sim signoff/pll.toml osc
  --corner tt` (and ss, ff). Cause (two faults in dynamic TSPC nodes, found on a pulse-driven
  scratch bench at 190 MHz, ss and tt, 125 C, with the internal nodes written out): (1) charge
  sharing in stage 1 of every TSPC flop: with the clock PMOS on the supply side, the node
  between it and the data PMOS sat at vdd while the clock was high and was dumped onto the
  stage's low output when the flop's own output fell; stage 2's evaluate device half turned
  on and the prescaler flop toggled twice in one clock period (above about 1 GHz the high
  phase ends first, so fast clocks counted right); (2) once (1) was fixed, leakage at ff,
  125 C, 150 MHz: the back end's TSPC flops hold their nodes for up to about 13 ns (the /3
  state) and the shadow flops for up to about 53 ns, and the off clock PMOS leaked them over.
  Fix: in the prescaler's two flops the data PMOS now sits on the supply side and the clock
  PMOS next to the stage's output (same devices); the back end's J2..J4 and the three shadow
  flops are static transmission-gate master-slave flops with minimum keepers (as J1 was).
  The logic is unchanged, so the self-start and N-change proofs on the cycle model stand
  (re-run: no bad case). Checks on the fixed cell (scratch pulse-driven bench, all N = 10..16
  with six changes): 0 errors at ff 125 C and ss 125 C at 150 MHz, ss 125 C at 1.2 GHz, tt
  125 C at 1.6 GHz, ff -40 C at 2.1 GHz; power 0.106 mW at tt, 650 MHz, N = 13; clock pin
  13.0 fF.

- **D-7** Symptom: the reworked divider bench (N from a kit register, R3-4) counted 16 at ss in
  the case 10 % above the clamp (1257 MHz), in the period after a change 15 -> 12 that reached
  the n pins 0.31 ns before out rose; the period holding the change counted 15 (old N,
  allowed). Every other period at tt, ss and ff counted right. Cause: the shadow register
  decoded k4 = n4 OR (n2 AND n1) in an AOI before its flop, so k4 needed about 0.2 ns more setup
  than o and s. The late change reached o and s but not k4, a mixed mode (k4 = 1, o = 0, s = 0)
  that divides by 16. The code register's reference is not locked to the ring during band
  search, so such a change can come at any phase. Fix: four like shadow flops sample the raw
  pins n4, n2, n1 and n0, and k4 is decoded after them (188 -> 206 devices). Run: `signoff sim
  signoff/pll.toml div --corner ss` (errors_fast = 1 before the fix), then the same at tt, ss
  and ff after it (errors = 0 in both cases).
- **D-8** (bench) Symptom: in the divider bench's clamp case vctl did not stay on the pump's low
  clamp. From its .ic of 0.30 V it slid to 0.040 V (tt), 0.035 V (ss) and 0.051 V (ff) by the
  end of the run, so vctl_v was a mean over a slide and the ring ran faster than at the clamp.
  The old bench had the same set-up, so the "2.06 GHz at the clamp" of D-6 was such a mean too.
  Cause: the pump's n pins followed the divider's code, and each new N connects sink-group
  gates (about 3.4 pF at N = 13) to the 1.5 uA iu line, which sagged from 0.708 to 0.40 V and
  took the clamp's threshold with it. Fix: the pump's own n pins are held static (N = 16) by a
  kit buffer, and the register drives only the divider. Note that after a new N the pump needs
  over 1 us before its currents are right, so N must change with pre high. Run: a scratch bias
  and pump deck (600 ns, vctl 0.304 V throughout) and a 200 ns slice of the clamp deck at tt;
  after the fix `signoff sim signoff/pll.toml div --corner tt|ss|ff` holds vctl at 0.304 /
  0.275 / 0.335 V.
- **D-9** (crossing) Symptom: at the crossing ss_rc_low (ss devices, low res and cap,
  1.71 V, 125 C), in the case 10 % above the clamp (1252.5 MHz), the change 13 -> 10 reached the
  n pins 0.20 ns before fb rose; the period holding it counted 13 (allowed) and the next one
  counted 12, neither N. mode_errors_fast was 0, so the shadow bits held the right code one
  period later, and every other period counted exactly its N. The clamp case counted right
  (1138.6 MHz). The cell was the mended one of D-7; the bench was the one before D-8's fix
  (vctl 0.117 V at the clamp). Cause: not settled. The change landed inside the divider's
  interface window (n stable from 1 ns before to 1 ns after out rises), which the bench's free
  reference allows and the judge reads as a miscount. Either the divider must load N whole
  even inside its window, or the logic must keep N changes out of it. Fix: the logic keeps them
  out, because it changes N half a reference period from fb in lock, and the bench now loads N at
  that phase (D-13), where this crossing counts right. Run: `signoff sim -j 1 crossings/pll.toml
  div --corner ss_rc_low --out build/crossings/div_ss_rc_low`.

## Benches in the first whole sign-off runs

- **O-1** Symptom: the oscillator bench failed at ss, -40 C: "div15: no complete divider
  period at vctl = 0.90 V". Cause: with the divider's static back end, its first output edge
  after reset came about 11 clocks in, and the divider step of the bench held only
  2·N + 2 = 22 ring periods (one fb edge in the window). Fix: the divider steps hold
  3·N + 4 ring periods. Run: `.ci/run` on a clean clone (its `signoff run signoff/pll.toml`).
- **O-2** Symptom: the loop bench failed at ss: "4 rising edges after 8e-09 s; at least 5
  needed" while it measured band 12 at vmid. Cause: each band's run was planned for the
  target frequency (650 MHz), too short for the slow bands at ss. Fix: the loop bench walks
  down from the fastest band, plans each run from the band before it and stops at the first
  band slower than the target; a run outside its plan is repeated with the plan widened.
  Run: `signoff run signoff/pll.toml` (first whole run).
- **O-3** Symptom: the divider bench gave no value at any corner in the first whole run: "had
  not finished after 10 minutes". Cause: the ring-driven divider bench takes 5..10 min a
  corner on a loaded machine. Fix: the bench's limit raised to 25 min (the run time stays
  printed, DR-11). Run: `signoff run signoff/pll.toml` (first whole run).
- **D-6** (closed, see its outcome) Symptom: the divider bench at ff (ring at the clamp, 2.06 GHz) counted one
  period of 14 where N changed from 10 to 16 (neither the old nor the new N); every other
  period of every N counted right, and tt and ss gave 0 errors. Cause: not found yet (the
  mode-bit shadow flops load on out's rising edge; their timing against the counter at
  the top clock is the first suspect). Kept as a listed miss (row divider_speed and
  `div-n-change` in signoff/pending). Run: `.ci/run` on a clean clone (`signoff run
  signoff/pll.toml`, bench div, corner ff).
  Outcome: the miss was the bench's. It drove the N bits from independent PWL sources timed for
  1.9 GHz, so the bits landed on different fb edges (R3-4). The bench now drives N from a kit
  register clocked as the logic clocks it, and with the cell as it then stood counted 0 errors
  at tt and ff (ff 2071 MHz at the clamp). It found the real setup fault D-7 at ss.
- **O-4** Symptom: the oscillator bench reported the divider miscounting (6 where 10) at
  ff, -40 C in band 15 at Vhi and band 0 at vctl = 0. Cause: the bench: with the longer
  divider steps (O-1), the first output period after the divider's reset fell inside the
  first step; that period starts from the reset state and is no count of N. Fix: the first
  period after reset is not counted. Run: `.ci/run` on a clean clone, bench osc, ff -40 C.
- **O-5** Symptom: the buffer bench gave no value for 3 of its 30 mismatch samples (ff,
  samples 2, 8, 9): "had not finished after 10 minutes". Cause: with the divider's static
  flops (D-5's fix) the operating point of the bench's first search run failed (dynamic gmin,
  true gmin and source stepping all failed) and ngspice's transient operating point ran on.
  Fix: the bench starts the divider's flops in a set state (`.ic` on their storage nodes,
  masters low, slaves high); a `.nodeset` hint alone was not enough for sample 9. The three
  decks then converged by gmin stepping. Run: `.ci/run` on a clean clone (bench buffer, ff
  samples 2, 8, 9), then the three samples rerun outside sign-off (the bench script with those samples' header and netlist) with the fix.

## Oscillator and divider benches in CI time (R4-2, R4-11, R4-12)

- **O-6** Symptom: the oscillator bench's staircases read their first levels inside the ring's
  start. Band 0 held at 0.30 V (ss, 125 C) ran 5e-4 fast 5 ns after the start, 1e-4 at 45 ns and
  2e-5 at 100 ns; band 1 at -40 C 1.7e-4 at 15 ns and 1e-4 at 40 ns; the ring's schematic 1.3e-3
  at the start. LB-16's 0.2 % came from the loop bench and did not show here. Switching band 5 to
  band 0 within a run made the ring 0.75 % fast at first, still 0.27 % after 60 ns. Steps of
  vctl settle faster but not within the bench's 1.5 ns: in the period after it a 0.1 V step read
  5e-4 off and bit 0 switched on 1.4e-3, and from 4 ns on both were within 1e-4. Cause: the
  plates of the switched-off band capacitors follow the outputs' DC level through their
  keepers, which takes tens of ns, and a plate switched off starts from vss. Fix: each run
  holds its first read level 40 ns, two bands a run with only bit 0 switched on, band 0's sweep
  leading its run as the start, and a read level settles 4 ns before its window. At ss, 125 C
  the figures moved by more than their last digit: f_b00_lo_mhz 820.56 -> 819.79, overlap_pct
  19.81 -> 19.72, s_lock_max_per_v -0.5722 -> -0.5711, the s_bNN figures by up to 1.9 %
  (s_b09_lo_per_v -0.3685 -> -0.3755), f_ratio_min 0.6792 -> 0.6795, and div_load_df_pct 0.092
  -> 0.123, because the divider's own runs have no start and read up to 0.05 % high against a
  table that now reads settled. Runs: scratch copies
  of the bench's band deck at ss, 125 C and -40 C (500 ns in band 0, a band switch 0 -> 5 -> 0,
  vctl steps), then `signoff sim -j 1 signoff/pll.toml osc --corner ss --at temp=125` before
  (441 s, 37 runs) and after (297 s, 20 runs), on a machine loaded to 6 to 8 of its 8 cores.
- **O-7** Symptom: range_high read 40 mV above the low clamp's onset (R4-11) gave 783.93 MHz at
  ss, 125 C with the clamp as it stood (onset 0.3479 V, read at 0.3879 V), a miss. After the
  clamp's reference moved (onset 0.3014 V, failure note C-7) it gave 803.72 MHz at 0.3414 V.
  Cause: the old credit point, vctl = 0.30 V, lay inside the clamp, where the pump cannot hold
  the loop. Fix: none in the bench; the credit point stays at the onset plus 40 mV. Runs:
  `signoff sim -j 1 signoff/pll.toml osc --corner ss --at temp=125` on the clamp before and
  after C-7.
- **D-10** Symptom: the divider bench took 870 to 967 s a corner in the clean-clone CI of commit
  4a3ed84, and the reworked bench's ring-driven clamp case alone took over 6 minutes at tt (23.7
  thousand time points) and then ran again, because the ring at the clamp ran at 1168 MHz
  against the 1500 MHz its plan assumed. Cause: the ring, its buffers and the pump cost about
  half of each time step (11.8 ms against 6.1 ms a point with the divider counting, 40 ns slices
  of the bench's deck at ss on the loaded machine), and each case gave every N 6.5 periods and a
  wait of up to 20 ns for the reference. Fix: a 29 ns probe records the ring at the clamp, and
  one transient replays its waveform (seven harmonics of o1p and o1n) at 1.00 and 1.10 times its
  clock; the register's clock falls at planned times, and each N holds the period under way and
  2.5 of its own. Runs: scratch slices, `signoff sim -j 1 signoff/pll.toml div --corner tt`
  (ring-driven, stopped) and then with `DIV_CASE_125=1` (577 s with all three cases, 0 errors).
- **D-11** (bench) Symptom: clk_cap_ff summed only the positive current into the clk pin over
  the whole run and read high at slow clocks (pending item div-clk-cap-figure). Fix: the charge
  that flows in from the middle of each low phase to the middle of the next high phase, over
  vdd, averaged over the rising edges; 16.40 fF at tt with the divider's estimated wire loads.
  Run: `DIV_CASE_125=1 signoff sim -j 1 signoff/pll.toml div --corner tt`.

- **O-8** Symptom: the oscillator bench took 414 s (-40 C) and 512 s (125 C) at tt with 170 and 235
  thousand time steps, and every schematic run, the divider run in band 15 and at 125 C the band
  14/15 run ran twice. Cause: every plan scaled the nominal tuning by band 0's probe alone, while
  the ring's schematic runs 1.13 to 1.53 times faster than the extracted core and the nominal band
  step errs by up to 28 % in band 15, so those runs fell under 50 steps a cycle and were repeated
  with 1.5 times the margins. Fix: each band pair is planned on the last band measured at its
  fastest level, the divider runs on the measured band table and each schematic pair on the table
  over the previous pair's ratio (0.62 for the first). Steps 125953 (-40 C) and 114746 (125 C),
  runtime 268 s and 231 s, CPU 256 s and 220 s, on a machine shared with other runs. The table
  frequencies moved by up to 5e-4 (f_b12_lo_mhz 452.38 to 452.52 at -40 C, f_b06_lo_mhz 547.57 to
  547.30 at 125 C), the s figures by up to 0.43 %, fmin_mhz 315.39 to 315.43 and 248.87 to
  248.88, overlap_pct 12.87 to 12.88 and 16.26 to 16.27, because the table runs' steps a cycle at
  their fastest level moved from 50 to 54 to 56 to 59 at -40 C and from 71 to 73 to 56 to 57 at
  125 C (the trapezoidal rule's frequency error is about 1e-3 at 50 to 60 steps a cycle);
  div_load_df_pct 0.065 to 0.099 at -40 C, because the divider runs' step is now planned apart
  from the table's. Holding ibuf ideal as well took the 125 C point to 144 s of CPU but moved
  every frequency by about -2e-4 (fmax 956.69 to 956.51 MHz), so it was not kept. Runs: `signoff
  sim signoff/pll.toml osc --corner tt -j 1` before, and with `--at temp=-40` and `--at temp=125`
  after.
- **O-9** (bench time, R5-12) Symptom: the oscillator bench took 107k to 139k steps a point in
  the clean-clone CI of commit 69decee; every band, schematic and divider run held its first level
  40 ns for the band capacitors' plates to settle, and the DC sweep of the pump's low clamp took 49
  s for 91 points. Cause: a run's steps are its length over its largest step, so each 40 ns start
  cost as much as about four read levels; the divider runs' first step held 3·N + 4 ring periods,
  though the divider's first output edge came 2 to 3 clocks after its reset at all six points; and
  plain Newton failed at every point of the clamp sweep, which then fell back to gmin stepping
  (about 420 iterations a point; the root cause was not found). Fix: the first band run and the
  first schematic run keep the 40 ns start and record the ring's outputs and its 16 band-capacitor
  plates at a peak of o1p - o1n in band 0; every later run starts from that state and holds 16 ns
  (about 1e-5 left at band 2, against 7e-5 at 40 ns from the kick); the divider runs' first step
  holds 2·N + 4 periods and runs again at 3·N + 4 when it gives no whole period after the dropped
  one; the clamp sweep takes `.option noopiter` (23 % fewer iterations, currents within 1e-14 A).
  Steps: tt -40 C 125953 to 110077, ss 125 C 107355 to 96660, ff -40 C 139373 to 119886. The
  frequencies moved by up to 8e-5 and the slopes s by up to 0.4 % (f_b03_lo_mhz 896.02 to 895.96,
  s_b13_hi_per_v -0.3158 to -0.3148 at tt, -40 C; overlap_pct 12.88 to 12.89), which is the
  bench's own scatter: the committed bench with a 41 ns start moved them as much, and against a
  250 ns start the committed bench and this one have the same rms error (f 2.4 to 2.7e-5, s 1.0
  to 1.5e-3), because the trapezoidal rule settles into a two-period pattern at these steps and a
  three-period read carries about 5e-5 with where its window falls. Runs: `signoff sim
  signoff/pll.toml osc --corner tt --at temp=-40`, `--corner ss --at temp=125` and `--corner ff
  --at temp=-40` against the CI's folders.
- **D-12** Symptom: with DIV_CASE_125=1 the divider bench took 391 s at tt (338 s CPU, 65713
  steps) and 369 s at ff. Cause: the code register's kit cells and the bias block, which move only
  at the loads or not at all, cost over half of each time step of the divider's transient (a
  100 ns slice took 145 s of CPU, 81 s without the register and 49 s without the bias as well).
  Fix: the register runs on its own (gear, trtol=1, because trap rang on the pins' edges at
  100 ps steps) and its n pins are replayed by behavioural pwl sources, and ibuf is held at the
  probe's level (printed as ibuf_v); the case 1.25 times faster now runs in every sign-off. tt /
  ss / ff: 117 / 141 / 141 s (118 / 133 / 135 s CPU), errors 0 / 0 / 0, div_ok_125 1 / 1 / 0 at
  1433.87 / 1088.42 / 1865.68 MHz. At ff the change N = 16 to 11 reached the pins 0.12 ns before
  fb rose and that period counted 12, the same as the committed bench with DIV_CASE_125=1 (pins
  543.048 to 543.062 ns against 543.057 to 543.064 ns with the replay): the bench's register clock
  is not locked to fb, and the present ring's clock moved the loads' phase against the previous
  ring's. Open (pending divider_speed_125). div_power_mw moved 0.2348 to 0.2351 at tt. Runs:
  `DIV_CASE_125=1 signoff sim signoff/pll.toml div --corner tt -j 1` and `--corner ff` before,
  and `signoff sim signoff/pll.toml div --corner tt|ss|ff -j 1` after. The ibuf held by an ideal
  source took away the bias line's own impedance against the buffer's kickback, so after the
  clean-clone run of commit 10c681c the bias block was put back: 219 / 217 / 208 s at tt / ss /
  ff (signoff sim -j 1, the three at once), errors 0, div_ok_125 1 / 1 / 0 at the same clocks,
  div_power_mw 0.2351 to 0.2334 at tt. The code register's replayed pins still have no source
  impedance of their own; its kit buffers drove a 2 fF estimate of each pin in their own run.
- **D-13** (bench, R4-12 and R5-7) Symptom: at ff the 1.25x case counted 12 under N = 16 -> 11
  (D-12), and in the clean-clone CI of commit 69decee the code changes came within 0.106 / 0.071 /
  0.100 ns of an fb rise at tt / ss / ff, inside the divider's 1 ns window at every corner. Cause:
  the register's clock was planned from the replayed clock, not from fb, so a load fell at any phase
  of the output, where the loop changes N half a reference period from fb's rise. Fix: a start run
  of the first case stops at fb's first rise after the reset, and every load falls half of fb's
  period after an fb rise, planned from the replayed clock and the sequence of N; the bench prints
  change_margin_ns and fails when a change comes within 1 ns of a rise while every period counts
  right. A new N now holds the rest of the period under way and two of its own, not up to the
  larger N and 2.5, and the register's own run takes a 1 ns largest step (its pins' crossings moved
  by at most 3 ps). div_ok_125 reads 1 / 1 / 1 and change_margin_ns 3.190 / 4.212 / 2.434; the
  steps went from 75318 / 77308 / 74127 to 56025 / 55451 / 56818. Each N of each case is now judged
  in exactly two periods, where the unlocked loads gave two or three. div_power_mw is the mean over
  two whole periods of the first N (tt 0.2334 to 0.2341, ff 0.3294 to 0.3293), because the old
  window from the release to the first change held a part period; each case's clock is a
  least-squares fit over its edges, because the first-to-last rate read an edge disturbed by the
  case's step (f_125_mhz tt 1433.88 to 1434.02, f_fast_mhz ff 1641.70 to 1641.80, others by their
  last digit); on the old runs' data both methods give the new values. A 2 kohm source on each
  replayed n pin changed no count, and moved div_power_mw at ff by 0.00002 mW; it was not adopted.
  Runs: `signoff sim signoff/pll.toml div --corner tt|ss|ff` against the CI's folders. The
  crossing at ss with low res and cap, which had counted 12 at N 13 -> 10 with the unlocked loads,
  then counted every N of every case right (change_margin_ns 4.252, divider_speed_125 met at
  1077.66 MHz; `signoff sim crossings/pll.toml div --corner ss_rc_low`).

## Logic (RTL; Icarus 13, Verilator 5.046 lint, and the logic bench on the model)

- **L-1** Symptom: in the logic bench case trim_minus10 (source -10 %, null at code 22.5) the
  first trim step went 16 -> 15, away from the null, and the walk reversed once before it
  reached 22. Cause: the first block of 16 arbiter samples began as lock rose, while the loop
  still settled from acquisition with a tail of tens of ps (time constant about R·C1), so the
  arbiter read the tail, not the mismatch. Fix: the first trim decision waits TRIM_START
  reference cycles after lock (128 in the first fix, later 64 with 16 cycles of settling a
  step, the values in rtl/pll_pkg.sv). Run: `signoff sim
  signoff/pll.toml logic` (failures = 1); after the fix `python3 benches/logic.py` gave
  failures = 0, trim_minus10 16 -> 23 with the phase error falling each step. With 32 cycles
  before the first decision, or 48, trim_minus10 failed again (one step without a fall), and
  64 with 16 passed every case (`python3 benches/logic.py` on scratch copies with those
  values), then in `.ci/run` (failures = 0).
  The successive-approximation trim keeps this wait as TRIM_TAIL, now 80 cycles (L-6).
- **L-2** Symptom: the co-simulation deck stopped at parse time with "Undefined parameter
  [tmp]" and "Cannot compute substitute". Cause: ngspice parses an `=` inside a quoted sim_args
  string of a .model line as an expression, and the plusarg `+writes=PATH` carried one. Fix:
  the wrapper takes `+writes+PATH`. Run: `python3 -m pytest -q tests/test_cosim.py` (first run).
- **L-3** Symptom: in the co-simulation test lock rose one lock window late, and the first
  window counted 14 fb edges of 16. Cause: the fb counter leaves reset two fb edges after
  rst_n rises, but the sequencer took the window's start count on the 3rd reference edge,
  before the counter ran. Fix: the reference-side reset synchroniser has 4 stages, so ACQUIRE
  begins after the counter runs; lock now rises 53 cycles after rst_n. Run: `python3 -m pytest
  -q tests/test_cosim.py`.
- **L-4** Symptom: `iverilog -g2012` stopped with "sorry: "inside" expressions not supported yet"
  and "This assignment requires an explicit cast". Fix: plain comparisons and localparam state
  codes in rtl/pll_seq.sv, so Icarus and Verilator read the same source. Run: the first Icarus
  compile of a scratch sequencer testbench.
- **L-5** Symptom: with start_in_acquire strapped, div_rstb stayed low until the sequencer left
  reset, which takes rising reference edges that the PFD sees with fb static. Cause: the
  falling-edge register block loaded `div_rstb <= 0` under reset. Fix: with enable and
  start_in_acquire strapped, div_rstb = 1 from the strap load under reset. Run: found by
  reading rtl/pll_ctrl.sv; the loop bench at tt with a copy of rtl/ so changed then found fb's
  first edge at 11.7 ns.
- **L-6** Symptom: with the successive-approximation trim at 16 cycles of settling before every
  vote, the logic bench case trim_minus20 (null at 28.90) ended at 27, 1.9 codes off, and so
  did trim_acquire_minus20. A sweep of the source mismatch from -22.4 % to +22.4 % left 6 of 29
  nulls more than one code off (worst 25.29 -> 23). Cause: the phase error overshoots each trim
  step by about a seventh of the step and decays over some 30 cycles (the filter's R·C1), so a
  vote after a large step up reads the overshoot and clears a bit whose null lies within about
  two codes above the trial (+0.43 ps read at code 24 where about -5 ps is static). The first
  vote, 65 cycles after lock, read the acquisition's tail as well (17.03 -> 15). Uniform settling
  of 48 cycles left one null more than a code off, at 369 cycles a trim. Fix: the settling grows
  by 8 cycles for each doubling of the step into the trial (40, 32, 24, 16 after steps of 8, 4,
  2, 1), and the trim waits 80 cycles after an acquisition (none after a start in acquire).
  The sweep then left 2 of 29 nulls more than one code off, each just above a trial reached by a
  large step up (24.26 -> 23 and 28.39 -> 27), and every case of the logic bench passed at 289
  cycles from lock and 209 after a start in acquire, against the 180 aimed at. 12 cycles a
  doubling still left 24.26 -> 23. Runs: `python3 benches/logic.py` with the trim cases, and
  the mismatch sweep on scratch copies with each settling; then `signoff sim signoff/pll.toml
  logic` (failures = 0).

## Logic flow (`flow/`, `benches/flow.py`)

- **LF-1** Symptom: the first routed run had a worst setup slack of -4.061 ns at the slow corner
  (-2.999 ns at fast), on the paths from the watchdog's ref_lost register to the ports pre, lock
  and ref_lost. Cause: the 3.5 ns bound on crossings from fb to ref_clk also covered these paths,
  and OpenSTA subtracts the 6 ns output budget from a max delay, which left -2.5 ns. Fix: these
  three ports get a bound of their own, 10 ns from fb, which leaves 4 ns inside the block. The
  paths then had 1.835 ns of slack at slow. Run: the first `make -C flow timing` into a scratch
  folder, and the second after the fix.
- **LF-2** Symptom: the same run gave -0.070 ns at slow from cfg_n to the ndiv registers.
  Cause: the straps had the register bus's input budget of 6 ns, but they pass the N check into
  the falling-edge code registers, so only half a period less 2 ns of uncertainty was left. Fix:
  the straps get a 2 ns budget. The worst reference path is now pre_q to pre, with 0.326 ns at
  slow. Run: as LF-1.

## Model (real-number SystemVerilog; Icarus 13 and Verilator 5.046)

- **M-1** Symptom: VVP ERROR "%cmp/u operand width mismatch" when the model read its parameter
  file. Cause: Icarus 13 does not compare strings in a case statement. Fix: if/else chains.
  Run: the first model run.
- **M-2** Symptom: "vpip_scope_from_handle called with object handle type=600" by the hundred
  thousand. Cause: `$realtime` called inside a package function has no scope in Icarus. Fix:
  callers pass `$realtime` in. Run: the first model run.
- **M-3** Symptom: the unknown-output assertion fired while every printed output was 0 or 1.
  Cause: `$isunknown` on a concatenation of the outputs in Icarus. Fix: one `$isunknown` a
  signal. Run: cold start at N = 13 with the real logic.
- **M-4** Symptom: "lock rose with 43 of the last 48 cycles off count". Cause: fb edges were
  counted from the reference's rising edge to its falling edge, so a leading fb edge fell in
  the previous cycle. Fix: fb edges are counted between reference falling edges. Run: the same
  cold start.
- **M-5** Symptom: the logic bench case dead_ring never locked, with no fb edge while f = 683 MHz.
  Cause: the ring's phase passed 1 between two 1 ns polls of a stopped ring, so its next edge
  was always in the past. Fix: that edge is given at once. Run: logic bench, dead_ring.
- **M-6** Symptom: Verilator gave phase errors on a 1 ns grid. Cause: Verilator 5.046 evaluates
  `$realtime * 1.0e-9` in whole time units, while `$realtime / 1.0e9` is right. Fix: every time
  conversion divides. Run: a four-line Verilator test.
- **M-7** Symptom: under Verilator the filter's segments lagged one pump event behind Icarus.
  Cause: Verilator woke the filter on the PFD's change before the pump's current was updated.
  Fix: the filter waits `#0` before it reads its inputs (Icarus unchanged byte for byte). Run:
  cold start at N = 13 in both simulators.
- **M-8** Symptom: under Verilator vctl read 0 after the power-up preset. Cause: plate voltages
  written just before a call to an automatic task read as 0 inside it. Fix: the task takes them
  as arguments, and reals that change during a run cross ports as 64-bit vectors
  (`$realtobits`), which update at once in both simulators. Run: the same cold start.
- **M-9** Symptom: free-running phase errors before lock differed between Icarus and Verilator.
  Cause: `$random(seed)` differs between the simulators. Fix: the seed sets the ring's starting
  phase by a golden-ratio step. After M-6 to M-9 the two give identical per-cycle files. Run:
  cold start at N = 13, 25 us, with the tables of tests/cases.
- **M-10** Symptom: the preset fb edge landed one ring period late (2.716 ns for 1.2 ns). Cause:
  the ring's previous pulse was still high at the preset edge, so no rising edge was seen, and
  the short first period after the preset fell under the divider's 1/div_fmax rule. Fix: the
  ring drops a pulse still high 1 fs before the next edge, and the divider's preset clears its
  last-edge time. Run: the model alone with `+phase0=1.2e-9` at N = 13 and a stand-in logic.

## Budget (loop and phase noise; design runs of benches/ring_noise.py)

- **N-1** Symptom: .noise of the pump deck aborted with "Too many iterations without
  convergence" although the preceding operating point converged by gmin stepping. Cause: the
  operating point inside .noise runs with the default iteration limit. Fix: `.option itl1=2000
  gminsteps=200 srcsteps=200` in the pump deck. Run: the pump deck at tt.
- **N-2** Symptom: the first kick's phase shift read 2 ps where its neighbours read under 1 ps,
  with a 1.6 ps fit residual. Cause: the period still drifted 13 fs a cycle 25 cycles after
  start, and one period was fitted to the whole run. Fix: 40 cycles of settling and a local
  line before and after each kick (worst residual 0.9 fs). Run: the kick transient at tt. For
  CI time the settling was later cut to 16 cycles and the kicks from 32 to 24; the local lines
  keep the worst residual at 1.93 fs, and the ISF estimate moved from -105.37 to -105.43 dBc/Hz
  at 1 MHz (jitter 3.44 to 3.43 ps; `signoff sim signoff/pll.toml model --corner tt`, schematic).
- **N-3** (bench) Symptom: progress lines "N = 10: jitter ..." were read by sign-off as a figure
  n = none. Fix: progress lines carry no " = ". Run: `signoff sim signoff/pll.toml noise
  --corner tt`.
- **N-4** (open) Symptom: the correlation model refuses the ring's lock point at every corner:
  equation 3.21 gives theta = 1.775 (tt), 1.784 (ss) and 1.514 (ff), so no pn_check_db is made
  and the row pn_crosscheck has no figure. Cause: theta < 1 needs Ss·(1.5 A - 2.5 Vbk) + 2·Sc·Vbk
  < 0. The cell's strong low-Vt cross pair (32/0.35) gives Sc·Vbk = 0.43, and A is only 1.6 Vbk
  (Vbk 0.719 V, A 1.169 V at tt), so the sum is +0.91. Fix: none in this round (see the design
  attempt below). The jitter rests on the impulse-sensitivity estimate alone, and the bench
  says so. Run: `signoff sim signoff/pll.toml noise --corner tt` (and ss, ff).
- **N-5** (open, finding) The reading of equations 3.24 and 3.25 that reproduces the worked
  example of the thesis (-91.6 dBc/Hz at 1 MHz) lies 4π² (16.0 dB) below the random-walk
  Lorentzian of the same quarter-period process (-75.6 dBc/Hz for that example). The budget
  keeps the reading that matches the example. Once the model applies to this ring it will read
  about 16 dB optimistic against the impulse-sensitivity estimate. Run: tests/test_phase_noise.py
  (arithmetic, no simulation).

### Row pn_crosscheck, attempt 1: a delay cell inside the correlation model

This records the first of the attempts that a row needs before it can be shown out of reach.
Scratch runs on the kit's models, outside the project, varied the ring cell and evaluated each
variant with `ring_noise.figures()` unchanged, at a 650 MHz lock point found by a vctl staircase
(schematic). The harness writes sign-off's start-up file into every run, and with it the
present cell reproduces the budget's tt figures (650.21 MHz, theta 1.775).

What was tried and why it failed or passed:

- Every low-Vt sizing stays refused (theta 1.15 to 1.50): a longer or narrower cross pair, a
  wider diode or triode load, and longer inputs. Each change moves Vcm along with Vbk, and the
  swing above the cross pair's turn-off point can never exceed 2|Vtp| (about 0.45 V here).
- A standard-Vt cross pair at L = 0.15 (|Vtp| 0.69 V) separates the swing from Vbk, but with the
  present loads the tuning curve turns round under 0.6 V. Standard-Vt and high-Vt pairs at
  L = 0.35 do not oscillate, and a high-Vt pair at 0.15 runs with its cross pair off at the
  crossing (Vbk < 0), where the model has no inputs.
- Two variants meet theta < 1 at tt, ss and ff and cover 500 to 800 MHz with vctl in 0.30 to
  1.2 V, start at vctl = 0 and run at vctl = vdd in bands 0 and 15 at five corner points. A1
  has a standard-Vt cross pair 32/0.15, triode loads 3 um and diode loads 2.7 um. A5 adds
  input devices of 7.2/0.5.

| variant, corner | band, vctl | theta (16 / 64 points) | L(1 MHz) model / ISF | pn_check_db (16 / 64 points) | jitter, worst N |
|---|---|---|---|---|---|
| A5, tt | 5, 0.468 V | 0.721 / 0.624 | -106.0 / -106.1 dBc/Hz | 0.13 / 2.48 dB | 3.29 ps |
| A5, ss | 2, 0.403 V | 0.679 / 0.591 | -103.3 / -101.4 dBc/Hz | 1.81 / 3.98 dB | 4.80 ps |
| A5, ff | 9, 0.550 V | 0.819 / 0.705 | -104.8 / -109.0 dBc/Hz | 4.16 / 0.00 dB | 3.45 ps |
| A1, tt | 5, 0.559 V | 0.872 / 0.729 | -99.0 / -105.3 dBc/Hz | 6.36 / 0.02 dB | 5.90 ps |
| present cell, tt | 5, 0.626 V | 1.775 / 1.637 | refused / -105.4 dBc/Hz | none | 3.42 ps (ISF alone) |

Run: `python3 full.py A5 tt 5 0.468 cross=svt,32,0.15,4 diode=lvt,2.7,0.35,2 load=lvt,3,0.35,2
input=n,7.2,0.5,2` (and ss 2 0.403, ff 9 0.550; `POINTS=64` in front for 64 points), a scratch
harness around benches/ring_noise.py, not part of the project.

Why the ring was not changed in this round: A5's Kvco spreads far more over the corners
(about -430 / -521 / -349 MHz/V at tt / ss / ff, against -389 / -386 / -367 MHz/V for the
present cell). With the present pump current the loop budget then puts N = 16 at 3.02 MHz (tt)
and 3.75 MHz (ss), over the 3 MHz limit, and the span from ss N = 16 to ff N = 10 is 2.65x,
wider than the 2.5x that 1.2 to 3 MHz allows. The ring's common mode falls from 1.09 to 0.93 V
(the buffer's duty-cycle row must be rerun), its top frequency at ff, -40 C rises 4 %, and the
minimum-length cross pair's mismatch was not simulated. No buffer, divider, loop or pump bench
was run on A1 or A5.

Two findings for the bench: Sc and Ss are means over 16 points of the cycle, and once Vbk is
small only two points fall inside it, so theta moves from 0.872 to 0.729 (A1, tt) between 16 and
64 points, and the cross-check with it by 6 dB. Use 64 points (about 40 s more a corner) before
the figure is trusted. If the cross pair's model changes, the DEVICES table of
benches/ring_noise.py must name it, or the points run fails.

### Row pn_crosscheck, attempt 2: a standard-Vt cross pair whose diode load holds its overdrive

The second attempt at the row. Scratch runs outside the project (a copy of the repository and a
harness around benches/ring_noise.py, neither part of the project), on the kit's models, schematic ring with its loop
loads (bias, both buffers, the divider or its 15 fF stand-in). Every variant was evaluated with
`ring_noise.figures()` or its waveform and held-point parts unchanged, at 64 points of the cycle,
at the lock point that `model.py` would choose: the band by the search mirror (`blocks.band_search`)
on f(vmid) with vmid = vdd·110/360, the lock vctl by `blocks.lock_point` on a 50 mV table of that
band, Kvco by `blocks.local_slope` (±50 mV). The lock point and theta were taken at tt, ss and ff at
their own supply and at -40 C and 125 C of each (seven points). The harness with the present cell
gives theta 1.62 / 1.80 / 1.48 at tt / ss / ff on the schematic (the budget's 1.66 / 1.69 / 1.53
are on the extracted core), so it reads the model as the bench does.

What was tried and why it failed or passed:

- The lever is Vbk = 2·(vdd - |Vtp| - Vcm) = 2·Vov of the cross pair at the crossing. With a
  standard-Vt pair and a low-Vt diode (attempt 1's A5) the pair's overdrive is set by devices of
  another Vt, and it moves with temperature: A5 gives theta 0.84 / 0.62 at tt 27 C / ss -40 C but
  1.12 (refused) at ff, 125 C, where |Vtp| of the 0.15 um pair falls to about 0.38 V.
- A diode load of the pair's own Vt and L holds the overdrive: the crossing's Vsg is |Vtp| plus an
  overdrive set by current density, at every corner and temperature. At L = 0.2 um |Vtp| is 0.65 V
  at ff, 125 C and 1.03 V at ss, -40 C (the ring's points), against 0.38 V and about 0.9 V at
  0.15 um; L = 0.3 um (|Vtp| 0.93 V at tt) does not start below vctl = 0.7 V at tt with a low-Vt
  triode load (v1). A weak diode gives back swing (A 1.37 to 1.68 V against 0.94 to 1.25 V now).
- A standard-Vt triode load (v8, v13, v14) or a low-Vt diode (v11, v12, v15, v16) leaves theta
  refused at -40 C or Kvco far off. A stronger low-Vt diode with the present inputs (v17) does not
  run at vmid.
- The variant v6 (inputs 7.2/0.5, pair 32/0.2, triode 3/0.35 LVT, diode 2/0.2 SVT) meets theta
  0.68 to 0.80 at all seven points, but its Kvco is -430 to -643 MHz/V and rises with temperature.
  Narrower inputs and a stronger diode (v19, v21 to v23) bring theta down to 0.22 to 0.41 and Kvco
  to -280 to -470 MHz/V, but the ring then reaches only 660 MHz in band 0 at ss, 125 C with the
  wiring's load (v24).
- v25 (below) has theta 0.72 to 0.88 with Sc > 0 at all seven points, pn_check_db 0.9 to 5.1 dB at
  six of them and 8.5 dB at ff, 125 C. It starts at vctl = 0 at ss, -40 C and ff, 125 C, and runs at
  vctl = vdd in bands 0 and 15. It reaches 819 MHz in band 0 at ss, 125 C, 0.34 V with 67 fF a node
  standing in for the drawn wiring; the same stand-in on the present cell gives 820 MHz against the
  extracted core's 803.7 MHz. Its ring power is 3.2 to 6.3 mW.

v25: inputs nfet 7.2/0.3 nf=2, cross pair pfet_01v8 (standard Vt) 48/0.2 nf=6, triode loads
pfet_01v8_lvt 3/0.35 nf=2, diode loads pfet_01v8 5/0.2 nf=2, band bank unchanged.

| point (v25, schematic) | band, vctl | Kvco, s | Vcm, Vbk, A | Sc, Ss | theta | L(1 MHz) model / ISF | pn_check_db |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 6, 0.582 V | -329 MHz/V, -0.506 /V | 0.733, 0.395, 1.539 V | 1.147, -1.031 /V | 0.735 | -106.3 / -107.4 dBc/Hz | 1.09 dB |
| ss, 1.71 V, 125 C | 3, 0.544 V | -398 MHz/V, -0.612 /V | 0.788, 0.393, 1.370 V | 1.245, -1.172 /V | 0.832 | -98.9 / -103.1 dBc/Hz | 4.16 dB |
| ff, 1.89 V, -40 C | 10, 0.647 V | -301 MHz/V, -0.464 /V | 0.734, 0.414, 1.675 V | 1.081, -0.934 /V | 0.719 | -109.2 / -110.2 dBc/Hz | 0.92 dB |
| tt, -40 C | 7, 0.619 V | -303 MHz/V, -0.466 /V | 0.621, 0.375, 1.610 V | 1.210, -0.777 /V | 0.840 | -103.5 / -108.6 dBc/Hz | 5.05 dB |
| tt, 125 C | 5, 0.497 V | -366 MHz/V, -0.563 /V | 0.904, 0.410, 1.398 V | 1.094, -1.146 /V | 0.804 | -101.4 / -104.6 dBc/Hz | 3.26 dB |
| ss, -40 C | 5, 0.479 V | -299 MHz/V, -0.460 /V | 0.537, 0.291, 1.525 V | 1.115, -0.636 /V | 0.764 | -106.5 / -108.0 dBc/Hz | 1.5 dB |
| ff, 125 C | 6, 0.684 V | -348 MHz/V, -0.535 /V | 0.984, 0.510, 1.491 V | 1.101, -1.387 /V | 0.883 | -96.6 / -105.1 dBc/Hz | 8.51 dB |

Why the ring was not changed in this round: Kvco changes with temperature the other way from the
present ring's. The present cell's Kvco on the same harness is -407 / -393 / -279 MHz/V at tt
-40 / 27 / 125 C and -375 / -197 MHz/V at ff -40 / 125 C: it falls by 1.46x to 1.9x as the part
warms, and Iu's PTAT share (1.40x from -40 to 125 C, R3-2) is set against that fall. v25's Kvco
rises 1.21x from -40 to 125 C at tt (-303 to -366 MHz/V) and 1.16x at ff. Every variant with a
standard-Vt pair rose with temperature (1.04x to 2.0x; v6 1.40x, v21 1.15x, v22 1.13x), because
the low level sits near vss when cold (0.13 to 0.19 V) and 0.31 to 0.38 V up when hot, so the
triode load controls the swing more when hot. The present ring's fall comes from its low-Vt pair,
which conducts at the low level when hot (lo 0.71 to 0.85 V, Sc -0.17 at tt, 125 C).
The model bench on the schematic with v25 (scratch copy, real pump, 64 points) confirms the corners:
pn_check_db 0.98 / 4.25 / 0.97 dB and theta 0.737 / 0.834 / 0.720 at tt / ss / ff, row
pn_crosscheck met. Lock is 12.2 to 12.9 us and clamp_margin 117 mV. But bandwidth_max misses at ss:
3.10 MHz at N = 16, band 2, Kvco -482 MHz/V. Against that, Kvco at N = 13 is -328 / -396 / -300
MHz/V, where the present ring has -364 to -384 extracted. The bandwidth spans 1.32..2.33 MHz at
tt and 1.30..2.23 MHz at ff.
budget.loop with the plan's loop values and the measured Iu at each point, scaled to the model
benches' bandwidths of the present ring, puts v25 at 1.31..2.25 MHz (tt 27 C), 1.79..2.80 MHz
(ss 125 C) and 1.24..2.16 MHz (ff -40 C). At the temperature ends it gives 1.05..1.83 MHz
(tt -40 C), 0.92..1.52 MHz (ss -40 C), 1.65..3.36 MHz (tt 125 C) and 2.29..4.07 MHz (ff 125 C),
outside 1.2 to 3 MHz. Holding it would need Iu to fall about 1.2x from -40 to 125 C, where today
it rises 1.40x. That is a bias-block change, not the ring's. Also open:

- pn_check_db is 8.5 dB at ff, 125 C. The row is judged at the corners' own temperatures, where
  v25 has 1.1 / 4.2 / 0.9 dB.
- The mean common mode falls from 1.10 to 1.31 V to 0.83 to 1.11 V. The buffer's duty-cycle row
  must be rerun.
- The band search picks band 6 at tt (5 today), so the production test's band sums and the
  ICPSCALE table (`make icpscale`, pstep bench) must be rerun.
- The cross pair's mismatch was not simulated.
- The correlation model now applies, so the jitter budget takes it as the larger estimate. Jitter
  (worst N, plan loops) comes to 3.2 / 6.1 / 2.6 ps at tt / ss / ff and 7.6 ps at ff, 125 C,
  against 12 ps (row jitter) and 10 ps (stretch).
- No buffer, divider, loop, pump or layout was run or drawn on v25.

Runs (scratch, schematic): `python3 lock.py r11.json v25` (lock points, Kvco, s, theta at 64
points), `python3 full.py v25_lock.json ring_v25.spice v25f`
(`ring_noise.figures()` at those points, POINTS=64), `python3 range.py r11.json v25` (band 0 at
ss, 125 C with and without 67 fF a node, start, runs at vdd, the low clamp at ff, 125 C, 1.71 V),
`signoff sim signoff/pll.toml osc --corner tt,ss,ff --schematic -j 3`, and `signoff sim
signoff/pll.toml model --corner tt,ss,ff --schematic -j 3`, both in the scratch copy with v25 in cells/ring.spice and the
DEVICES table naming pfet_01v8 for the cross pair and the diode. The osc bench meets range_low
(435.8 MHz at ff, -40 C, bare schematic), range_high (1183.9 MHz at ss, 125 C, bare schematic;
819 MHz with the 67 fF stand-in), band_overlap (14.0 % least) and both ring_runs_at_vdd rows at all
six points, with full swing from vctl = 0 in bands 0 and 15. The pump deck of
`figures()` failed at ss, -40 C ("the devices' parts do not add up to the total", a pump noise
run), after the ring's figures.

Variants (inputs / cross pair / triode load / diode load, W/L in um; theta at the lock points):

| variant | sizes | result |
|---|---|---|
| present | n 5.4/0.3, LVT 32/0.35, LVT 4/0.35, LVT 5.4/0.35 | theta 1.26 to 1.80 refused at six points (0.93 at ss -40 C), Kvco -197 to -421 MHz/V |
| v1 | n 5.4/0.3, SVT 32/0.3, LVT 4/0.35, SVT 3/0.3 | theta 0.51 to 0.67 at vmid, no start below vctl 0.7 V (tt), 0.9 V (ff -40 C) |
| v2, v3 | triode LVT 1.5/0.35, LVT 2/0.7 on v1 | v2 starts everywhere, theta 1.41 to 1.78 (rail-to-rail swing, crossing at 0.58 V); v3 does not start at ss -40 C |
| v4 | inputs nfet_01v8_lvt on v1 | bistable, no start below 0.7 V at tt |
| A5 (attempt 1) | n 7.2/0.5, SVT 32/0.15, LVT 3/0.35, LVT 2.7/0.35 | theta 0.84 (tt), 0.62 (ss -40 C), 1.12 refused (ff 125 C) at vmid, band 5 |
| v5 | A5 with diode SVT 2/0.15 | theta 0.99 (tt), 0.97 (ss -40 C), 1.09 (ff 125 C) |
| v6 | n 7.2/0.5, SVT 32/0.2, LVT 3/0.35, SVT 2/0.2 | theta 0.68 to 0.80 all seven points; Kvco -430 to -643, rising with T |
| v7 | n 5.4/0.3, LVT 48/0.35, LVT 4/0.35, LVT 2/0.35 | theta 0.81 / 0.68 / 1.13 (tt, ss -40, ff 125), Sc -0.29 at ff 125 C |
| v8, v13, v14 | SVT triode 3/0.2, 3/0.15, 4/0.2 on v6 | theta refused at tt or ss -40 C; Kvco -302 to -883 |
| v9 | v6 with triode LVT 2/0.35 nf=1, diode SVT 3/0.2 | theta 0.92 to 0.98; Kvco -290 / -369 / -353 (tt -40, tt 125, ff 125) |
| v11, v12, v15, v16 | low-Vt diodes 2/0.35, 2/0.7, 4/0.35, 3/0.35 | Kvco rising 1.6x to 1.8x with T, or no run at -40 C (v15) |
| v17 | present cell with an SVT 32/0.2 pair only | does not run at vmid |
| v18 to v20 | inputs 4.8/0.5, 3.6/0.5 | theta 0.23 to 0.43; Kvco -365 to -685; v20 Vbk < 0 at tt -40 C |
| v21 to v23 | n 5.4/0.5, SVT 48/0.2, LVT 3 or 2.4/0.35, SVT 4.5 or 6/0.2 | theta 0.22 to 0.41; Kvco -282 to -470 |
| v24 | n 7.2/0.5, SVT 64/0.2, LVT 4/0.35, SVT 6.6/0.2 | band 0, ss 125 C, 0.34 V: 900 MHz bare, 660 MHz with 67 fF a node |
| v26 to v28 | v24 family with inputs 7.2/0.3, 9.6/0.4, 10.8/0.5 | 820 / 796 / 831 MHz there with 67 fF; v28 7.8 mW at ff -40 C |
| v25 | n 7.2/0.3, SVT 48/0.2, LVT 3/0.35, SVT 5/0.2 | the table above; 819 MHz with 67 fF |
| v29 | v25 with diode 6/0.2 | 855 MHz with 67 fF; theta 0.63 to 0.91; Kvco -253 to -326, rising with T |

### Row pn_crosscheck, attempt 3: a pump current that falls with temperature for the v25 ring

The third attempt at the row, by way of the bias block. The ring is v25 of attempt 2 (inputs
7.2/0.3, standard-Vt cross pair 48/0.2, low-Vt triode loads 3/0.35, standard-Vt diode loads
5/0.2), whose Kvco rises with temperature. Scratch runs outside the project, in a copy of the
repository (v25 in the ring cell, the benches of commit 8a949a5 with the DEVICES change of
attempt 2, the new bias cell and ICPSCALE table) and a harness of bias-only decks, neither part
of the project.
Every figure below is from the schematic ring.

- Symptom: with the present bias (Iu·R rising 1.40x from -40 to 125 C at tt) the v25
  loop read bandwidth_max 3.10 MHz at ss (N = 16, band 2, Kvco -482 MHz/V), and scaling put tt,
  -40 C at 1.05 to 1.83 MHz, ss, -40 C at 0.92 to 1.52 MHz and ff, 125 C at 2.29 to 4.07 MHz.
- Cause: the loop's bandwidth goes with Iu·R·abs(Kvco), because Icp = N·Iu. v25's Kvco at
  N = 13 rises from -302 to -362 MHz/V at tt and from -294 to -396 MHz/V at ss between -40 and
  125 C, and Iu·R rose with it. Scaling each point's bandwidth to the middle of 1.2 to 3 MHz
  asked for Iu·R to fall 1.21x (tt), 1.33x (ss) and 1.16x (ff) from -40 to 125 C, at about the
  same level at -40 C in every process.
- Fix: Iu is a constant share less a PTAT share. Two PMOS copies of M1 on pg (one unit finger,
  and a stack of two 2-finger devices worth 0.85 finger) source about 2.9 uA at tt, 27 C, and
  XMiuc, three of MWA's 5/2 unit devices on na, takes back 3/4 of the PTAT cell (1.1 uA at code 3).
  XMiut and the bnd copy are gone. Both shares are a voltage over res_high_po, so Iu·R still
  tracks the filter. Iu·R falls 1.35x from -40 to 125 C at tt. The ICPSCALE step now sets how
  much PTAT current is taken out: codes 2, 3 and 6 take about 6 %, 10 % and 20 % off Iu at tt,
  27 C. ss takes code 2, tt code 3 and ff code 6. v25 moves the band sums at the production
  test to 32 (ss), 44 (tt) and 58 (ff), so the design table's steps move to 42 and 55: a band sum
  of 0 to 41 gives code 2, 42 to 54 code 3 and 55 and up code 6.
- What did not work on the way:
  - A constant share of 1.1 to 1.8 fingers drawn as one device of another width (w = 3.1, 5)
    copied pg with a ratio that moved with temperature (0.12 to 0.56 uA a micron where 0.49 was
    meant). The kit bins pfet_01v8_lvt at L = 2 um by width at 1, 3, 5 and 7 um, so M1's 2.8 um
    fingers and a 3.1 or 6 um device use different model parameters. Only whole 2.8/2 fingers,
    or stacks of them, hold the ratio (as BW-2 found for the PTAT copy).
  - The first sizing came from decks run without the kit's `ngbehavior=hsa`, which read Iu 26 %
    high against the model bench (1.74 against 1.38 uA at tt for one cell). The harness now uses
    the start-up file that sign-off writes and matches the bench's Iu within 0.6 %.
  - Keeping the present codes (ss 0, tt 2, ff 6) with this cell left about 7 % of margin at the
    worst point on the scaling, against 12 % with ss 2, tt 3, ff 6.
- Result (scratch, schematic ring v25, all rows met):

| corner, temperature | Iu | Kvco, N = 13 | bw_min | bw_max | pm_min | run |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V (code 3) | 1.730 uA | -327.8 MHz/V | 1.513 MHz | 2.665 MHz | 57.9 deg | `model --corner tt` |
| tt, -40 C | 1.972 uA | -301.8 MHz/V | 1.514 MHz | 2.741 MHz | 57.5 deg | `model_temp --corner tt --at temp=-40` |
| tt, 125 C | 1.345 uA | -362.5 MHz/V | 1.351 MHz | 2.473 MHz | 58.3 deg | `model_temp --corner tt --at temp=125` |
| ss, 125 C, 1.71 V (code 2) | 1.193 uA | -395.9 MHz/V | 1.476 MHz | 2.503 MHz | 55.9 deg | `model --corner ss`, `model_temp --corner ss --at temp=125` |
| ss, -40 C | 1.720 uA | -293.7 MHz/V | 1.552 MHz | 2.770 MHz | 55.4 deg | `model_temp --corner ss --at temp=-40` |
| ff, -40 C, 1.89 V (code 6) | 2.222 uA | -300.2 MHz/V | 1.549 MHz | 2.714 MHz | 58.2 deg | `model --corner ff`, `model_temp --corner ff --at temp=-40` |
| ff, 125 C | 1.440 uA | -345.4 MHz/V | 1.270 MHz | 2.108 MHz | 58.8 deg | `model_temp --corner ff --at temp=125` |

  Iu is the model bench's iu_ua (the pump's sink current over N). The least margin is ff,
  125 C (1.270 MHz, 6 %) and ss, -40 C (2.770 MHz, 8 %). One code step at ff trades them (code 5
  would give about 1.40 MHz at ff, 125 C and 2.86 MHz at ff, -40 C). At the corners the model
  bench also gives pn_check_db 0.98 / 4.25 / 1.02 dB (row pn_crosscheck met), jitter 3.17 /
  6.70 / 2.33 ps, lock 12.5 / 12.9 / 12.2 us and clamp_margin 117 mV or more at tt / ss / ff.
  Jitter at ss rose from 6.09 ps (present bias) with the larger pump noise of the new Iu.
- Power: the bias block draws 90.3 uA at tt, 27 C (0.163 mW, 0.162 mW before) and at most
  115.9 uA at ff, 125 C, 1.89 V (0.219 mW), against the architecture's 0.6 mW for bias. Iu's own
  branch (constant share from vdd) draws about 2.9 uA (5.2 uW) at tt, 27 C. From the scratch deck
  (bias block alone into the pump's iu diode, hsa, 8 us).
- Start-up: Iu settles within 10 % 0.37 us after en at tt, 27 C and 0.89 us at ss, -40 C
  (0.34 and 0.73 us before), because the PTAT share now subtracts and settles last.
- Runs: `signoff sim signoff/pll.toml model --corner tt` (and ss, ff) `--schematic -j 1`;
  `signoff sim signoff/pll.toml model_temp --corner tt --at temp=-40 --schematic -j 1` and the
  other five points; the first sizing (w = 3.1 and 4.1, codes tt 2, ss 6, ff 0) read
  bandwidth_min 1.179 MHz at ss, missed. Iu, power and start-up from the bias-only harness.
  `signoff sim signoff/pll.toml pstep --corner tt` (and ss, ff) `--schematic -j 1`: sums 44 / 32
  / 58 against the present table (g1_pstep, icpscale_table missed), then met at all three with
  the new steps and table (g2_pstep).
- Open: the crossings ss_rc_low and ff_rc_high have no band sum with v25, so their rows were
  left out of the scratch table. The mismatch samples of the pump and buffer benches, the loop
  bench and the warm-up cases were not run with this bias.

The bias cell's Iu devices of this attempt (XMiut and the copy of Iref on bnd removed; the
ICPSCALE design table's steps at band sums 42 and 55, codes 2, 3 and 6):

    XMiu iu pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=2 nf=1
    XMih1 iu pg ih vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=2 nf=2
    XMih2 ih pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=2 nf=2
    XMiuc iu na vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=3

Why it has not landed in this round: the ring's layout must be redrawn and extracted (the 67 fF
a node is a stand-in, and range_high keeps only about 0.5 % of margin at ss, 125 C with it), the
C driver's and the tests' ICPSCALE steps, the crossings' band sums, the buffer's duty cycle, the
loop bench's lock points that the pump bench starts from, and the warm-up case's inputs must all
follow, and the cross pair's mismatch is still unsimulated. That is more than one sitting with
its clean-clone CI run.

### Row pn_crosscheck, attempt 4: the v29 ring drawn, extracted and landed

The fourth attempt puts attempt 2's ring on the layout and lands it with attempt 3's bias. Every
figure below is from the extracted ring core with the other blocks' schematics (signoff sim, one
bench at a time, runs in a scratch folder outside the project).

- Symptom: v25 drawn (layout/ring.py with the new rows, DRC and LVS clean, core_range_high
  808.57 MHz) gave theta 1.229 / 0.970 / 1.051 at tt / ss / ff in the model bench, so the
  correlation model refused tt and ff and put 33.5 ps of jitter on ss (`model --corner tt,ss,ff`,
  16 held points). clamp_margin read 17.2 mV at ss, because N = 16 locked in band 0 at 0.318 V,
  18 mV above the low clamp's onset.
- Cause, theta: the correlation model took Sc and Ss from 16 held points of the cycle, and only
  three or four of them lie inside abs(vo) < Vbk. With 64 points the same run gives theta 0.912 /
  0.785 / 0.774 and pn_check_db 10.87 / 2.88 / 3.08 dB (the scratch runs of attempts 2 and 3 used
  64). The tt figure still misses, because the extracted wiring (570 fF in all) moves the lock
  point of N = 13 to band 3 at 0.701 V, where the triode loads conduct less, Vcm falls to 0.70 V
  and Vbk rises to 0.46 V.
- Cause, clamp margin: the extracted v25 reaches 800 MHz in band 0 at ss, 125 C only at 0.318 V.
- Fix: the ring noise holds 64 points of the cycle (POINTS in benches/ring_noise.py). The diode
  loads grow from 5 to 6 um (v29 of attempt 2), which raises Vcm and the speed: core_range_high
  841 MHz, theta 0.721 / 0.855 / 0.692 and pn_check_db 0.63 / 6.30 / 0.51 dB at tt / ss / ff.
  The ss lock point (band 1, 0.593 V) keeps the row 0.3 dB over its 6 dB there.
- Bandwidth: v29's Kvco at N = 13 is -276 / -310 / -260 MHz/V, about 15 % below v25's, so with
  attempt 3's codes (ss 2, tt 3, ff 6) bandwidth_min read 1.171 MHz at ss and 1.076 MHz at ff,
  125 C. The design table now gives code 0 below a band sum of 38 (ss 19, tt 30, ss_rc_low 25,
  ff_rc_high 34) and code 2 from 38 (ff 43); the steps keep the 7 bands that the window's phase
  can add.
- Result with codes ss 0, tt 0, ff 2 (all rows met but pn_crosscheck at ss):

| run | figures |
|---|---|
| `model --corner tt,ss,ff` | bw 1.305 (ss) to 2.586 MHz (ff), pm >= 58.13 deg, jitter 2.97 / 7.47 / 2.16 ps, lock <= 12.86 us, clamp_margin >= 89.3 mV, pn_check_db 0.63 / 6.30 / 0.51 dB |
| `model_temp` at -40 and 125 C of each corner | bw 1.305 (ss, 125 C) to 2.586 MHz (ff, -40 C), pm >= 57.60 deg |
| `loop --corner tt,ss,ff` | lock at all three, model_match 4.46 % (ss), power 9.29 mW (ff), Kvco -276 / -310 / -260 MHz/V, 781 to 1145 s a corner |
| `osc --corner ss --at temp=125`, `--corner ff --at temp=-40` | range_high 825.69 MHz, range_low 406.82 MHz, band_overlap >= 15.1 %, full swing from vctl = 0 in bands 0 and 15 |
| `pstep --corner tt,ss,ff`, crossings ss_rc_low, ff_rc_high | band sums 30 / 19 / 43, 25, 34 |

- Also: `sw/Makefile` relinked nothing when only the driver's objects changed, because
  Verilator's own make does not see them, so the bring-up test ran the old ICPSCALE table; the
  rule now removes the program before Verilator builds it.

## Model bench (`benches/model.py`, `benches/blocks.py`)

- **MB-1** Symptom: at ss, "the ring does not run at the start point 0.525 V" after the band
  table. Cause: band 0 was planned for 2.2 GHz and ran at 1.17 GHz, so 48 periods of the planned
  top made too few real periods a ramp, and the periods dropped around the kicks left holes
  (f = 0) inside the row. Fix: a band that runs under 1/1.4 of its plan is replanned, the kick
  comes only when the ring stopped on the way down, and a row with a hole is refused. Run:
  `signoff sim signoff/pll.toml model --corner ss`.
- **MB-2** Symptom: at tt, "the sweeps leave a hole between running points" in band 0. Cause:
  MB-1, now caught by the hole check (earlier tt and ff runs had holes in band 0, which no N
  used). Fix: as MB-1. Run: `signoff sim signoff/pll.toml model --corner tt --out
  build/modelbench/tt`.
- **MB-3** Symptom: the pump's DC run took 41 s instead of 3 s under sign-off. Cause: with
  `ngbehavior=hsa` every point of a 360-point DC sweep of bias and pump went through dynamic gmin
  stepping. Fix: only the two clamp windows are swept (0.10 to 0.25 and 0.62 to 0.78 of vdd,
  5 mV steps), and vmid is read from the bias start-up run (14 s). Run: `signoff sim
  signoff/pll.toml model --corner tt`.
- **MB-4** Symptom: the PFD transient took 189 s. Cause: a 5 ps fixed step over 14 cycles of
  20 ns with the pump and the phase flag. Fix: a 25 ps maximum step and 10 ns cycles (28 s, kpd
  within 0.1 % and t_rst within 2 ps of the 5 ps run). Run: the same.
- **MB-5** Symptom: at tt, -40 C the held point with the real divider ran 6.5 minutes without end.
  Cause: the operating point failed (gmin and source stepping both failed) with the divider's
  nodes at -40 C, and ngspice's transient operating point crawled. Fix: `.option rshunt=1e12`
  in every deck of the bench (1.8 pA at most a node), after which the deck converges in 3 s.
  Run: `signoff sim signoff/pll.toml model --corner tt --at temp=-40 --out
  build/modelbench/tt_m40`.
- **MB-6** Symptom: the bench exited 1 at every corner. Cause: the correlation model refuses the
  lock point (N-4), so no pn_check_db is made. Fix: the bench prints every figure it has, with
  jitter_ps from the impulse-sensitivity estimate, prints the plain line "pn_check_db not
  reported: correlation model refused, theta = X at the lock point" and exits 0 in that case
  alone, so pn_crosscheck has no figure and fails. Any other failure inside the budget still
  exits 1. Run: `signoff sim signoff/pll.toml model --corner tt --out build/modelbench/tt` (exit
  1 before the fix, exit 0 after it; ss and ff exit 0 too, theta 1.777 / 1.785 / 1.604).
- **MB-7** (open) Symptom: the phase-noise budget failed at two temperature crossings with its own errors:
  "Vbk = 1.097 V is not inside the swing (0.988, -0.987 V)" at ff, 125 C and "the devices' parts
  do not add up to the total" at ss, -40 C (pump10 or pump16; also at ss, 27 C), so the bench
  exits 1 there and every figure of the run is void. Cause, as far as found: at ff, 125 C the
  ring's swing at N = 13's lock point is smaller than 2·(vdd - |Vtp| - Vcm), so the cross pair
  never turns on inside the swing and the correlation model has no regime; at ss, -40 C each
  device's parts add up to its own total, but the device totals miss ngspice's total by 1.3 to
  1.8 %, where the pump's static gate switches XMSP3 and XMSP4 give about 40 % of the noise.
  Fix: none yet. Runs: `signoff sim signoff/pll.toml model --corner ff --at temp=125` and
  `--corner ss --at temp=-40`, and the six-point runs of BW-1.

- **MB-8** (bench) Symptom: with the planted filter fault (R a tenth of its value) the model
  bench printed bw_min 0.78 MHz and pm_min 12.8 deg and then exited 1, because the loop model
  did not lock at N = 10 within 40 us, so sign-off read every row of the bench as unmeasured
  and the fault would have counted as a crash, not a catch. Cause: a loop model that never
  locks was treated as a failed run, not as a result. Fix: such an N leaves lock_us without a
  figure (row lock_time fails on its own) and says so in the log, and the other figures stand.
  Run: `signoff sim signoff/pll.toml model --corner tt` on a copy with
  tests/faults/lpf_resistor_length.patch applied (before and after), then `.ci/run` (faults
  3 of 3 caught).
- **MB-9** (bench) Symptom: in a CI run of 2026-12-22 (its commit is not in the history) the fault lpf_resistor_length was not
  caught: with the planted fault the model bench exited 1 at tt with "the logic locked in band 4,
  not one of [5]" at N = 15, so sign-off read phase_margin there as unmeasured. Cause: a lock in a
  band that the search mirror does not allow raised an error, where a loop that never locks
  (MB-8) was already a result. Fix: such an N is treated as MB-8's: lock_us is left out, so the
  row lock_time fails on its own, the log names the band, and the bench's other figures stand.
  Run: `signoff sim signoff/pll.toml model --corner tt` on a copy with the patch applied.
- **MB-10** Symptom: with the ring's layout key in signoff/pll.toml the model bench exited 1 at
  tt: "ngspice run points failed", "no such device or model name
  m.xring.xmd1a.msky130_fd_pr__pfet_01v8_lvt". Cause: the phase-noise budget read stage 1's
  devices by their schematic instance names, which the extracted netlist does not keep (its
  devices are X0 to X103, one a finger, drain and source in either order). Fix: the budget finds
  each device by model, gate and drain-source pair in whichever ring netlist the run simulates,
  sums id, gm and gds over the fingers and averages vth (ngspice reports a reversed device's id,
  gm and gds as of one in its own order, checked on a pair of nfets at tt). Run: `signoff sim
  signoff/pll.toml model --corner tt`, before and after.
- **MB-11** (bench) Symptom: the bias start-up's t_iu read up to 5.8 us while v(iu), pgt, na
  and the channel currents of the bias outputs and of the pump's iu diode were constant from 2 us
  (tt, -40 C). Cause: the trapezoidal rule rang on the ammeter current into the iu line, flipping
  by about ±5 % of Iu on every time step, and the run's last sample, taken as the final value,
  was one side of that ringing. Fix: t_iu is read on the mean of each pair of neighbouring samples
  (`step_mean`, with tests), which cancels a step-to-step flip and keeps a real settling. With
  it the same runs read 0.27 to 0.52 us. Run: the bench's bias deck at tt, ss and ff, -40, 27 and
  125 C.
- **MB-12** (bench time, open) Symptom: in the clean-clone CI run of commit 4a3ed84 the model bench
  took 369 to 441 s a corner, model_temp 254 to 307 s a point and pstep 120 to 159 s a corner,
  over the shares that the 30-minute, 200-core-minute CI allows. Cause: at tt the bench spent
  273 s on the band table (16 ramps of 48 periods each way, and band 0 run at least twice because
  its first plan of 2.3 GHz lay 1.8x above its top), 140 s on the ring noise (kicks 79 s,
  waveform 43 s, pump noise 12 s, operating points 6 s), 56 s on the loop model, 37 s on the PFD transient
  (14 cycles of 10 ns at a 25 ps step), 28 s on the held points and 17 s on the pump, 553 s in
  all on the loaded machine (commit a0bc841, every stage timed by the bench). pstep planned every
  held band for 1.2 GHz. Fix: the ramp runs 36 periods each way, and the first band is planned
  from a 6 ns run at vctl = 0; the PFD takes 5 ns a skew (kpd, t_rst, balance and arbiter offset
  within 0.03 ps and 0.001 of the 10 ns run); the ring noise starts its kicks and its waveform's
  settled cycles after 8 cycles instead of 16 (the check that the last 8 periods agree within
  0.1 % and the check of the light ring's period against the loaded one still stand); pstep plans
  each held band just above the nearest faster band measured, or 1.15 a band above the nearest
  slower one, and runs a band again at 1.2 GHz if it outruns that plan. Figures that moved: the
  shorter ramp moves Kvco at the lock points by up to 0.6 % (N = 10: -293.2 to -291.4 MHz/V),
  about the 0.5 % that the ramp's plan alone gives at 48 periods, and the lock points by up to
  1 mV, so bw_min moves from 1.592 to 1.582 MHz at tt. At ff, 125 C the row bandwidth_min_temp
  read 1.2152 MHz with 36 periods and 1.1986 MHz (a miss) with 48, both on the same working tree;
  the ring held with the real divider at N = 10's lock point and 50 mV either side gave Kvco
  -147.7 MHz/V, against -147.4 from the 36-period table and -145.2 from the 48-period one, so the
  shorter ramp is the nearer there, and that row's margin (1.3 %) is of the size of the table's
  own error; the ring noise reads the ring 8 cycles earlier in its start, so jitter_ps moves
  from 3.361 to 3.364 ps (the worst kick-fit residual from 10 to 30 fs; a scratch run at the
  same lock point gave 3.366 ps); pstep's held frequencies move by up to 0.03 % with their
  step, its sum and code do not. The simulated work fell by 22 % a band ramp, 40 % in the PFD,
  32 % in the noise waveform and 5 % in the kicks (Newton iterations of both versions' decks).
  After the fix the model bench took 427 / 402 / 563 s (tt / ss / ff; 553 s at tt before),
  model_temp 248 s (ff, 125 C) and 239 s (tt, -40 C), and pstep 148 s at tt (215 s before) and 185 s at ss, all
  on the loaded machine, so the targets of 300 s, 150 s and 90 s for a bench alone are not
  shown, and model_temp, whose 16 band ramps took 162 to 182 s of those runs, likely misses its
  own.
  A split of the clamp sweep into a 20 mV sweep and a 5 mV one over the span found gave the same
  figures but no fewer Newton iterations (23121 against 23254), so it was not kept. Runs:
  `signoff sim signoff/pll.toml model --corner tt` and `pstep --corner tt` on a copy of commit
  a0bc841 (before) and on the working tree (after), and the bench's decks run back to back;
  `signoff sim -j 1 signoff/pll.toml model_temp --corner ff --at temp=125` with 36 and with 48
  periods, and three scratch held runs of band 7 at 0.578, 0.628 and 0.678 V there. Every run
  was on a machine loaded to 6 to 8 of its 8 cores.
- **MB-13** (model) Symptom: at ss, N = 16 locked at vctl 0.350 V with the low clamp's onset at
  0.348 V (review R4-11), yet the loop model saw no clamp current there. Cause: the model held
  vctl at a hard level vlo (the clamp at Icp of N = 16) and took no current above it, while the
  clamp's measured curve gives about 0.5 uA a mV below its onset and some 0.1 uA a few mV above
  it, and 75 nA at N = 10 is already 100 ps of static phase error. Fix: the model bench passes
  each clamp's curve (five points from its DC sweep) in the parameter file, the filter adds that
  current, linear between the points, to its exact segments, and the bench prints each lock
  point's distance to both onsets, with the row clamp_margin at 40 mV. Run: `signoff sim
  signoff/pll.toml model --corner tt` (and ss, ff); the model's known answers are in
  tests/test_loop_model.py (a clamp leak of 148.8 nA gives 138.7 ps of static phase error).
- **MB-14** (bench) Symptom: in the clean-clone CI run of commit 36b44ea the model_temp bench at
  ss, -40 C failed in band 14 with "the sweeps leave a hole between running points", so the
  rows bandwidth_min_temp, bandwidth_max_temp and phase_margin_temp had no value there. Cause:
  at ss, -40 C the slow bands die away while vctl is held at 0: in band 14 the ring's swing fell
  from 1.51 to 0.58 V over the four periods of the hold, the way up ran at full swing again only
  from 0.15 V, and the grid point at 0 V stood alone, held by the sweeps' last points there. The
  36-period ramp of MB-12 spaced the way up's points 0.09 V apart in that band, so the next one
  lay 0.151 V above 0, just over the 0.15 V that a gap may span; the 48-period ramp had hidden
  it. Fix: up to two running grid points at an end of the grid, cut off by a hole, are taken as
  dead (END_POINTS in benches/blocks.py, with tests); a hole anywhere else still fails. The
  low clamp holds vctl above about 0.24 V at ss, so no lock point or clamp level lies there.
  Runs: `.ci/run` on a clean clone of commit 36b44ea (SIGNOFF FAIL on this alone), then
  `signoff sim signoff/pll.toml model_temp --corner ss --at temp=-40` (bandwidth 1.2509 to
  2.21 MHz, phase margin 62.0 deg).

- **MB-15** Symptom: the loop bench found that the pump's idle input adds 0.67 to 0.70 pF to the
  filter's C2 (LB-21), yet the model bench took C2 from the lpf cell alone, so the rows
  bandwidth_min, bandwidth_max, phase_margin and their temperature rows left that load out.
  Cause: the filter fit drove the filter cell alone. In AC the idle pump gives 0.63 pF up to
  3 MHz at tt, N = 13, rising to 0.82 pF above 40 MHz with a small negative conductance,
  because the dump buffer stops following vctl there. It also falls from 0.74 pF at 0.35 V to
  0.52 pF at 0.7 V as the buffer's input pairs hand over. The ring's vctl input adds 0.043 pF.
  Fix: the model bench runs the bias, the idle pump and the ring on vctl, each through its own
  ammeter, at every lock point at that N's codes and band, at 1, 2 and 3 MHz. It adds their
  capacitance at 3 MHz to the filter's C2 of that lock point's loop and checks R + C1 || C2
  against the node over that band within 2 % (0.43 to 0.93 % seen). The loop model's files
  take N = 13's C2, which is 0.8 to 1.2 % below the loop bench's vctl_c2_pf. The phase margin
  fell to 57.0 / 54.8 / 58.2 deg (tt / ss / ff, from 61.0 / 59.2 / 61.4), and bw_max at ff,
  -40 C rose from 2.767 to 2.810 MHz. The warm-up case's inputs (tests/cases/warm_*) were copied
  again from model_temp runs with the loaded C2. The pump bench's model search still takes the
  filter's C2 alone, and no run compares it with the loaded C2. Run: `signoff sim signoff/pll.toml model --corner tt` (and ss, ff), and
  `model_temp` at ss 125 C, ff -40 C, ff 125 C and ss -40 C, before and after.
- **MB-16** (noise point, review R5-3 and R5-11) Symptom: the rows jitter, jitter_stretch and
  pn_crosscheck came from N = 13's lock point alone, and benches/ring_noise.py held typed lock
  points (band 5 at 0.626 V at tt) that disagreed with the loop bench's (band 4). Cause: the noise
  point was chosen by N, while the ring's triode loads are weakest at the highest vctl, which no run
  measured. Fix: the model bench measures phase noise and jitter at the lock point with the highest
  vctl of N = 10 to 16 and theta at the lowest as well, prints theta at every N (the five between as
  an estimate linear in vctl, figures theta_est_nN) and a line naming the point that the three
  rows take, and refuses the run when the lowest point's theta is the larger.
  benches/ring_noise.py takes its lock points from its own band table. Figures: tt N = 14, band 3,
  0.661 V: theta 0.721 to 0.828, pn_check_db 0.63 to 4.76 dB, jitter 2.90 to 4.26 ps; ss N = 14,
  band 0, 0.706 V: theta 0.902, 10.44 dB, 11.47 ps (N = 13: 0.855, 6.30 dB); ff N = 12, band 9,
  0.675 V: theta 0.678, 1.06 dB, 2.21 ps. The lowest points read 0.740 (tt, N = 15), 0.673 (ss,
  N = 16) and 0.670 (ff, N = 10). The linear estimate is coarse: it gives 0.783 at tt, N = 13,
  where 0.721 was measured. The theta point adds a waveform with the divider (3614 steps) and 64
  held points, so the noise part takes 113 s at tt instead of 79 s. Runs: `signoff sim
  signoff/pll.toml model --corner tt -j 1` before, and at tt, ss and ff after.
- **MB-17** (bench time, open) Symptom: the model bench, model_temp and pstep missed their times in
  CI (MB-12). Cause: counted with ngrun's step lines, the model bench at tt holds 120377 steps: the
  band table 75321 (16 ramps of 84 planned periods at 52 steps each, independent of the plan, up to
  95 steps a real cycle at a band's slow end), the kicks 30006 (200 a cycle), two waveforms 7227,
  the PFD 3334 and the held points 3265 (67.6 a cycle). pstep planned each held band at 1.3 times a
  frequency that already bounds it from above. Fix: pstep plans at 52 steps a planned cycle: 17695
  to 14148 steps and 80 to 63 s of CPU at tt; the held frequencies moved by 0.01 to 0.05 %
  (trapezoidal step error at 52 to 60 steps a cycle against about 70), and the band sum and code
  did not. Every transient of the model, model_temp and pstep benches reports its steps. A ramp
  without a step cap (ngspice's error control alone) gave 2102 steps, 912 rejected and 13949 Newton
  iterations against 4533, 24 and 17852 on band 0 at tt, in no less time, so it was not kept. Open:
  the model bench takes 388 to 410 s and model_temp 165 s (tt, 125 C). Runs: `signoff sim
  signoff/pll.toml pstep --corner tt -j 1` with both plans, and the model and model_temp runs of
  MB-16.

- **MB-18** (bench time, R5-12) Symptom: in the clean-clone CI of commit 69decee the band table
  took 131.8 s of the model bench's 309 s at tt (75321 of 120377 steps), and it was measured again
  in every run that calls the block measurements: the model bench at three corners, model_temp at
  six points, the loop bench at three corners and the filter fault's model bench at three, 15 times
  the same ring's tuning. Cause: no run kept the table. Fix: the table is benches/band_table.txt,
  generated by scripts/band_table.py from the model benches' folders of that run (`make bands`
  measures it again), keyed by each point's process, supply, temperature, resistor and capacitor
  corners, ICPSCALE code and a digest of the models and of the ring, bias and buffer cells. Each run
  ramps bands 0 and 15 and prints band_table_dev_pct against the table (rows band_table_model,
  band_table_model_temp and band_table_loop, 0.5 %, as the held points' ramp_check_pct); a point
  that is not in the table, or a guard ramp more than 0.5 % off, ramps all sixteen bands. The model
  bench at tt went from 120377 to 55343 steps, model_temp at ss, -40 C from 83534 to 18144. Every
  figure kept its last digit but two: ramp_lag_pct at tt read 1.3144 and now 1.2185, the larger lag
  of the two guard ramps (band 1 gave 1.31 %), and pm_n12_b4_deg at ss, -40 C moved from 60.163 to
  60.164, because the CI folders keep the rows to seven digits. Runs: `signoff sim signoff/pll.toml
  model --corner tt` and `model_temp --corner ss --at temp=-40` against the CI's folders. In the
  clean-clone CI of commit ea271c9 the model bench took 191 / 182 / 229 s at tt / ss / ff and
  model_temp 62 to 89 s a point, within R4-2's 300 s and 150 s, and band_table_dev_pct read 0 at
  tt and ss and up to 0.0519 % (model, ff) and 0.072 % (model_temp, ff, 125 C); at tt the guard
  ramps repeated the whole table's runs step for step, and the cause of the difference at ff was
  not traced (band 15's ramp is planned from the table's band 14, kept to seven digits).

- **MB-19** Symptom: once the PFD had its reset delay (P-11), the model's PFD gain from pulse
  widths read 1.00 to 1.03, while the pump's net charge per cycle, with vctl held at the lock
  point of N = 13, was 0.91 / 0.90 / 0.92 times the pump current per unit of skew over +-1 ns
  at tt / ss / ff, and 1.01 / 0.98 / 1.04 within +-200 ps. Taken over +-1 ns, the model read
  bandwidth_min 1.070 MHz and jitter 12.38 ps at ss (limits 1.2 MHz and 12 ps). Cause: the
  widths do not hold the pump's current droop in long pulses nor its edges, and the loop filter
  had been sized for a gain of 1.1. Fix: the model bench takes the gain from the charge per
  cycle within 200 ps of skew (the loop's rows are small-signal, in lock within the static
  phase error's 100 ps) and prints the +-1 ns gain beside it (kpd_large), and R grows from
  13.5 to 15.1 kohm: bandwidth_min 1.308 MHz and jitter 11.60 ps at ss, bandwidth_max 2.728 MHz
  and phase margin 57.6 deg at ff. Runs: `BAND_TABLE=measure signoff sim signoff/pll.toml model
  --corner tt,ss,ff` (make bands) before, `signoff sim signoff/pll.toml model --corner ss` and
  `--corner ff` after.

## Bandwidth over temperature (model bench at both temperature ends of each corner)

- **BW-1** (attempt 1 of the row bandwidth-over-temperature; see BW-2) Symptom: with one Iu = Vr/Rb
  the bandwidth fell to 0.99 MHz at tt, 125 C and 0.88 MHz at ff, 125 C (N = 10) and rose to
  2.92 MHz at tt, -40 C (N = 16). Cause: the ring's abs(s) at the lock points falls about 2x from
  -40 to 125 C at tt and ff (Kvco at N = 13: -410 to -265 MHz/V at tt, -364 to -208 at ff), but
  only 10 % at ss (-411 to -374), while the bandwidth goes with Icp·R·abs(s). Scaling the
  measured bandwidths at the six points with the pump current showed that no current of the form a·T + b·vdd, with or
  without a vdd - |Vtp| term, holds them all with more than 0.5 % of margin: ss, 125 C needs the
  current low and ff, 125 C needs it high. The temperature ratio that tt, ss and ff each allow
  lies in 1.25 to 1.67, and ff then needs about 15 % more current than ss. Fix so far: Iu 70 %
  PTAT (Iu·R 1.40x from -40 to 125 C at tt, vmid bench), which meets four of the six points: tt -40 C 1.32
  to 2.39 MHz, ss -40 C 1.33 to 2.31, ss 125 C 1.83 to 2.86, ff -40 C 1.25 to 2.09; tt 125 C
  (1.16 MHz) and ff 125 C (0.94 MHz) stay low. The signed-off corners keep less margin than
  before (ff, -40 C from 1.56 to 1.25 MHz, ss, 125 C from 2.25 to 2.86 MHz). Next: a process step
  through ICPSCALE, or the flatter s of the re-sized ring. Runs: `signoff sim signoff/pll.toml
  model --corner tt,ss,ff --at temp=-40,125` on commit d10a6a5 (before) and 1241fee (after), and
  three earlier sizings of the PTAT share with `--at temp=-40,27,125`. The first of them (Iu
  1.46 uA at tt, 27 C, about the final value) read 3.00 MHz at ss, 27 C, which is no sign-off
  point but limits any further rise of Iu; the final sizing was not run at 27 C.

- **BW-2** (attempt 2 of bandwidth-over-temperature) Symptom, first sizing: four switched PMOS
  fingers (w = 0.5, l = 6, 1/12 of the PTAT mirror's 4/4 device by W/L) added 0.225 uA each
  instead of 0.094 uA, and the same 0.225 uA at -40, 27 and 125 C, so code 3 at tt raised the
  bandwidth 1.56x at -40 C (3.82 MHz, N = 16) where 1.17x was meant. Cause: the narrow device's
  threshold differs from the 4 um wide mirror's, so the copy is neither 1/12 nor PTAT; a mirror
  copy holds its ratio only between devices of one width and length. Fix: Rp in five
  res_high_po segments, four of them shorted by NMOS switches (sc3..sc0), so the code scales the
  PTAT cell's own current (Iu at tt, 27 C: +18 % at code 3, +35 % at code 6). The code comes from
  the band sum of N = 10 to 16 at the production test (27 C, 1.8 V; ss 18, tt 28, ff 38 on the
  pstep bench), because the band at one N moves in 6 % steps and sorted tt and ff only one band
  apart (4 and 5). The segments' end resistances took about 4 % off the code-0 bandwidth (ss,
  -40 C from 1.33 to 1.27 MHz). tt at code 3 met both temperature ends with 8 % of margin or more
  but read 2.988 MHz at 27 C (N = 16 or a band the search can also end on), so tt keeps code 2:
  1.238 MHz at 125 C (3 % of margin) and 2.767 MHz at 27 C. ff, 125 C keeps 2 % (1.228 MHz); the
  next code step of about 6 % would take ff, -40 C to about 2.93 MHz. Runs: `signoff sim signoff/pll.toml model --corner tt,ss,ff --at
  temp=-40,125` with the fingers (this session, not committed); `signoff sim signoff/pll.toml
  pstep --corner tt,ss,ff`; `signoff sim signoff/pll.toml model_temp --corner tt,ss,ff --at
  temp=-40,125` and `model --corner tt,ss,ff` with the segments (tt at code 2), and tt again at
  code 3 (`model_temp --corner tt --at temp=-40,125`, `model --corner tt`). In the clean-clone CI
  run of commit 4a3ed84 the model rows moved with the codes (bandwidth_min 1.245 to 1.571 MHz at
  ff, bandwidth_max 2.857 MHz at ss to 2.779 MHz at ff, phase_margin 58.53 to 59.19 deg, jitter
  4.408 to 4.477 ps at ss, model_match 18.5 to 18.17 % at tt). duty_cycle moved from 48.55 % (ss
  sample 1) to 49.11 % (ff sample 9) with code 0 in the buffer deck: the new bias devices come
  before others in the netlist and so shift the mismatch draws of the samples (an inference, not
  checked device by device).

- **BW-3** Symptom: the pstep bench at the crossings ss_rc_low and ff_rc_high stopped with
  "process not in the table" before it printed a sum, so the table could not be made for them.
  Cause: the test's own bias and held runs tied the scale pins to the process's code from the
  table it was to fill. Fix: those runs tie the code to 0 (the ring does not use Iu), and a process
  missing from the table prints its sum and icpscale_table_ok = 0. Run: `signoff sim
  crossings/pll.toml pstep --corner ss_rc_low,ff_rc_high` (sums 23 and 30).

- **BW-W1** (open) Symptom: in the loop model's warm-up case (tests/test_warm_up.py) the loop
  locked with the -40 C block figures lost lock while they moved to the 125 C figures, at every
  corner and every N from 10 to 16, between about 17 and 97 C, with vctl on the low clamp (3.9 to
  6.6 mV from its onset). Cause: at a fixed band and vctl the ring runs 20 to 28 % slower at 125 C
  than at -40 C, more than one band tunes, so no band chosen cold has a lock point hot. Fix: none
  yet (pending warm-up-band); a band re-search while locked, or a ring with a smaller
  temperature coefficient a band, would be needed. Run: `python3 -m pytest -s
  tests/test_warm_up.py` on the model_temp figures of commit 8a949a5 (model, ring extracted).
  The ring of row pn_crosscheck's attempt 4 slows 16 to 26 % at a fixed band (vctl 0.45 to
  0.65 V), and lock is lost between about 10 and 111 C in all 21 cases (same test, model_temp
  figures of commit e818bee).

## Loop bench with the logic (`benches/loop.py`, logic in co-simulation)

- **LB-1** Symptom: the pre-run found no fb edge in 45 ns. vmid sat at 1.8 V and outd stayed low.
  Cause: d_cosim sets every output to 0 at its initialisation, so en and the code pins were 0
  through the operating point, and the bias did not start within 40 ns. Fix: an .ic on every
  code pin at its strap value, and a first falling reference edge at 0.1 ns, so the straps load
  within about 0.35 ns. A dip of the code pins for those 0.35 ns remains (see LB-4). Run: loop
  bench pre-run at tt with a copy of rtl/.
- **LB-2** Symptom: 100 ns of the loop deck took 6936 steps (135 s) with the logic in
  co-simulation and 3545 steps (57 s) with the codes tied. Cause: ngspice lowers trtol from 7 to
  1 when XSPICE devices are present. Fix: `.option xtrtol=7` in the loop deck (3587 steps,
  71.5 s). Run: three 100 ns variants of the loop deck at tt.
- **LB-3** Symptom: `step_error_pct` = 42.13 % (limit 20) at tt. The model's phase error fell
  about three times faster in the first cycles and undershot to -185 ps where the transistors
  reached -51 ps. Cause, part 1: the model's ring ran 0.11 % fast at the preset vctl, because its
  band table comes from a ramp, a frequency step of 22 ps a cycle on top of the phase step.
  Fix, part 1: the bench passes the model `+ring_scale` = f(held) / f(table) at the preset
  (0.99892 at tt), 27.7 % on the same run. Run: `signoff sim signoff/pll.toml loop --corner tt`
  (step at the start).
- **LB-4** (open) Symptom: after LB-3 the model still corrects faster in the first cycles after
  the step. The transistor loop corrects 23, 45, 45, 57 and 58 ps in its first five cycles against
  about 78 ps a cycle in the model, then catches up. step_error_pct is 19.61 % with a 0.8 ns step
  at cycle 20 and 23.30 % with the final 0.5 ns step at cycle 25 (largest difference -125 ps at
  the 8th cycle after the step). Cause: the code pins dip for about 0.35 ns before the straps
  load (LB-1), the pump's n pins then reconnect its sink groups to the iu line, and iu needs
  microseconds to recover (0.686 V at the first reference edge, 0.702 V at the step, 0.707 V at
  the end), so the pump current at the step is below the model bench's value. A logic that
  drives the code outputs from the straps at once under reset would remove the dip. Fix: none
  yet; row model_match is missed at tt (23.30 %) and ss (37.4 %) and met at ff (14.31 %). Runs:
  `signoff sim signoff/pll.toml loop --corner tt --out build/loop/tt` (both step forms), and
  `--corner ss --out build/lead/loop_ss`, `--corner ff --out build/lead/loop_ff`. LB-7 and
  LB-8 removed the dip and the start's jump: iu then stayed at 0.7075 V from the first cycle to
  the last, and step_error_pct was 18.30 % at tt and 12.20 % at ff, but 43.55 % at ss, where the
  transistor loop corrects about 0.64 of the model's phase over the first 10 cycles after the
  step and does not overshoot while the model overshoots to -238 ps. That cause is not found;
  the suspects are the pump's charge a pulse at ss, the vctl node's capacitance beyond the
  filter cell's, and the ring's response to fast vctl steps. Runs: `signoff sim
  signoff/pll.toml loop --corner tt` (run loop_tt4), `--corner ss` (run loop_ss),
  `--corner ff` (run loop_ff).
- **LB-5** Symptom: with a 0.8 ns step at cycle 20, locked = 0 at tt although the analog lock
  test passed; the logic's lock never rose and pherr was high in the step cycle. Cause: the step
  cycle's error was 865 ps (the step on a +65 ps residual), over the flag's 844 ps at tt (644 ps
  at ff), so that lock window failed and three more good windows did not fit in 1.5 us. Fix: a
  0.5 ns step at cycle 25. Run: the same.

- **LB-6** Symptom: at ss the loop bench gave locked = 0 in a 1.5 us run. The analog lock test
  passed (final phase error -62.4 ps, drift 12.5 ps), but the logic's lock rose only at 1.375 us
  and was high for 5 of the last 10 cycles. The phase error jumped from -138 ps in cycle 0 to
  +1444 ps in cycle 1, so pherr was high in cycles 1 to 5 and spoiled the first lock window.
  Cause: not found yet. The suspect is the co-simulation's start-up, whose outputs are 0 through
  the operating point, so the pump's N code and en dip for about 0.35 ns before the straps load
  (listed as pump-iu-line). Fix: the loop bench runs 1.8 us, so a lock one window late still
  holds through the last 10 cycles. Run: `signoff sim signoff/pll.toml loop --corner ss --out
  build/lead/loop_ss` (1.5 us), then `.ci/run` (1.8 us). The cause was found later (LB-8).

- **LB-7** Symptom: row model_match missed (LB-4); iu at 0.686 V in the first cycle, 0.702 V at
  the step and 0.707 V at the end. Cause: d_cosim's outputs are unknown, not 0, until the logic
  loads its straps; the bridges give half the supply and the kit buffers a code the pump reads
  as changing, so its sink gates were discharged and recharged from the 1.5 uA iu line. Fix:
  bench gates in benches/cosim.py hold each code output at its preset until 1 ns (the logic has
  loaded the same values by then), in the loop and pump benches. Runs: `make test`
  (tests/test_cosim.py: the preset read at 1 ns, band 6 and N 11 where the logic's outputs are
  still unknown); `signoff sim signoff/pll.toml loop --corner tt` (run loop_tt2) (iu 0.7075
  V throughout, step_error_pct 12.46 % in a run that also had LB-8's start jump) and `--corner
  ff` (run loop_ff) (12.20 %, locked).
- **LB-8** Symptom: with LB-7's hold, the tt run's phase error jumped from -117 ps in cycle 0 to
  +1455 ps in cycle 1, pherr was high in cycles 1 to 4 and the logic's lock rose one window late
  (1.375 us), as at ss before (LB-6). Cause: the divider's first period after its reset held
  N + 1 ring cycles (1.57 ns is one ring period at 650 MHz); which count it gets depends on the
  ring's phase when the reset lets go, so it came and went with the start. A first fix took the
  period from the pre-run's first two fb edges with the reference held low, but cycle 1 then
  read -849 ps: without the reference the PFD's dn stayed high after fb's first edge and moved
  vctl, so that period was 0.85 ns long. Fix: a second short pre-run with the reference on from
  fb's first edge measures the divider's first period, and the reference's first cycle is
  stretched to it, so the loop starts in phase. Runs: `signoff sim signoff/pll.toml loop
  --corner tt` (run loop_tt2) (the jump), the same (run loop_tt3) (first fix), then the same
  (run loop_tt4) and `--corner ss` (run loop_ss) with the fix.

- **LB-9** Symptom: in `.ci/run` the loop bench at ff gave locked = 0: the logic's lock held, but
  the lock test's drift over the last 10 cycles was 24.5 ps (limit 20). Cause: the run ended 13
  cycles after the logic's lock rose (cycle 66), while the loop was still recovering from its
  undershoot after the step; the filter's zero (R·C1 about 24 cycles at ff) sets that tail. A
  design run had passed with 17.9 ps. Fix: the run ends no earlier than cycle 80. Run:
  `.ci/run` on a clean clone of commit 33ab49b (stopped after the rows), then the next
  `.ci/run`.
- **LB-10** (open, run time) Symptom: with the extracted ring core the loop bench at ff stopped at
  its 60-minute limit, inside the transistor loop (band table 540 s, then more than 45 minutes of
  the 1.8 us run), while tt took 2793 s and ss 2456 s. Cause: seven benches ran at once on the 8
  cores, and ff has the fastest edges; the same bench took 2000 s at ff in the clean-clone CI of
  commit fb663d8 with the ring's schematic. Fix: the bench's limit is 120 minutes. The run time
  itself is not mended (pending row ci-time). Run: `signoff sim signoff/pll.toml loop --corner
  ff`, with tt, ss and four other benches running beside it.
- **LB-11** (mended within the row) Symptom: row model_match missed by more with the extracted ring core,
  26.6 % at tt and 53.9 % at ss, and the transistor loop always corrected less of the step than
  the model. Cause: the loop was still settling at the step, with C1's plate 0.86 mV (tt) and
  2.46 mV (ss) above vctl, and the model was started with both plates at vctl. That charge pulls
  vctl up through R after the step, against the correction. Fix: the loop bench saves C1's plate
  (xpll.xlpf.nz) and starts the model with vctl and C1 each at its own value (plusarg vc1_0).
  Runs: the model comparison of the tt and ss loop runs repeated from their saved waveforms with
  C1's plate estimated from vctl's slope between pulses (26.6 -> 8.8 % at tt, 53.9 -> 24.0 % at
  ss, an estimate that overstated the plate's offset), then the loop bench in `.ci/run` on a
  clean clone of 2026-12-22 with the plate read from the run (the extracted core's first run; its commit is not in the history, and its changes were committed again as 7870eb5 to e1e72fa): 19.6 % at tt (met) and 33.7 %
  at ss. The 80 ps of phase error before the step, which fell by only 2 ps a cycle, was the
  reference driver's delay and the ring's slow start (LB-15, LB-16), not a current into vctl.
  With those mended, in the two-run form, the model agrees with the settling run within 5 to
  7 % and with the ten transistor cycles within 16 to 18 % at tt, ss and ff (`signoff sim
  signoff/pll.toml loop`, commit 8352936); the transistor ring, buffers and divider still took
  back less of the step than the model, in part because the ring ran off its lock point (LB-19).
- **LB-12** (open, run time) Symptom: the clean-clone `.ci/run` of 2026-12-22 on the extracted core (see LB-11) failed after
  9268 s (507 core-minutes): osc reached its 20-minute limit at 5 of its 6 points, div its
  40-minute limit at every corner and model its 20-minute limit at ff, so their rows had no
  value, and the fault lpf_resistor_length could catch nothing because phase_margin already had
  no value at ff. The loop bench finished at every corner (locked = 1; step_error_pct 19.6 % at
  tt, 33.7 % at ss). Cause: with the extracted ring every bench that runs the ring takes about
  twice as long, and two helpers' scratch runs shared the 8 cores with CI. Fix: the limits of
  osc, div and model are 40, 80 and 40 minutes; the run time itself is not mended (pending row
  ci-time). No clean-clone run with these limits has been made.

- **LB-13** (mended by the two-run form) Symptom: with the extracted ring core the loop bench
  took 3543 / 3232 / 5212 s at tt / ss / ff in the clean-clone `.ci/run` of LB-12,
  most of it in the 1.6 to 1.8 us run of the whole loop on transistors. Cause: the extracted
  core has many more nodes than the schematic with its wire estimates, and the run needs at
  least 80 reference cycles at a time step of 1/50 of the ring's period. Fix: the
  specification's two-run form, as a whole-loop run takes over 30 minutes a corner: a settling
  run with the ring, buffers and divider behavioural and fitted at the corner, and ten
  reference cycles on transistors alone, started in lock. Run: `signoff sim signoff/pll.toml
  loop --corner tt` took 721 s in all (settling run 297 s, ten-cycle run 103 s, block
  measurements 218 s).
- **LB-14** Symptom: in the first settling run the phase error sat at 126.7 ps for ten cycles,
  then jumped to 90.7 ps, and fb's period read exactly 20.000 ns for many cycles while the
  stand-in ring's period moved. Cause: the divider stand-in was an XSPICE counter behind an
  adc_bridge, which sees the clock's edge only at the next analog time point; the time steps
  (30.8 ps) restart at each reference breakpoint, so fb's edges sat on a grid locked to the
  reference. Fix: the divider stand-in takes its edges from the ring stand-in's integrated
  phase (a global node `beh_phase`), with no digital event in the path; fb's period then
  follows the ring to under 1 ps. Runs: the first settling run was a design run of the loop
  bench at tt in the two-run form, made during the work on commit 8352936 with the XSPICE
  counter as the divider stand-in. Neither its run folder
  nor the scratch rerun of its settling deck with the ring's and fb's nodes saved was kept, and
  no committed bench run shows the symptom, because the counter stand-in was never committed.
  The committed bench run that shows the fix is the same bench at tt on commit 8352936 (the
  figures in the loop bench section of Blocks, ports and polarity).
- **LB-15** Symptom: the ten-cycle run's phase error started at -117 ps (tt), though the
  reference's schedule starts on fb's first edge. Cause: the schedule put the reference
  source's edge on fb's edge, and the two kit inverters that drive ref delay it by 117 ps; the
  whole-loop runs started with the same offset and were still pulling it in at the step (the
  80 ps and slow drift of LB-11). Fix: the first-period run also reads ref's first edge, and
  the schedule starts one driver delay earlier. The settling run then started at -1.1 ps and
  the ten-cycle run at -3.9 ps. Run: `signoff sim signoff/pll.toml loop --corner tt`, before
  and after.

- **LB-16** Symptom: the ten-cycle run took back only 35 % of the 0.5 ns step at ss (64 % at
  tt, 72 % at ff) where the settling run, with the same PFD, pump and filter, took back about
  80 %; in the first cycle after the step the phase error at ss even grew by 5 ps, and before
  the step fb drifted early by 4 to 8 ps a cycle. Cause: the extracted ring core's frequency
  falls by 0.2 % over about 80 ns after its start (650.06 MHz at 10 ns, 648.73 MHz from 80 ns,
  ss, 125 C), while the lock point was measured 10 to 30 ns after the start and the ten-cycle
  run began 6 to 15 ns after it. A vctl step of -5 mV at 150 ns moved the frequency by the
  static gain within 2 ns, so the ring's tuning has no lag: only its start is slow. Fix: the
  loop bench measures lock points from 100 ns after the start, and each run holds the logic in
  reset and the divider with it for 100 ns (since LB-19, only the first held run starts from a
  kick, and the later runs start from its saved state). Runs: a scratch oscillator deck of the extracted
  core at ss with the vctl step, then `signoff sim signoff/pll.toml loop --corner tt` and ss.
  The osc bench's staircase runs start the same way, so their levels within about 80 ns of
  the start may read up to 0.2 % high; the osc bench is not changed yet (pending item
  osc-ring-start).

- **LB-17** Symptom: with the 100 ns start of LB-16 the settling run at ss never locked: the
  divider's first period read 22.27 ns and the phase error at the step 1660 ps. Cause: the
  divider stand-in read no reset, so fb ran from t = 0 while the reference was held low, and
  the PFD's dn stayed high from fb's first edge to the reference's first edge, 80 ns later,
  pulling vctl far from the lock point. Fix: the divider stand-in holds fb low while rstb is
  low and counts from rstb's rise. Runs: `signoff sim signoff/pll.toml loop --corner ss`,
  before and after; a scratch deck of the two stand-ins checked fb's first edge 9 ns after
  the release and its periods to 0.01 ps.

- **LB-18** Symptom: with the 100 ns start the ten-cycle run at tt failed: the phase error at
  its step cycle rose by 1.16 ns, not 0.5 ns, and fb's periods read 21.15, 20.66, 20.32 ns
  after the release. Cause: the transistor divider's output rises 0.95 ns after it leaves
  reset, and the bench took the next fb edge as the reference's first, so the PFD's dn stayed
  high from that early edge for a whole period and slowed the ring. At ss the early edge came
  1.09 ns after the release and was taken, and the run was right. Fix: the reference's first
  edge goes on fb's first edge after the release, however early. Run: `signoff sim
  signoff/pll.toml loop --corner tt`, before and after.

- **LB-19** Symptom: the ten-cycle run took back less of the step than the model (LB-11, LB-16),
  and fb drifted by a few ps a cycle before the step, though the run started at the lock point.
  Cause: the ring in the loop runs did not run at the lock point's frequency. Trapezoidal
  integration reads a ring the slower, the fewer steps it takes a cycle. The lock point was read
  at 73 steps a cycle and the loop runs take 50: the same held level read 650.274 MHz at 73 steps
  and 649.811 MHz at 50 (-0.071 %, about 14 ps a reference cycle). The kicked start of each run,
  whose drift LB-16 found, may have added to it; its share was not separated. Fix: the lock point
  is read at the loop runs' own time step, at a centre and 20 mV either side within one run, and
  each run saves the voltage of every node of the ring and both buffers at its end. The
  ten-cycle run and its pre-runs start the ring and buffers from the state saved at the lock
  point, so the logic's reset is released at 5 ns in place of 100 ns. With the saved state and
  the lock point read at 55 steps a cycle, step_error_pct was 10.70 % at tt; at 50 steps it was
  6.47 %. The figures that moved are in LB-20's second table. Runs: the lock point's second held
  run at tt, rerun at 50 and 73 steps a cycle (scratch, the levels read from its own output);
  `signoff sim signoff/pll.toml loop --corner tt` before (the form of commit 8352936), with the
  lock point at 55 steps, and after; the same at ss and ff after.

- **LB-20** (run time, R4-2; open) Symptom: the loop bench took 1084 / 1132 / 1556 s at ss / tt /
  ff in the clean-clone CI of commit 4a3ed84, against an aim of 10 minutes a corner. Cause:
  (1) the settling run always ran to its 1.8 us end. Its stop script began to watch the logic's
  lock only at cycle 80, stopped at once because the lock was already high, and then asked for
  13 more cycles, past the end. (2) Each run on transistors spent 100 ns on the ring's start,
  in the five held oscillator runs and in the three runs of the ten-cycle stage. (3) Each secant
  point of the lock point, and each side of its gain, was a run of its own. (4) The step at
  cycle 25 needed the floor at cycle 80 for ff's drift tail (LB-9). Fix: the stop script watches
  the lock from the reference's first edge and ends 13 cycles after it rises, not before the
  floor. The step comes at cycle 10 and the floor at cycle 65, the same 55 cycles after the step
  as before. The lock point takes one run of three levels for each centre, and the transistor
  runs start from the saved state of LB-19. The pre-runs stop 15 ns after the release and 1.2
  reference periods after fb's first edge. No check or row was dropped, and the settling run
  keeps its time step of 1/50 of the lock period: with 60 ps steps its runs took a third less
  time, but its phase errors moved by up to 3 ps (400 ns of its deck at tt, at 30.8 and 60 ps,
  scratch). The bench still misses the aim (table below), and the loop bench stays in row
  ci-time. The settling run must go on until the logic's lock has held for 10 cycles, and the
  logic raises it after three 16-cycle windows, so that run holds about 49000 time steps at
  every corner. Note that wall times on the shared machine move by up to 2.5 times for the same
  deck (60 ns of the ten-cycle deck took 25 s and 62 s, minutes apart), so the steps are the
  better measure of the work. Runs: `signoff sim signoff/pll.toml loop --corner tt` in the form
  before (its model run stalled on a model then being edited and was stopped, so its ten-cycle
  stage was rerun alone with that run's lock point), then `--corner tt`, `--corner ss` and
  `--corner ff` after, one at a time, beside five other helpers' runs.

| stage at tt | before (form of commit 8352936) | after |
|---|---|---|
| block measurements | 365 s | 273 s |
| lock point | 201 s, five runs, about 28800 steps | 95 s, two runs, about 8300 steps |
| settling stage | 602 s and a stalled model run, 76474 steps | 479 s, 51354 steps |
| ten-cycle stage | 365 s, 20321 steps | 385 s, 9343 steps |

| corner | bench time | step_error_pct | cycles_correction_pct | power_mw | settling run's final phase error |
|---|---|---|---|---|---|
| tt | 995 s -> 1231 s | 17.5 -> 6.47 % | 69.6 -> 82.8 % | 6.46 -> 6.52 | -12.8 -> -16.6 ps |
| ss | 1011 s -> 988 s | 17.2 -> 6.65 % | 63.8 -> 85.8 % | 4.75 -> 4.82 | -20.8 -> -22.2 ps |
| ff | 1328 s -> 1483 s | 16.2 -> 8.44 % | 72.6 -> 82.9 % | 9.02 -> 9.08 | -5.5 -> -11.3 ps |

  The "before" figures are those of commit 8352936 (Loop bench in Blocks, ports and polarity),
  run two at a time. step_error_pct and cycles_correction_pct moved with LB-19. The settling
  run's final phase error moved because the run now ends 55 cycles after the step, still in the
  step's tail (drift 13.1 ps at tt, 6.1 ps at ss, 10.4 ps at ff, limit 20 ps); its settled
  time and the logic's lock rise moved earlier with the step at cycle 10 and the release at 5 ns.
  The power moved by under 2 %; the cell edits of that day (wire loads, the pump's clamp) came
  in beside this change, and no run separates the two.

- **LB-21** Symptom: the ten-cycle run took back less of the 0.5 ns step than the loop model,
  most of it in the first cycle (34.1 against 46.2 ps at tt), and the settling run, whose ring,
  buffers and divider are stand-ins, showed the same (31.9 against 46.5 ps); step_error_pct was
  7.27 / 6.65 / 8.44 % (tt / ss / ff). Cause: the pump's idle input on vctl, most likely the
  dump buffer's input pairs MBP1 and MBN1, adds 0.67 to 0.70 pF to the filter's C2, and the
  model's C2 came from the filter cell alone. The step cycle's charge then moved vctl by 3.6 mV
  instead of 5.3 mV at tt and decayed more slowly, so the first cycle's frequency change was
  about two thirds of the model's. The kick on vctl is Q/C2, not Icp·R, because R·C2 is about 50
  times the pulse. The ring is not the cause (R4-4): its frequency lags vctl by 260 to 285 ps
  and its delay to fb moves by -34 to -56 ps/V, together under 1 ps for the 3 to 5 mV that vctl
  moves. Fix: the loop bench fits the capacitance on vctl from vctl's response to the step
  cycle's charge with the pump idle at the loop's codes (vctl_c2_pf), and both model
  comparisons take it as C2. Runs: scratch charge-packet and pump-pulse decks and an AC sweep
  of the pump at tt; `signoff sim signoff/pll.toml loop --corner tt` before (7.27 %) and after
  (2.84 %); `--corner ss` (2.36 %) and `--corner ff` (4.41 %) after, with the filter-only model
  of the same runs at 6.65 and 8.44 %.

- **LB-22** (run time, R5-7 and R5-12; open) Symptom: the loop bench took 821 / 790 / 1239 s at
  tt / ss / ff in the clean-clone CI of commit c30be37, against an aim of 400 s of one core a
  corner. With each deck's steps counted at tt, its simulator time went to the block measurements
  (176 s), the lock point's two oscillator runs (59 s, 8613 steps, 100 ns of them the ring's
  start), the vctl fit (2 s), the settling stage (311 s, 49350 steps, 5803 of them rejected) and
  the ten-cycle stage (305 s, 7605 steps of the whole transistor loop and 1920 in its two start
  runs). The settling run also placed its step at cycle 10 and ended at 65 cycles, where the
  specification asks for cycle 25 and at least 80 cycles. Cause: every loop run keeps a largest
  step of 1/50 of the lock period. In the settling run the stand-in ring's waveform drove the
  stand-in buffers at the ring's rate, though the divider stand-in counts the ring's integrated
  phase and no cell reads the waveform, and its edges caused the rejected steps. The start runs
  went on 15 ns past the fb edge they look for. Fix: the stand-in ring gives its phase alone
  (wave=0), each start run ends 50 ps after the fb rise it looks for, and the step is back at
  cycle 25 with the floor at 80 cycles. The settling run then takes 53650 steps with 244
  rejected at tt. The largest step was not raised. With the phase-only ring, a 100 ps step
  (trapezoidal or Gear) or a 500 ps step let the transistor PFD miss its reset after a few
  cycles, so vctl jumped by up to 0.13 V and the loop slipped. With trapezoidal steps fb and ref
  rang by 0.1 V after each edge. At the same step the phase-only ring moved the post-step phase
  errors by up to 5.5 ps (1.1 % of the step), which is the run's numerical spread with where its
  time points fall. The bench still misses the aim: 805 / 765 / 1156 s of simulator CPU at
  tt / ss / ff.

  | figure at tt | before | after | cause |
  |---|---|---|---|
  | settle_phase_error_ps | -28.78 | -29.79 | phase-only ring (-29.80 with it in the old form) |
  | settle_phase_drift_ps | 11.19 | 12.49 | phase-only ring and the step at cycle 25 |
  | settle_settled_us | 0.714 | 1.314 | step at cycle 25 |
  | settle_logic_lock_cycles | 12 | 27 | floor at 80 cycles |
  | settle_step_error_pct | 1.78 | 2.34 | step at cycle 25 and phase-only ring |
  | step_error_pct | 1.05 | 1.02 | first fb period read 0.3 ps shorter (start run ends at the rise) |
  | cycles_correction_pct | 79.92 | 80.06 | the same |

  The lock-point table (benches/lock_points.txt, scripts/lock_table.py) took loop_phase_ps from
  these runs: -29.79 / -47.13 / -24.28 ps against the -27.90 / -44.05 / -15.10 ps typed in the
  pump bench before. Runs: `signoff sim signoff/pll.toml loop --corner tt -j 1` before and
  after, and ss and ff after, the three corners at once; the tt settling deck rerun by ngspice
  alone with the phase-only ring at 30.8 ps, 100 ps (trapezoidal and Gear) and 500 ps (scratch).

- **LB-23** (run time and a measurement bug, open) Symptom: the settling run takes 53650 steps at
  tt, every one at 1/50 of the lock period, though only the reference edges need them. Cause: ngspice
  keeps one largest step for a run, and with 100 ps steps its truncation test (trtol 7) let the
  PFD's reset pulse of about 260 ps pass on two or three time points, so the up flop set again
  once reset released and the loop slipped; the fb and ref edges themselves were resolved. Tried,
  not adopted: a step pacer, three 1 pF capacitors on a three-phase 4.45 GHz sine switched on from
  1 ns before to 3 ns after each reference rise, which held the step at 31.5 ps there and let it
  grow to 1 ns between. The settling run took 18036 / 18051 steps at tt / ff and the bench 58223 /
  60321 in all, but settle_phase_error_ps moved from -29.79 to -30.55 ps at tt and from -24.28 to
  -21.57 ps at ff, the loop phase that benches/lock_points.txt hands to the pump bench, whose
  regeneration and the pump bench's run again did not fit this change; ss was not run, and an
  artificial element that steers the integrator is not a bench a reader expects. Found: the
  reference source writes its pwl times with six digits, so after 1 us its edges sit on a 10 ps
  grid, a phase step of about 3 ps at cycle 50 at tt; written to 0.001 ps, settle_settled_us at tt
  read 1.034 instead of 1.314 us (its ten-cycle drift sits at 19.4 to 20.7 ps against 20 ps for six
  windows, so 1 ps flips it by 0.3 us), and the ten-cycle run, whose reference times then move by
  up to 0.44 ps, read step_error_pct 1.03 / 1.10 against 1.02 / 1.06 at tt / ff. Not mended here
  (pending loop-reference-digits). Runs: `signoff sim signoff/pll.toml loop --corner tt|ff` with
  the pacer and with the rounding mended, and scratch runs of the settling stage alone against the
  CI's folders of commit 69decee.

## Pump bench (`benches/pump.py`, logic in co-simulation)

- **PB-1** Symptom: fb moved by up to 10 ps from cycle to cycle (standard deviation 3.8 ps at a
  50 ps step). Cause: the bench oscillator's B-source edge has no time constant, so the step
  control did not see it coming and the time point fell anywhere on the edge. Fix: a 20 ps RC
  after the B-source inside the bench element (0.3 ps at a 200 ps step). Run: scratch runs at
  tt, seed 1, tied code 16, 800 ns.
- **PB-2** Symptom: the loop settled over microseconds from a start 123 ps off. Cause: the
  divider's output stage is about 123 ps slower than the reference driver, so a phase preset on
  the source times was no preset at the PFD. Fix: a half-cycle alignment run sets the bench
  oscillator's start phase. Run: tt seed 1, +124 ps at the first cycle and still -30 ps at
  cycle 58.
- **PB-3** Symptom: ngspice reported "Unable to open input file" for the logic's .vvp. Cause:
  ngspice lower-cases the d_cosim sim_args path, so a run folder with capitals is not found. Fix:
  none needed in sign-off, whose folders are lower case. Run: a scratch folder with capitals.
- **PB-4** Symptom: "trim not converged within 6 decisions: 7 steps, codes 16 -> 23". Cause: at tt
  the null lies about 7 codes above 16. The PFD balances between codes 20 and 21, so the pump's
  source is about 7 % weak against its sink in the loop, and the arbiter's offset adds about 2
  codes. Fix: the bound raised to 12 decisions. Run: t1, scratch, tt seed 1. Later, without
  mismatch, the null lay between 17 and 18 (trim 16 -> 18, +6.3 ps, -94.7 dBc), so the 7 codes
  were that sample's own mismatch, not a weak source; the source is not re-centred. Run:
  `signoff sim sweeps/pll.toml pump --corner tt --samples 0` (run pump_tt0).
- **PB-5** Symptom: a 360-cycle run held 1.5 GB and ran over 20 minutes. Cause: every node was
  saved. Fix: `.save` of the bench's vectors only. Run: a scratch run at tt.
- **PB-6** (DR-11; R4-8) Symptom: one mismatch sample takes about 16 minutes at tt (run t2, 417
  cycles, 956 s, 107828 time points), against the plan's 90 s a run, so the 30 samples of rows
  ref_spur and static_phase_error would take 5 to 8 core-hours. Cause: the deck holds 2449
  equations (the phase flag's kit cells and the logic's kit buffers add about 900) and takes
  about 2.3 s a cycle. Most time points fall within 3 ns after each reference rising edge and
  2.5 ns after each falling edge, at about 10 ps spacing, so a larger maximum step between edges
  gained nothing (200 and 500 ps alike). A sample whose null lies k codes from 16 needs about
  133 + 32·(k + 1) + 28 cycles, and k is 7 at tt. Fix: none yet. A source re-centred so that
  the null lies near 16 would give about 260 cycles (10 minutes), and shorter trim waits about
  190 cycles (7 minutes). Two minutes a sample is out of reach with the logic trimming on
  transistors. Run: t2, `python3 benches/pump.py` with the sign-off environment of tt sample 1.
  The lighter phase flag (P-9, P-10) brought a sample to 9 to 19 minutes with six to eight runs
  sharing the machine; the samples whose nulls lie far from 16 take the longest. Fix (R4-8): CI runs the
  short form, three transistor runs at tied codes and the logic's search on the loop model, about
  96 to 150 s a sample with six to eight runs sharing the machine; the whole search stays outside
  CI as pump_search. Run: `signoff sim signoff/pll.toml pump --corner tt -j 2` (run tt10b).
- **PB-7** (bench limitation) Symptom: the planted +10 % source moved the balance by 16 ps and
  the trim's null by 3 codes, not the 35 ps and 6.4 codes that 10 % of the source's charge would
  give. Cause: the plant is a current gated by dn, while the pump's own charge a pulse is larger
  than its current times the dn width (switches and source-node capacitance), so the plant is
  about half as strong as its name. Fix: none yet; a plant scaled on the pump's own output
  current would be exact. Run: d1, `python3 benches/pump.py --planted-mismatch 0.1`, tt seed 1.

- **PB-8** (open) Symptom: with -10 % planted the run failed with "trim not converged within 12
  decisions: 12 steps, codes 16 -> 26". The code walked the right way, the phase error falling
  from -51.3 ps at 16 to +1.35 ps at 24 (the PFD's balance), and went on to the arbiter's null
  near 26 and 27. Cause: the null lay about 10 codes from the start, beyond what 12 decisions
  allow. A sample whose own null lies that far will fail the same way. Fix: none yet (PB-6's
  re-centred source would also cure it). Run: d2, `python3 benches/pump.py --planted-mismatch
  -0.1`, tt seed 1.

- **PB-9** (run time, not adopted) Symptom: with `.option xtrtol=7`, as the loop bench uses, the
  pump bench's loop ran away: the phase error grew by about 700 ps a cycle from cycle 2. With a
  1 ns largest time step instead of 200 ps the phase errors scattered by about ±50 ps from cycle
  to cycle. Cause: not found for xtrtol (the run away is the size of vctl moving to vmid, as a
  precharge would); the coarse step places the bench oscillator's edges loosely. Fix: neither
  change kept; the bench keeps its default trtol and 200 ps step. Runs: 0.4 us slices of the ss
  sample 2 deck, with each change alone and with the old and new PFD.

- **PB-10** Symptom: ff mismatch sample 2 stopped at the bench's 60 minute limit in its first
  oscillator run (osc_0_lo), which wrote nothing. Cause: the divider's static flops had no
  operating point at that sample, as in X-1; the loop bench's oscillator deck, which this bench
  borrows, had no start state for them. Fix: that deck now starts the divider's flops in a set
  state (ngrun.divider_start), as the osc and buffer benches do. Runs: `signoff sim -j 2
  sweeps/pll.toml pump --corner ff --samples 2` (run pumps_ff) (time-out); the same deck
  with the start state ended in seconds.

- **PB-11** (bench) Symptom: ff sample 1 failed with "trim not converged within 16
  decisions: 6 steps, codes 16 -> 22", although the phase error at 22 was +5.37 ps and the
  logic's calibration had ended. Cause: a vote of 8 against 8 ends the logic's trim (a tie lies
  at the null), but the bench takes only two reversals as convergence. The same sample had
  converged by reversals (16 -> 23 -> 21 -> 22) in an earlier run with a 12-decision plan: near
  the null the arbiter's votes are marginal, and the runs' different time steps tipped them.
  Fix: none yet; the bench should also take the logic's calibration done as convergence. Runs:
  `signoff sim -j 2 sweeps/pll.toml pump --corner ff --samples 2` (run pumps2_ff), and the
  earlier the same (run pumps_ff). With the successive-approximation trim (L-6) a tied vote
  still ends the search at once, with cal done and the tied code as the result, and there are
  no reversals to count: the trim's end is cal done or trim fail (STATUS bits 3 and 5). Fix: the
  whole search (pump_search) now ends on the logic's cal done or trim fail, and the reversal
  rule is gone. Run: `signoff sim sweeps/pll.toml pump_search
  --corner tt --samples 2` (sample 1: 16 -> 15, cal done).

- **PB-12** Symptom: in the CI form's run at the chosen code (tt sample 1), the mean phase over
  the last 8 cycles read -9.4 ps with a 50 ps largest time step, +1.0 ps with 100 ps and +3.4 ps
  with 200 ps, and the first cycle moved by 3.6 ps. Cause: reltol 1e-3 lets the fb edge and the
  pump's charge a cycle drift by several ps. Fix: reltol 1e-4 after the operating point (a
  control-section `option` at 1 ns), with which 25, 50, 100 and 200 ps agree within 1.3 ps; the
  CI form runs at 200 ps. The whole search (pump_search) takes the same option from its first
  stop. Runs: the deck pump_chosen of `signoff sim signoff/pll.toml pump --corner tt --samples 2`
  (run tt1) rerun by hand with each step and tolerance.
- **PB-13** Symptom: at ff the arbiter run's fb came 5.1 ns after ref, and at tt two runs of the
  CI form lost their fb edges. Cause: neither gmin nor source stepping found the operating point
  (the bias block at ff and -40 C, and at reltol 1e-4 other samples), and ngspice's transient
  fallback then dropped every `.ic`, the bench oscillator's phase among them. Fix: the operating
  point at reltol 1e-3, a `.nodeset` of the bias block's nodes from an operating point of the same
  deck (run pump_op), and a run whose log shows "source stepping failed" now fails. Runs:
  `PUMP_ARBITER=1 signoff sim signoff/pll.toml pump --corner ff --samples 0` (runs arb_ff) and
  `signoff sim signoff/pll.toml pump --corner tt --samples 2` (runs tt3, then tt4 with the fix).
- **PB-14** Symptom: with the trim tied and no logic, vctl stayed at its `.ic` value to nine
  digits while the PFD pulsed. Cause: the ring's load on vctl was copied from every ring line
  whose third word is vctl, and the extracted ring core's wire capacitors (Cw15 b0 vctl ...)
  became capacitors from vctl to a bench source with the value "vdd", which ngspice read as a
  model it could not find. Fix: vctl-gated devices are copied as before, and the core's
  capacitors on vctl go to ground with their own values (test in tests/test_pump_bench.py). The
  whole search had carried the same load since the ring core was extracted. Run: scratch tied
  runs at tt, seed 1.
- **PB-15** Symptom: with the trim tied and no logic the loop ran away from its first cycle, the
  dn flop set through every later cycle. Cause: a 200 ps largest step strode over the PFD's reset
  after the first edges (with the logic, d_cosim's events had placed the time points). Fix:
  breakpoints 0.25 ns before and 0.5 ns after every reference edge. Runs: scratch tied runs at tt,
  seed 1, with 50, 100 and 200 ps steps, with and without the breakpoints.
- **PB-16** Symptom: run pump_high's start missed its settled phase by 25 to 33 ps at some
  samples (tt sample 1: aimed at +57.1 ps, settled at +90.3 ps), and pump_chosen's start by up to
  8 ps. Cause: the phase against the code is steeper at those samples than the trim bench's
  curve, and the fitted model's curve bends less than the transistors'. Fix: none; the runs'
  charge residuals stayed within their bounds (-6.4 ps of 15, +2.9 ps of 5). Run: `signoff sim
  signoff/pll.toml pump --corner tt --samples 2` (run tt4).

- **PB-17** Symptom: tt sample 6 of the CI form failed with "the high clamp never sinks 26.64 uA
  in the sweep" while writing the loop model's files. Cause: the model bench's pump measurement
  ran under the sample's mismatch, whose draw in that deck is another pump than the runs' (its
  instances differ), and that pump's high clamp did not reach the curve's top current within the
  sweep. Fix: the bench measures the blocks for the model's files without mismatch; the runs'
  own pump enters through the fit. The model bench's clamp sweep is not changed. Runs: `signoff
  sim signoff/pll.toml pump --corner tt -j 2` (run tt10), and sample 6 rerun with its sign-off
  environment (run s6: code 17, 4.7 ps, -89.5 dBc).

- **PB-18** Symptom: at tt sample 10 the search chose code 18, where pump_chosen settled at
  +4.5 ps (zero-charge +2.1 ps) and the transistor arbiter voted "fb late" in all 8 cycles,
  although the corner's flip point of +6.59 ps put the null above 18; sample 7 voted 6 of 8 at
  -1.7 ps. Cause: the arbiter run stepped the reference by 7 ps, so its flip point was good to
  only ±3.6 ps, and the model's null to about half a code. Fix: 3 ps steps; the flip points are
  now +3.49 / +6.47 / +3.74 ps (tt / ss / ff). A sample's own arbiter offset is still not
  measured. Runs: `signoff sim signoff/pll.toml pump --corner tt -j 2` (run tt10), then
  `PUMP_ARBITER=1 signoff sim signoff/pll.toml pump --corner tt --samples 0` and ss, ff (runs
  arb3_tt, arb3_ss, arb3_ff).
- **PB-19** (open, bench) Symptom: the whole search on transistors ended at code 16 in tt, ss and
  ff sample 2, with fb lagging by 10.1, 19.3 and 7.6 ps there, where the CI form's samples end
  within 14.4 ps of zero. The arbiter voted "fb early" at code 16 (+11.7, +21.6 and +8.7 ps) and
  "fb late" at 17 (+17.7, +29.0 and +13.1 ps). Cause: each sample's arbiter has its own offset under
  mismatch, 15 to 23 ps above the corner's flip point in ss sample 2; the search nulls against
  that arbiter as designed, and the CI form's model search takes the corner's flip point without
  mismatch, so it does not see this offset. Fix: the CI form now measures each sample's own arbiter (PB-21); both figures lie far inside the
  row's 100 ps. Runs: `signoff sim sweeps/pll.toml pump_search --corner ss,ff --samples 2 -j 4`,
  then `--corner tt --samples 2 -j 2`.

- **PB-20** Symptom: in the clean-clone .ci/run of commit c30be37, the first with the ring and bias
  of row pn_crosscheck's attempt 4, the pump bench's ss sample 5 stopped: run pump_high (trim 24)
  had not settled, charge residual +21.6 ps against the 15 ps bound. The same sample failed the
  same way again, and the other four samples' pump_high residuals were +9.9 to +12.0 ps. Cause:
  every run had a fixed length (16, 14 and 12 cycles), and the start phases come from first
  guesses (the trim bench's zero-charge phases of an earlier run, -82.9 and +86.7 ps at ss) that
  miss the present settled phases by 20 to 60 ps at ss (pump_low settles at -69 to -143 ps), so
  the loop's slow tail left a residual near the bound at trim 24 in every ss sample. Fix: each
  run goes on a cycle at a time after its first 12 / 12 / 10 cycles (pump_low / pump_high /
  pump_chosen) until the residual of its window, read in ngspice's control loop over the bench's
  own window, lies within 0.9 of its bound, up to 30 cycles, and only a run still above its bound
  there fails. ngspice's meas integ read a window's net charge as a third of the bench's
  trapezoids (0.151 against 0.444 fC, ss sample 5, pump_chosen), so the check reads integ() with
  meas find (0.4438 fC). Sample 5 now runs pump_high for 16 cycles (residual +10.9 ps), chooses
  code 27 and reads 10.87 ps and -91.43 dBc. Runs: `signoff sim signoff/pll.toml pump --corner ss
  --samples 5 -j 3` (before), then `signoff sim signoff/pll.toml pump --corner ss -j 3` and tt, ff
  (after): 10 of 10 samples met at each corner, worst -88.12 dBc and 12.98 ps (ss).

- **PB-21** (R5-5) Symptom: the CI form searched against the corner's arbiter flip point without
  mismatch (PB-19). Fix: every sample runs pump_arbiter, open loop at code 8. A cycle at no skew
  gives the fb path, then six cycles bisect the flip within 40 ps either side of the corner's
  point, the reference delayed through a B-source whose delay the control loop alters between
  cycles (no device changes, so the sample's draw is the same). It takes about 2000 to 2140 steps
  and 9 to 24 s of CPU, and its decisions either side of the flip lie 0.26 to 2.27 ps apart. The
  flips read -1.86 to +11.38 ps at ss (corner point +6.47), +1.09 to +7.50 at tt (+3.49) and
  +1.65 to +5.54 at ff (+3.74). At ss sample 3 the search then chose code 16 in place of 17.
  Runs: as in PB-20, after.

- **PB-22** (run time, not adopted) Symptom: the tied runs take about 300 steps a reference cycle,
  28 % of them rejected, and a sample takes 65 to 120 s of CPU. With reltol left at 1e-3 after
  the operating point, the runs took about half the steps (arbiter 993 against 2040, pump_low
  1960 against 4010), but no sample gave a value. At ss sample 1 pump_high lost a PFD pulse, at
  sample 2 the arbiter's decisions overlapped (early at +12.7, late at +12.2 ps), and sample 3
  chose code 15 and read -19.44 ps, residual +5.69 ps, against code 16, -1.17 ps and -0.22 ps.
  Fix: reltol 1e-4 kept. Run: the bench without that line, `signoff sim signoff/pll.toml pump
  --corner ss --samples 3 -j 3`.
- **PB-23** (run time, R5-12) Symptom: about 300 steps a reference cycle, 28 % of them rejected.
  Cause: counted over one cycle of pump_chosen at tt sample 1, the PFD's phase-error detector's
  delay chain took 39 % of the Newton iterations and half the rejected steps, the PFD's pulse 31 %,
  the falling edges of ref and fb 16 % and the quiet stretch at the 200 ps step 15 %. Each tied run
  also simulated a last edge that no figure reads, and the arbiter ran 11 ns past its last
  decision; breakpoints and source edges were not the cause (without Vbrk 4.6 % fewer steps and 8 %
  more rejected). Fix: each tied run ends at the start of that edge and each settle check stops at
  an edge, the arbiter 0.5 ns after its last decision, and a tied run at the chosen code stands in
  for pump_chosen once it has settled within 4.5 ps (the log says reused_run; none of the 30
  samples of CI chose code 8 or 24). Steps and Newton iterations fell by 7.6 to 7.9 % (tt sample 1:
  12463 / 3454 / 63949 to 11474 / 3191 / 58952 steps, rejected, Newton), every figure of tt samples
  1 and 2, ss sample 1 and ff sample 1 kept its last digit, and at ss sample 5 four intermediate
  figures moved in their fifth digit (null_code_est 27.529 to 27.53), the rows' figures not. Not
  adopted: holding the detector's flop in reset saved 30 % more steps, but the detector's load on
  up and dn is part of the design, and phase_error_ps moved by up to 0.55 ps. Found and not
  mended: ngspice starts vcp at its operating point, 3 to 300 uV from the vctl .ic across the 0 V
  ammeter, so the first step kicks vctl by up to 30 uV; an .ic on vcp moves phase_error_ps by
  +0.016 / -0.10 / -0.23 ps and spur_dbc by +1.5 / -0.9 / -2.1 dB (tt / ss / ff sample 1), the
  spur as much as the run's own spread with the largest step (-95.2 to -98.9 dBc at 50 to 400 ps).
  Runs: one sample at a time with sign-off's environment, against the CI's folders of commit
  69decee, and `signoff sim signoff/pll.toml pump --corner tt --samples 2 -j 1`.
- **PB-24** (record, R5-5) The whole search on transistors (pump_search, make pump) on the present
  ring and bias, from the lock points of benches/lock_points.txt, two samples a corner. Its decks
  hold other instances than the CI form's (the logic's kit buffers), so its sample k is another
  mismatch draw than the CI form's sample k, and the two forms compare by the spread of their codes
  (the CI form's ten samples in the clean-clone CI of commit 69decee):

  | corner, sample | codes tried | final code | phase_error_ps | spur_dbc | CI form's codes, ten samples |
  |---|---|---|---|---|---|
  | tt, 1 | 16, 24, 20, 18, 19 | 19 | 0.24 | -106.16 | 15 to 22 |
  | tt, 2 | 16, 24, 20, 18, 19 | 19 | 4.42 | -92.02 | 15 to 22 |
  | ss, 1 | 16, 24, 20, 22, 21, 20 | 20 | 9.61 | -98.32 | 16 to 27 |
  | ss, 2 | 16, 24, 20, 18, 19 | 19 | 3.17 | -91.30 | 16 to 27 |
  | ff, 1 | 16, 24, 20, 18, 17 | 17 | 4.31 | -100.65 | 14 to 20 |
  | ff, 2 | 16, 24, 20, 18, 19 | 19 | 2.57 | -93.46 | 14 to 20 |

  Every search ended with cal done and no trim fail, each code inside the CI form's spread at its
  corner, and the worst figures, 9.61 ps and -91.30 dBc, lie far inside the rows' 100 ps and -35
  dBc. The samples took 850 to 1015 s of CPU each. Runs: `signoff sim sweeps/pll.toml pump_search
  --corner tt|ss|ff --samples 2 -j 2` on a clone of commit 7369f03 (the design of commit 69decee).
- **PB-25** Symptom: in the clean-clone CI of commit fe761e8 (the PFD with its reset delay, kit
  cells extracted) ss sample 10 stopped with "a phase of -253.6 ps has no balance in the model's
  PFD" after its run at trim 8, and the ten samples of each corner took 92 core-minutes against
  46 in that of commit ea271c9. Cause: the bench planned the run at trim 24 from a PFD guess of
  250 ps and 1.1, the old PFD's reset pulse and gain, in which -253.6 ps lies beyond the
  model PFD's reach; its first guesses of the two runs' phases (TRIM_PRIOR) were also the old
  PFD's, half of the new ones, so the runs started far from where they settle. Fix: both guesses
  per corner from that run's pfdarb and trim benches (538 / 719 / 403 ps, 1.02 / 1.03 / 1.02;
  -121 / +111, -175 / +171, -86 / +89 ps at trim 8 / 24). The whole search on transistors
  (PB-24) was recorded on the PFD without its reset delay and has not been run again (pending
  pump-search-record). Runs: the clean-clone CI of commit fe761e8, then that of commit 0ed4f1b,
  where all 30 samples ran (static phase error at most 22.4 ps, spur at most -85.6 dBc) and the
  bench took 100.2 core-minutes on a machine that ran the unchanged benches about twice as slowly
  as for commit ea271c9; the steps of a sample fell (11625 against 13150 at tt sample 1).

## Crossings (schematic, run once outside CI with `crossings/pll.toml`)

- **X-1** Symptom: the oscillator bench at ss_cold (ss, 1.71 V, -40 C) timed out after
  20 minutes in its real-divider run (div00), after the probe, the band table and both sweeps had
  finished. A second bench run stuck in the same run. Cause: no operating point for the divider's
  static flops, which are bistable. Under sign-off's ngspice settings (its start-up file with
  `ngbehavior=hsa`) gmin and source stepping both fail and ngspice's transient operating point
  runs on. Without that file the same deck reached its end in 44 s, which at first hid the cause.
  The buffer bench met the same fault at ff mismatch samples (O-5), and its list of storage nodes
  still named the divider's old k4 flop. Fix: one start state for the divider's flops
  (benches/ngrun.py, divider_start, with the mended divider's node names) in the osc bench's
  decks with the real divider and in the buffer bench. This corner is the sign-off corner ss at
  -40 C, so the osc rows there depend on it. Run: `signoff sim -j 1 crossings/pll.toml osc
  --corner ss_cold --at temp=-40` (time-out); the div00 deck with the .ic alone in 43 s; then
  `signoff sim signoff/pll.toml osc --corner ss --at temp=-40 --out build/lead/osc_ss_m40`:
  fmin 235.8 MHz, fmax 1482.4 MHz, overlap 22.7 %, 298 s.

- **X-2** Symptom: at ff_hot_low (ff, 1.71 V, 125 C) the previous ring swung fully only from
  vctl 0.1 V in band 0 and 0.2 V in band 15, while the pump's low clamp holds vctl at 0.243 V
  against 24 uA and undershoots to 0.217 V (scratch DC sweep and transient of the bias and pump
  cells with the filter), 17 mV of margin. Cause: the low-Vt cross pair's gain fell when hot at
  the low supply. Fix: the ring of row pn_crosscheck's attempt 4 (standard-Vt cross pair and
  diode loads). Run: `signoff sim crossings/pll.toml osc --corner ff_hot_low`, extracted ring,
  before that attempt's commit: full swing from vctl = 0 in bands 0 and 15 at 125 C and at -40 C
  (vctl_osc_min_b00_v and vctl_osc_min_b15_v 0.000), least swing 2.378 V p-p over the band
  table, low-clamp onset 0.303 V, range_high 1011.15 MHz, range_low 353.21 MHz.

## Ring core layout (`layout/ring.py`; `signoff run signoff/ring.toml`, extracted)

### L-1: li errors at every guard-ring corner
- Symptom: li spacing and enclosure errors (li.3, li.5, li.c2) at each tap ring's corners, in
  both the KLayout deck and Magic.
- Cause: the ring's vertical li sides stopped at the inner box while the horizontal sides were
  inset 0.06 um, which left 0.06 um gaps, and the licons of the horizontal sides sat 0.06 um from
  the li ends.
- Fix: the vertical li runs the ring's full height, and the horizontal sides' licons are inset
  0.2 um.
- Run: the first `signoff run signoff/ring.toml --only drc,lvs`.

### L-2: nsdm spacing between stacked PMOS rings
- Symptom: four nsdm.1 errors between the PMOS rows' rings.
- Cause: rings 0.3 um apart put their nsdm 0.05 um apart.
- Fix: rings 0.65 um apart (RING_GAP).
- Run: as L-1.

### L-3: mcon enclosure at the end of a gate bus
- Symptom: two m1.4 errors in each deck at the right end of the input pair's top gate bus.
- Cause: the last strap's mcon could sit flush with the end of the met1 bus.
- Fix: the bus runs 0.1 um past the last strap.
- Run: as L-1.

### L-4: met3 spacing in the channel
- Symptom: m3.2 errors (8 in KLayout, 58 in Magic) in the channel.
- Cause: 0.6 um via2 pads beside met3 wires 0.7 um apart, and two stepped wires 0.6 um apart.
- Fix: via2 pads of 0.36 um, the stepped wires 0.7 um apart, and a separate 0.5 um met3 pad in
  each met4 via stack (met3 area rule).
- Run: as L-1; clean in the second.

### L-5: little margin on core_range_high after extraction
- Symptom: the first extracted core gave 806.7 MHz at ss, 125 C (row core_range_high, at least
  800 MHz).
- Cause: 9.3 fF between o1p and o1n, from channel lines 0.4 um apart and op and on tracks side
  by side in every row.
- Fix: channel lines 1.0 um apart and a supply track between op and on in each row, which gave
  6.1 fF of coupling and 821.8 MHz. The circuit was not resized.
- Run: `signoff run signoff/ring.toml` before and after the change.

## C bring-up (`sw/`, Verilator)

### CB-1: the ring's frequency read 0 on the top's pins
- Symptom: every case failed its frequency check with "0.00 MHz for 650.00 MHz" while lock and
  ndiv on the pins were right.
- Cause: the top passed model.f_now_bits to a pin by a continuous assignment. The VCO writes
  that variable inside a task run from a forked process, and Verilator 5.046 evaluated the
  assignment only in its initial settle, so the pin kept its time-0 value.
- Fix: the top samples the frequency and the model's assertion count on every reference edge. A
  planted assertion in a scratch copy of the top then failed its case ("1 failed").
- Run: the first `make -C sw run`.

### CB-2: recovery cleared the reference-lost bit unseen
- Symptom: in the case ref_loss the driver relocked, but reported only loss of lock cleared
  (0x02), not reference lost.
- Cause: after the reference returns, the first read shows loss of lock (STATUS 0x42) and
  reference lost comes one cycle later (0x46), after the event's crossing back from the fb
  domain. `pll_recover` cleared the loss bits as soon as it saw one of them, and its clear
  erased the late bit.
- Fix: `pll_recover` waits for the new lock first and clears the bits it then reads (0x06).
- Run: the first `make -C sw run`; a scratch case that read STATUS every cycle around the
  reference's return (0x42 at 18.035 us, 0x46 at 18.055 us); then `make bringup`.

### CB-3: a model that stopped with $fatal left its case without a verdict line
- Symptom: with a parameter file that lacks kpd, the model stopped with "model inputs
  unreadable" and the run printed no FAIL line for the case, although it counted the failure
  and exited 1.
- Cause: Verilator ends a `$fatal` with exit code 1, the code a case's process used after
  printing FAIL, so the harness took the crash for a reported failure.
- Fix: a failed case exits with code 10, and any other non-zero exit or a signal prints "FAIL
  (ended abnormally ...)".
- Run: a scratch build of the harness with that parameter file, before and after.

## Bench decks (`benches/*.sp`)

The vmid, trim and buffer benches were Python command benches that wrote and ran their own
ngspice decks. Each is now one plain deck whose control section does the sweeps and searches,
and each was run against the command bench at the same corner before its entry changed.

- **BD-1** (vmid) Symptom: the first run of the vmid deck stopped at once with "device already
  exists, bail out: m.xdb.msky130_fd_pr__nfet_01v8". Cause: the command bench's three decks
  became one, and the ibuf copy and start-up B's diode were both named XDb. Fix: the ibuf copy
  is XDi. Run: `signoff sim signoff/pll.toml vmid --corner tt`.
- **BD-2** (vmid) Symptom: en_off_iu_ua read -0.0187 uA from the command bench and +0.0162 uA
  from the deck at tt (ss +0.0063 and +0.0017, ff -0.0200 and +0.0052), while every other vmid
  figure agreed within 0.06 %. Cause: with en low, the trapezoidal rule rings on Iu by up to
  ±20 nA from one 2 ns step to the next. The command bench took the first sample after 13.9 us,
  and the deck interpolates at 13.9 us. Fix: none. The figure shows only that Iu is off within
  ±0.02 uA, and no row reads it. Run: `signoff sim signoff/pll.toml vmid --corner tt` (and ss, ff) with
  each bench, and the command bench's start-up waveforms around 13.9 us.
- **BD-3** (trim) Symptom: at ff the deck gave spe_t16_ps = -26.5 ps against 3.67 ps from the
  command bench, only 8.5 ps above spe_t08_ps, although the first two transients of that code
  agreed within 0.2 ps of skew and 0.005 fC of charge. Cause: the third transient landed 1.4 ps
  from the second, both at about -0.05 fC, and the balance point came from the two runs nearest
  zero charge. Their slope, -0.0014 fC/ps against -0.028 fC/ps over the first two runs, was set
  by charge noise of a few hundredths of a fC, in the command bench as well (-0.0062 fC/ps). Fix:
  the balance point is interpolated between the run nearest zero charge and the nearest run
  across zero, and only runs that all lie on one side extrapolate from the two nearest. Run:
  `signoff sim signoff/pll.toml trim --corner ff` before and after the fix (9.62 ps after), and
  the command bench's nine transients at each corner evaluated with the new rule (9.65 ps at
  ff; every balance point within 4 ps of the deck's).
 - **BD-4** (pfdarb) Symptom: with `.option reltol=1e-4 trtol=1` removed, the tt run was void
   (pherr changed 3 times with fb ahead), arb_offset_ps read 39.8 / 37.0 / 22.6 ps at tt / ss / ff
   against 11.65 / 18.90 / 7.94 ps, min_pulse_ps 147.3 ps at ff against 164.3 ps, and fd_fast
   +0.012 at ff against -0.524. With reltol alone arb_offset_ps read 10.05 ps at tt, and with
   trtol alone 17.7 ps. Cause: the pulse widths and the arbiter's flip point are read from edges a
   few ps apart, and the default tolerances place too few time steps on those edges. Fix: both
   options stay, with these figures beside them. A 200 ps largest step in place of 100 ps left
   every row figure as it was but moved pfd_lin_err_ps by 0.05 ps and power_arb_uw by 0.01 uW for
   12 % fewer steps, and was not taken. Run: `signoff sim signoff/pll.toml pfdarb --corner tt`
   (and ss, ff) with and without the options, and at tt with each option alone and with the
   200 ps step.
 - **BD-5** (trim) Symptom: with `option reltol=1e-4` removed, spe_t16_ps read -13.5 / -9.4 / 1.7
   ps at tt / ss / ff against 2.5 / 5.4 / 4.9 ps, and spe_t08_ps and spe_t24_ps moved by 1.9 to
   12.0 ps. With the option kept, a 100 ps largest step in place of 50 ps moved spe_t08_ps and
   spe_t24_ps by 7.7 and 7.5 ps at ss (0.6 and 2.3 ps at tt, 1.3 and 3.2 ps at ff). Cause: each
   balance point is interpolated from net charges of a few hundredths of a fC, at about 0.02 to
   0.03 fC a ps, so a change of time step that moves a run's charge by 0.05 to 0.4 fC moves the
   point by several ps. Fix: reltol and the 50 ps step stay. A balance point is good to about
   8 ps, not 4 ps, and trim_direction still holds by 60 ps or more at every corner. Run: `signoff
   sim signoff/pll.toml trim --corner tt` (and ss, ff) with and without the option, and with the
   100 ps step.
 - **BD-6** (buffer) Symptom: with the final run at 50 steps a ring cycle in place of 100, duty_pct
   moved by -0.073 and -0.028, duty_outd_pct by +0.18 and +0.22 and f_mhz by -0.63 and -0.61 MHz
   (tt, samples 1 and 2), although the deck's comment said duty moved less than 0.01 % between 50
   and 200 steps a cycle. Cause: duty is an edge-timing figure, and the present ring's edges need
   more than 50 steps a cycle to place them to hundredths of a percent. Fix: the final run stays
   at 100 steps a cycle, and the comment gives these figures. Run: `signoff sim signoff/pll.toml
   buffer --corner tt --samples 2` with each step.
 - **BD-7** (all benches) Symptom: the step counts that the benches first printed (ngrun's run
   lines and sim_steps) added every rusage report of a run, but ngspice reports running sums
   since its start or its last reset, so a deck with several transients in one process was
   counted several times over. Fix: benches/ngrun.py and scripts/bench_times.py take a fall in
   the sum as a reset and add the sums' ends (tests/test_ngrun_stats.py, test_bench_times.py).
   The step counts in failure notes MB-17, O-8, D-12 and LB-22 were printed before this fix and
   overstate any deck of several transients; those of single-transient decks stand.

## Power-up (`benches/powerup.py`, logic in co-simulation; schematic, ring core extracted)

- **PU-1** (open) Symptom: with a 10 us supply ramp and rst_n released at its start, the band
  search's first count read 0 at ss and ff. At that count vctl stood 375 mV (ss, 125 C) and
  414 mV (ff, -40 C) above vmid, against 20 mV, and C1's plate 471 and 502 mV. The ring ran at 40
  and 88 MHz in the count window (counts of 1.97 and 4.34 at N = 13), but the buffer did not clock
  the divider, so no fb edge reached the logic. Cause: the 200-cycle bias wait counts from the
  release of rst_n, not from the supply, so the first count ends 5.0 us into the ramp, at 0.855 V
  (ss) and 0.945 V (ff). There the bias block has not started (iu 0.133 and 0.085 V against about
  0.7 V running), the pre gate does not hold vctl, and the filter's return to vdd carries vctl up
  with the supply. Trials 2 to 4 end at 6.0, 7.0 and 7.9 us, still inside the ramp. With rst_n held
  until the ramp ends, vctl was within 0.5 mV of vmid at the first count and the count matched
  the ring's frequency within 0.5 at both corners. Fix: none in the design yet. The datasheet asks
  that rst_n stays low until vdd is in range; a power-on reset, or a bias wait that starts from a
  sign that the bias block runs, would remove the condition. Runs: `signoff sim sweeps/pll.toml
  powerup --corner ss,ff -j 2`, and the same with `POWERUP_RELEASE_US=10`.
- **PU-2** (bench) Symptom: at ff the bench stopped with "the COUNT read at 5.3850 us is not in the
  second trial (first count at 4.2646 us)". Cause: on the ramping supply the band pins' kit buffers
  switch slowly (bit 3 took 133 ns at 0.8 V, -40 C). The code passed 4 -> 0 -> 8, and bit 3 crossed
  its threshold twice within 1 ns, which the bench took as the end of the first trial. Fix: a band
  code counts only when it holds for half a reference period. Run: the same, then
  `benches/powerup.py --measure` on that run's waveforms.
