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
- **D-6** (open) Symptom: the divider bench at ff (ring at the clamp, 2.06 GHz) counted one
  period of 14 where N changed from 10 to 16 (neither the old nor the new N); every other
  period of every N counted right, and tt and ss gave 0 errors. Cause: not found yet (the
  mode-bit shadow flops load on out's rising edge; their timing against the counter at
  the top clock is the first suspect). Kept as a listed miss (row divider_speed and
  `div-n-change` in signoff/pending). Run: `.ci/run` on a clean clone (`signoff run
  signoff/pll.toml`, bench div, corner ff).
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
