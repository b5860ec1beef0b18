# Blocks, ports and polarity

The PLL is an integer-N charge-pump loop on SKY130 at 1.8 V. A tri-state PFD drives a
current-steering pump whose sink current is N·Iu and whose source carries a 5-bit trim. The
pump feeds a passive second-order filter returned to vdd, whose voltage vctl tunes a two-stage
differential ring with no tail source. The ring is tuned by PMOS triode loads on vctl and
banded by switched MIM capacitors, and Kvco is negative. A CML-to-CMOS buffer gives the
sampling clock, a TSPC divider closes the loop, a bias block supplies Iu, the buffers' bias and
vmid, and a bang-bang arbiter tells the logic which way to trim the pump. The control logic
pll_ctrl runs at the reference and sets every code.

Every analog block is one hand-written SPICE file in `cells/`, and `cells/pll.spice` wires
them (it is not a listed cell). The logic is in `rtl/`, the real-number model in `model/`, the
budget in `budget/` and the benches in `benches/`. Figures below name the run that made them
and say whether they come from the schematic (transistors with junction areas and estimated
wire loads), an extracted layout or the model. The ring core is the one drawn block: every bench
of `signoff/pll.toml` simulates its extracted netlist (capacitance only) with the other blocks as
schematics. Figures from runs made before the ring's layout key went into `signoff/pll.toml`
say "schematic" and stand for the ring's schematic.

| cell | ports (SPICE order) | what the ports carry |
|---|---|---|
| ring | vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss | two-stage differential ring, no tail source; b[3:0] band code, binary capacitor weights, 1 = capacitor in, code 0 fastest; raising vctl slows it |
| bias | en sc0 sc1 sc2 sc3 iu ibuf vmid vdd vss | en high = on; sc[3:0] ICPSCALE, the process step of Iu; iu sources Iu into the pump's diode; ibuf is a gate voltage (see below); vmid buffered mid-window voltage |
| pfd | ref fb up upb dn dnb pherr vdd vss | tri-state PFD, up on ref, dn on fb; pherr high on a phase error beyond about 1.15 ns (tt), with a reset delay |
| cp | inc incb dec decb n0..n4 t0..t4 pre vmid iu vctl vdd vss | inc sources into vctl, dec sinks; Icp = N·Iu; t trims the source |
| lpf | vctl vdd vss | R + C1 in series, C2 in shunt, both to vdd |
| div | clk n0..n4 rstb out vdd vss | TSPC ÷N, N = 10..16 |
| buf | ip in ibuf out outd vdd vss | CML-to-CMOS; out to the converter (200 fF), outd to the divider |
| arb | clk d q vdd vss | sense-amplifier flop; q = 1 when fb led ref |
| pll | ref en rstb b0..b3 n0..n4 t0..t4 pre clk_out fb early pherr vdd vss | the top |

## Polarity (DR-1)

Raising vctl weakens the triode loads and slows the ring: Kvco < 0. Every sign in
the cells, benches and the model follows this one table.

| event | PFD | pump | vctl | ring | arbiter q | trim step |
|---|---|---|---|---|---|---|
| ref leads (ring slow) | up wider | sink (`dec`) | falls | faster | 0 | — |
| fb leads (ring fast) | dn wider | source (`inc`) | rises | slower | 1 | — |
| locked, fb leads by Δ | dn = t_rst + Δ | source weaker than sink | — | — | 1 | raise the up (source) current |
| locked, ref leads by Δ | up = t_rst + Δ | source stronger | — | — | 0 | lower the up current |

In `cells/pll.spice` the PFD's `dn` drives the pump's `inc` and `up` drives `dec`.
The "up current" of the specification is the source current, which carries the trim.
Phase error in every bench is t(fb edge) - t(ref edge): positive when fb lags.

## Changed or defined ports

- **bias.ibuf, buf.ibuf**: the plan names a current. Here `ibuf` is the gate voltage of
  an NMOS diode inside the bias block that carries the buffers' reference current, and
  each buffer's tail mirrors it. Two buffers share the line, and a gate voltage splits no
  current between them, whereas two diodes on one current line would share it by their
  mismatch.
- **bias.iu**: a current that the bias block sources into the pump's own diode-connected
  NMOS, so the pump's mirror sits next to its devices.
- **pfd.pherr, pll.pherr** (added, R3-3): the logic needs a phase signal for its lock test,
  because a count alone passes a loop that slips. Sampling up and dn at the reference's falling
  edge would flag only errors over 10 ns, so the PFD itself samples up OR dn about 1.6 ns after
  it rises and brings out one flag.
- **pll top**: the code inputs (b, n, t, pre, en, rstb) arrive from the logic through one kit
  buffer cell each (sky130_fd_sc_hd__buf_2). The dummy buffer's outputs (`clk_q`, `outdq`)
  stay inside (later the quadrature output).
- **pll_ctrl straps** (cfg_n, cfg_band, cfg_trim, cfg_mode): pin straps that the registers load
  while reset is held, so the chip has codes before any register write and a bench can start
  the loop in acquire from a preset.

## Interface conditions

- **div.n[4:0]**: change on ref's falling edge, half a period from fb's rise in lock. A period
  within 1 ns of the change counts the old or the new N, and every other period counts exactly
  its N (divider bench at tt, ss and ff, which loads N at that phase). A change within 1 ns of
  fb's rise is not covered (failure notes D-9, D-12 and D-13). `rstb` is synchronous and must stay low for at least 10 ns.
- **cp.n[4:0]**: change N only with pre high. Each new N connects sink-group gates (about
  3.4 pF at N = 13) to the iu line, which then needs over 1 us to recharge.
- **cp.iu**: the pump's diode holds iu near 0.72 V (tt). The bias block's output keeps its
  current within 1.6 % up to about 1.02 V.
- **pfd outputs**: each drives one steering transmission gate of the pump. pherr changes about
  2 ns after the first of ref and fb rises, and the logic samples it at the reference's falling
  edge.
- **logic codes**: every code and lock change on the reference's falling edge (DR-12), half a
  period from the pump's pulses and from the divider's loading edge.

## Ring oscillator (`ring`)

The ring has two differential delay cells with no tail source. Each cell has an NMOS input pair
with its sources on vss (7.2/0.3 um), a standard-Vt PMOS cross-coupled pair at the top
(48/0.2 um), low-Vt PMOS triode loads whose gates are on vctl (3/0.35 um), and a fixed
diode-connected standard-Vt PMOS load on each output (6/0.2 um). The diode has the cross pair's
Vt and length, so the pair's overdrive at the crossing, and with it Vbk, holds over process and
temperature. That keeps the ring inside the correlation model's regime (theta under 1, see
Ring phase noise). The delay
cell follows "Phase noise of two-stage cross-coupled pair unsaturated ring oscillators, and
their use in a second-order sigma-delta time-to-digital converter" (a master's thesis),
section 2.4. Stage 2 takes stage 1's outputs, and stage 1 takes stage 2's outputs crossed, which
is the one inversion a two-stage differential ring needs.

When you raise vctl, the loads weaken, the swing grows and the ring slows, so Kvco is negative.
The diode loads keep the ring running with vctl at vdd and steady its common mode.

Each of the four outputs carries a band bank of 1, 2, 4 and 8 MIM units (4 x 4 um, about 34 fF
each) switched to vss by NMOS switches. A b bit of 1 puts its capacitors in, so code 0 is the
fastest band. When a switch is off, a small PMOS keeper ties the floating plate to its output,
so the off switch never sees its drain swing beyond the rails. The schematic carries no wire
load. The drawn core's extraction adds 70 to 72 fF to each output (see Layout below), and every
bench of `signoff/pll.toml` simulates that extracted core.

| port | direction | function |
|---|---|---|
| vctl | in | control voltage; higher is slower |
| b0..b3 | in | band code, binary capacitor weights, 0 fastest |
| o1p, o1n | out | stage 1 outputs, to the main buffer |
| o2p, o2n | out | stage 2 outputs, to the dummy buffer |

A symmetric two-stage ring can stay at its DC point in a noiseless run, so every bench starts
it with an .ic kick.

### Layout (`layout/ring.py`, `make layout`)

`make layout` runs the klayout.db script and writes build/gds/ring.gds. `layout/plot_ring.py`
draws doc/img/layout_ring.png from it. The two stages are mirror images on either side of one
channel of met1 lines 1.0 um apart (b0 b1 vss o1n o1p vctl o2p o2n vdd b2 b3), so every output
has the same kind of neighbour. Each stage has four rows: the input pair (fingers ABBA), the
cross pair (ABBA three times, gates strapped in poly and li), the triode loads and the diode
loads. Every row sits in its own tap ring, p-tap around NMOS and n-tap in the well around PMOS,
and LVTN covers the triode loads, the only low-Vt row. The input gates reach the other stage's outputs through met3 below the
core, each on its own track. The four banks are mirrored copies, one in each quadrant, with
every switch and keeper under its own MIM's met3 bottom plate. All 11 ports are pins and labels
on met1 in the top cell.

![Ring core layout](img/layout_ring.png)

| figure (signoff run signoff/ring.toml on commit e818bee, extracted, capacitance only) | value |
|---|---|
| DRC (KLayout kit deck, Magic full rules) | 0 errors |
| LVS | 64 devices and 11 ports match |
| area | 7495 um2 |
| wiring capacitance, whole cell | 569.6 fF |
| per output (o1p, o1n, o2p, o2n) | 71.5, 70.2, 72.1, 70.2 fF |
| o1p to o1n coupling | 6.0 fF |
| core_range_high (ss, 125 C, vctl 0.30 V) | 840.72 MHz |

The channel was first drawn with lines 0.7 um apart and op next to on in every row, which
coupled 9.3 fF between o1p and o1n and left core_range_high at 806.7 MHz. The wider channel and a
supply track between op and on in each row gave 821.8 MHz (failure note L-5). The four output
wires are alike in their neighbours but not exactly in length (45 to 48 um).

The fault ring_switch_drain (tests/faults/ring_switch_drain.patch, a deliberate test bug) leaves
out the via2 from each band switch's drain to its bottom plate. LVS catches it.

## Bias block (`bias`)

An amplifier forces Vr = vdd/2, taken from two equal res_high_po resistors, across Rb
(res_high_po, 200 kohm) through the reference PMOS M1, so Iref = Vr/Rb = 4.5 uA at tt. The ibuf
output is an NMOS diode carrying 20 uA, whose gate the buffers' tails mirror.

Iu is a constant share less a PTAT share, so it falls with temperature. Four devices feed the
iu line:

| device | W/L (um) | design current (tt, 27 C, code 0) | follows |
|---|---|---|---|
| XMiu, one unit finger of M1 | 2.8/2, lvt | +1.5 uA | Iref |
| XMih1 over XMih2, a stack of two 2-finger copies of M1 | 5.6/2 each, 2 fingers, lvt | +1.3 uA | Iref |
| XMiuc, three of the PTAT cell's unit NMOS on na | 5/2, m = 3 | -0.85 uA (3/4 of the PTAT cell) | absolute temperature |

M1 (XM1) is three unit fingers of 2.8/2 um (pfet_01v8_lvt) that carry Iref = 4.5 uA, so a unit
finger gives 1.5 uA. The PTAT cell is a weak-inversion NMOS pair of ratio 1:8 (XMWA 5/2 um with
m = 4, XMWB with m = 32) with Rp (res_high_po, 64 kohm at code 0) under the wide device and a 1:1
PMOS mirror on top (XMQA and XMQB, 4/4 um), so its current is n·VT·ln8/Rp, 1.13 uA at 27 C.
Every share is a voltage over res_high_po, so Iu·R of the filter does not move with the
resistor's corner or its temperature coefficient. The loop's bandwidth goes with
Icp·R·abs(Kvco), and the ring's Kvco rises with temperature (standard-Vt cross pair), so Iu
falls: 2.139, 1.931 and 1.586 uA at -40, 27 and 125 C (tt, code 0, model bench iu_ua on the tree
of commit e818bee, whose cells/ equal the present ones). The constant share is drawn as whole
fingers of M1, because the kit bins pfet_01v8_lvt by width and a device of another width copies
pg with a ratio that moves with temperature (failure notes, row pn_crosscheck, attempt 3).

Until the block is drawn, its bias lines carry estimated wire loads to vss (R4-12), each an
estimated route length at 0.17 fF/um (met1) or 0.136 fF/um (met2), the OpenROAD flow's sky130hd
figures with neighbours: pg 10 fF, bnd 7 fF, pgt 2.6 fF, vbn and vbp 1.7 fF each, iu 1.7 fF
inside the block, ibuf 27 fF (200 um of met2 to both buffers) and vmid 20 fF (150 um of met2 to
the pump). The iu line's route to the pump is on the pump's side. The loads change no DC level.

### Process step (ICPSCALE)

Rp is a fixed 12.8 kohm and four segments (25.6, 12.8, 8.5 and 4.3 kohm), each shorted by an NMOS
switch whose gate is one bit of ICPSCALE (sc3 to sc0). Shorting segments raises the PTAT cell's
current, so the code takes a larger PTAT share out of Iu (about 6 % at code 2, tt, 27 C). You set
the code once, at the production test, and load it at every start before you start the loop.
The code does not move while the part warms.

| corner | code | Iu at -40 C | Iu at the corner's own point | Iu at 125 C |
|---|---|---|---|---|
| tt | 0 | 2.139 uA | 1.931 uA (27 C) | 1.586 uA |
| ss | 0 | 1.809 uA | 1.323 uA (125 C) | 1.323 uA |
| ff | 2 | 2.474 uA | 2.474 uA (-40 C) | 1.803 uA |

Iu is the model benches' iu_ua (model and model_temp on the tree of commit e818bee, schematic
bias, ring extracted). Codes above 6 take the PTAT pair out of weak inversion and are not used.

At the production test (27 C, 1.8 V) the driver locks the loop at every N from 10 to 16 without the
trim and adds up the bands that the search picks (`pll_process_step`). A faster process picks
slower bands, so the sum sorts the process:

| band sum | ICPSCALE | process it stands for | sum on transistors (pstep bench) |
|---|---|---|---|
| 0 to 37 | 0 | ss, tt | 19 (ss), 30 (tt), 25 (ss_rc_low), 34 (ff_rc_high) |
| 38 to 105 | 2 | ff | 43 |

The sums come from the search's floor counts. A window's phase against fb can add one band at an
N, so each sum can read up to 7 more, and each step lies above the sum below it plus 7.

Every bench that runs the pump ties the scale pins to its process's code from benches/icpscale.txt
(generated by `make icpscale`). The pstep bench measures the test's band sum at each corner and
checks that table (row icpscale_table). The trim, vmid and buffer decks tie the code to 0: their
figures do not rest on the pump current.

XMiu stays a full unit finger of M1, because its start-up kick (pg pulled down until the bnd
line rises) charges the pump's iu line, which carries over 10 pF of mirror gates (failure note
B-8).

Two start-up circuits pull the references on. The first (a weak pull-up, a detector on the bnd
line and an injector on pg) starts Iref. The second has the same form, with a copy of the PTAT
pair's diode as its detector and its injector on pgt. After start only the two 0.4 uA pull-ups
flow, and a 0.1 uA share of Iref (XMst) keeps the PTAT cell off its zero-current state.

vmid is vdd·110/360 = 0.55 V from a res_high_po divider, buffered by a two-stage amplifier with a
class-AB push-pull output. It sources and sinks 120 uA (Icp,max plus the filter's precharge
current) within 10 mV.

With en low every current is off, ibuf goes to vss and vmid is parked at vdd through the output
PMOS, so no current flows into a filter returned to vdd.

| port | direction | function |
|---|---|---|
| en | in | high = on |
| iu | out | Iu = 1.93 uA (tt, 27 C, code 0), sourced into the pump's diode; falls with temperature |
| ibuf | out | gate voltage of the buffers' 20 uA reference diode |
| vmid | out | buffered 0.55 V (at 1.8 V) for the pump's precharge |

The vmid bench gives these figures of the present bias at tt, on the schematic:

| figure | -40 C | 27 C | 125 C |
|---|---|---|---|
| iu_ua | 2.147 | 1.938 | 1.593 |
| iu_rf_mv (Iu·R of res_high_po) | 28.20 | 26.16 | 22.76 |
| iu_comp_pct (iu raised 0.3 V) | -3.97 | -3.97 | -4.24 |
| ibuf_ua | 20.63 | 20.11 | 19.03 |
| vmid_v | 0.5521 | 0.5524 | 0.5538 |
| vmid_drop_mv (±120 uA) | 2.71 | 3.17 | 4.62 |
| startup_us (10 us supply ramp) | 9.56 | 9.62 | 9.72 |
| startup_en_us (en step) | 0.557 | 0.339 | 0.300 |
| power_mw | 0.156 | 0.162 | 0.164 |

Run: `signoff sim signoff/pll.toml vmid --corner tt`, and with `--at temp=-40,125`, on the tree
of commit 4f28258 (its cells/ equal those of commit c30be37).

## PFD (`pfd`)

Two kit resettable flops with D tied high give qu on ref's rising edge and qd on fb's. Both are
cleared through their RESET_B pins by NAND(qu, qd) and a reset delay. The NAND is drawn as two
stacks with swapped inputs, because one kit NAND2 gave 5 to 9 ps of up/dn skew.

The reset delay is two inverters: the first with 0.35 um channels sets the delay, the second
drives both reset pins with a sharp edge. A kit dfrtp_1, simulated as its extracted layout, sets
again if its reset releases before its master latch has cleared while the clock is still high,
and the PFD then fires a burst of pulses (failure note P-11). The delay holds the reset low for
436 / 609 / 323 ps at tt / ss / ff, at least 1.2 times the longest low time that let the flops
set again, and it tracks the flops, being made of the same devices. The aligned up and dn pulse
that results is longer than the 400 ps the project aimed at (row pfd_reset_pulse, pending); it
is long enough for the pump's switches to switch fully, so there is no dead zone.

Each output pair comes from the flop's Q by two matched paths, so up and upb (dn and dnb) cross
near mid-supply. The up and dn halves are identical, and the NAND loads qu and qd alike.

The phase flag pherr is up OR dn (a kit or2_1) sampled by one kit flop about 1.6 ns after it
rises. Up OR dn is high for the phase error plus the reset pulse, so the one flop flags a leading
ref and a leading fb alike. The delay runs from a one-shot (a kit dfrtp_1 set as up OR dn rises,
cleared by the line's end) through three kit clkdlybuf4s50_1: the delay cells swallow a pulse as
short as the reset pulse, so up OR dn can't drive the line itself (failure note P-10). If the
PFD stops resetting (an edge is missing) the flag holds high. A dummy or2_1 on upb and dnb, on
the same pins, keeps each output pair loaded alike. pherr changes only when the error crosses
the threshold, which falls as the reset pulse grows.

| port | direction | function |
|---|---|---|
| ref, fb | in | reference and divided clock, rising edges compared |
| up, upb | out | ref leads: up wider; drives the pump's dec pair |
| dn, dnb | out | fb leads: dn wider; drives the pump's inc pair |
| pherr | out | high when abs(phase error) exceeds the threshold; to the logic |

| corner (schematic, kit cells extracted) | reset pulse | min pulse | pulses a cycle | arbiter offset | pherr lag / lead threshold | pfd_gain (widths) | PFD power |
|---|---|---|---|---|---|---|---|
| tt | 537.8 ps | 518.6 ps | 1 | 11.32 ps | +1143 / -1157 ps | 1.023 | 54.1 uW |
| ss | 718.9 ps | 691.2 ps | 1 | 18.43 ps | +1541 / -1559 ps | 1.032 | 49.7 uW |
| ff | 402.6 ps | 386.6 ps | 1 | 7.58 ps | +844 / -856 ps | 1.023 | 59.0 uW |

Run: the pfdarb bench in the clean-clone .ci/run of commit 0ed4f1b (the same figures as `signoff
sim signoff/pll.toml pfdarb --corner tt`, ss and ff on that tree). "Pulses a cycle" is the
most up or dn pulses in one reference cycle with ref and fb aligned and 1 ns apart either way
(benches/pfd_pulses.py; a pulse still high as its cycle starts or ends counts once more). The
thresholds are the midpoints of the bench's 100 ps sweep steps. pherr stayed low over the whole
±200 ps sweep at every corner, and fell on the balanced cycle after each flagged stretch
(pherr_clears = 2).

The loop model takes the PFD's gain from the pump's net charge per cycle, not from the pulse
widths: the model bench drives the PFD and the pump with vctl held at the lock point of N = 13,
one skew a cycle, and divides the slope of charge against skew within 200 ps by the pump's
current. The gain falls at large skews, as the pump's current droops in long pulses:

| corner (schematic, kit cells extracted) | gain within 200 ps (kpd) | gain within 1 ns | gain from pulse widths |
|---|---|---|---|
| tt | 1.015 | 0.906 | 1.005 |
| ss | 0.983 | 0.905 | 1.006 |
| ff | 1.039 | 0.923 | 1.006 |

Run: the model bench in the clean-clone .ci/run of commit 0ed4f1b (kpd, kpd_large, kpd_width).

## Charge pump (`cp`)

The bias block sources Iu into the pump's diode MN0 (4 elementary NMOS E of 1/8 um, long for
matching, flicker and output resistance, so E carries Iu/4).

| current | how | value |
|---|---|---|
| sink | n-group k = 4·2^k E | N·Iu |
| trim DAC | 48 E fixed plus t-group k = 2^k E, into the PMOS diode MPD (16 P of 4/4 um) | (48 + t)·Iu/4 |
| source | n-group k = 2^k P mirrored from MPD | N·Iu·(48 + t)/64 |

Source over sink is 1 + (t - 16)/64. Code 16 is nominally balanced, code 0 gives -25 % and
code 31 +23.4 %, 1.56 % a step, monotonic by construction. The n-groups are switched at their
gates, so the code costs no headroom. Trim groups are steered to the PMOS diode or to vdd, never
switched off, so a trim step does not disturb the shared iu line.

inc (the PFD's dn) steers the source into vctl, otherwise into the dump node dmp. dec (up)
steers the sink from vctl, otherwise from dmp. A rail-to-rail unity-gain buffer holds dmp at
vctl, so the current sources see the same drain voltage steered or not. Every steering switch
is the same transmission gate.

pre opens the pump's two paths into vctl and closes the transmission gate from vctl to vmid.

The clamps are current-threshold comparators feeding a mirror. The low clamp sources into vctl
below vloref = 0.312 V (at 1.8 V), and the high clamp sinks above vhiref = 1.222 V. Both come
from one 5.3 uA res_high_po string and track vdd. To move Vlo you change RB alone (about +4 mV
a um), to move Vhi RT alone (about -3.4 mV a um). The filter's C2 is the dominant pole, so the
clamps need no compensation.

Below its onset the low clamp adds about 0.35 to 0.5 uA a mV to vctl, and 75 nA at N = 10 is already
100 ps of static phase error. Every lock point must therefore lie at least 40 mV above the
onset (1 uA) at every corner and temperature end (row clamp_margin, R4-11). The slowest lock
point is N = 16 in band 0 at ss, 125 C (0.350 V), so RB was shortened from 71 to 61 um and RM
lengthened by as much, which lowers vloref by 50 mV and leaves vhiref where it was. The low
clamp has its own bias: a long diode (XMLR, 4/4 um at Iu) runs the tail (4 Iu) and the
threshold source (2 Iu) in strong inversion, so their Vt mismatch moves the threshold little.
The input pair is 64 um² a side, the NMOS mirror is standard-Vt, and a dummy diode on the
reference side holds both pair drains alike. Each matched group is drawn common-centroid.

| device | size | reason |
|---|---|---|
| XMLR (diode), XMLS | pfet 4/4 um; nfet 2/1 um from vbna | Iu into the clamp's own diode; strong inversion for low gm/Id |
| XMLT, XMLTH | pfet 16/4 (4 fingers), 8/4 (2 fingers) | tail 4 Iu, threshold exactly half of it |
| XMLA, XMLB | pfet_lvt 32/2 (4 fingers) each | input range down to 0.25 V; lvt PMOS has the kit's largest Vt mismatch |
| XMLN1, XMLN2, XMLN3 | nfet 16/2 (4 fingers) each | mirror and dummy; standard Vt scatters less than lvt; L = 2 keeps the la pole fast |
| XMLC | pfet 0.5/0.5, m = 18 | with the pair at 2 Iu a side, the old gain and up to about 40 uA |

| figure (schematic) | before | after | run |
|---|---|---|---|
| vlo_onset_v at ss, 125 C | 0.348 | 0.301 | model bench at ss |
| smallest lock point at ss, 125 C (N = 16, band 0) | 0.350 | 0.350 | model bench at ss |
| onset scatter, 1 sigma, tt 27 C / ss 125 C | 14.2 / 13.2 mV | 2.8 / 2.6 mV | scratch DC sweeps, 20 mismatch samples (seeds 1 to 20) |
| vctl held against 24 uA, ss 125 C | 0.284 V | 0.233 V | scratch DC sweep |

The lock points and onsets over the corners and temperature ends are these (schematic, the
ring extracted; margin = lowest lock point of any band the search can end on, less the onset):

| corner, temperature | vlo_onset_v | lowest lock point (N, band) | margin | vlo_v (Icp,max) | run |
|---|---|---|---|---|---|
| tt, -40 C | 0.3130 | 0.4723 (14, 5) | 159.2 mV | 0.2628 | model_temp --corner tt --at temp=-40 |
| tt, 27 C | 0.3155 | 0.4683 (15, 3) | 152.8 mV | 0.2570 | model --corner tt |
| tt, 125 C | 0.3190 | 0.4622 (11, 4) | 143.3 mV | 0.2513 | model_temp --corner tt --at temp=125 |
| ss, -40 C | 0.2949 | 0.4238 (10, 6) | 128.9 mV | 0.2441 | model_temp --corner ss --at temp=-40, after failure note MB-14 |
| ss, 125 C | 0.3013 | 0.3500 (16, 0) | 48.8 mV | 0.2359 | model --corner ss |
| ff, -40 C | 0.3311 | 0.5363 (10, 13) | 205.2 mV | 0.2788 | model_temp --corner ff --at temp=-40 |
| ff, 125 C | 0.3370 | 0.3815 (13, 4) | 44.5 mV | 0.2629 | model_temp --corner ff --at temp=125 |

In every one of these runs each band runs at full swing from vctl = 0.075 V up, well under
vlo_v (the band tables of the same runs).

The scatter comes from a scratch deck (not committed) of the bias and pump cells with the
kit's mismatch switched on, 20 seeds at each point. The deck's own group runs give the new
threshold's parts as 1.3 mV (pair), 2.2 mV (mirror), 1.8 mV (tail and threshold) and 1.6 mV
(string), 8 seeds each at tt. A 24 uA sink switched on at vctl = 0.45 V undershoots the
clamp's DC level by 14 to 51 mV (51 to 74 mV before) and settles within about 100 ns after one
overshoot (scratch transient with the filter at tt, ss at both ends, ff at 125 C).

Until the pump is drawn, it carries estimated wire loads to vss (R4-12), priced as in the bias
block: ps 10 fF (60 um of met1 from the source array to both steering gates), ns 14 fF (80 um),
dmp 7 fF (40 um), vbp 8.5 fF (50 um) and iu 30 fF (150 um of met2 from the bias block and 60 um
of met1 along the DAC and the sink gate switches).

| port | direction | function |
|---|---|---|
| inc, incb | in | source into vctl (from the PFD's dn, dnb) |
| dec, decb | in | sink from vctl (from the PFD's up, upb) |
| n0..n4 | in | N, binary, sets Icp = N·Iu; change only with pre high |
| t0..t4 | in | source trim, 16 nominal |
| pre | in | stops the pump and ties vctl to vmid |
| vmid, iu | in | from the bias block |
| vctl | inout | control voltage |

| figure (schematic, tt) | value |
|---|---|
| isnk_ua (N = 13) | 17.975 (Icp = N·1.383 uA) |
| isrc_t16_ua | 18.017 (+0.23 %) |
| trim_step_pct, range | 1.555 %, -24.9 / +23.3 % |
| spe_t08 / t16 / t24 (zero-charge phase) | -65.4 / +6.1 / +64.4 ps |
| trim_direction_ok | 1 |

Run: `signoff sim signoff/pll.toml trim --corner tt`, with the lowered low clamp and the
estimated wire loads of R4-11 and R4-12.

## Loop filter (`lpf`)

R (15.1 kohm, res_high_po 0.69 um wide) in series with C1 (47 pF, 26 MIM units of 30 x 30 um),
and C2 (1.9 pF = C1/25) in shunt, all returned to vdd. The filter returns to vdd because the
ring's PMOS loads have their sources on vdd, so supply noise moves vctl with them. R was 13.5
kohm while the model took the PFD's gain from its pulse widths (1.1); with the gain taken from
the pump's charge (about 1.0, see the PFD) the smallest bandwidth fell below 1.2 MHz at ss, and
R grew by 12 % (failure note MB-19). The model bench checks the bandwidth and phase margin.

## Divider (`div`)

A 2/3 dual-modulus prescaler of two TSPC flops (F1, F2, the only full-rate flops) feeds a
Johnson counter J1..J4 of static master-slave flops, clocked once a prescaler period by cclk.
The counter divides the prescaler by P = n[4:1] = 5 to 8, with three stages for P = 5, 6 and
four for P = 7, 8, and odd P by NOR feedback of the last two stages. mc = s AND J2 AND NOT J3 is
high for one prescaler period a cycle when N is odd, so N = 2P + n0. J3 takes J2 AND (J1 OR J3)
instead of J2, which equals J2 on every state of the main cycles and removes every parasitic
Johnson cycle.

Four like shadow flops clocked by j1 sample the raw pins n4, n2, n1 and n0 as out rises, and the
mode bits k4 = n4 OR (n2 AND n1), o = n1 and s = n0 are taken from them. k4 is decoded after the
flops, so every pin sees the same setup. A new N applies from the next output period on, with no
short or long period. On a cycle model of this logic the count was right after at most 2 output
periods from any of its 2^9 states, and every change of N at every time gave only old-N and
new-N periods (exhaustive).

rstb low resets synchronously. It forces J1's D low, and with the prescaler running the counter
reaches 0000 within four prescaler periods, so out stays low and mc = 0. Hold rstb low for at
least 10 ns. The prescaler needs no reset, because its fourth state leaves at the next edge.

Two hazards shaped the flops, both at slow, hot clocks of 150 to 330 MHz. In the TSPC first
stage the clock PMOS sits next to the output node, because with the data PMOS there, charge
sharing made F1 toggle twice a period. The counter and shadow flops are static, because a
dynamic node leaked over the long cclk and j1 high phases. All devices are minimum length, and
the clk pin is 12 um of gate, about 14 fF, plus its wire.

Until the divider is drawn, it carries estimated wire loads to vss (R4-12). Each is an estimated
route length at 0.17 fF/um, the met1 figure with neighbours of the OpenROAD flow's sky130hd
platform (li1 0.15 fF/um).

| nets | load | route |
|---|---|---|
| x1, y1, x2, y2 | 1.5 fF | 9 um met1 |
| q1b | 2.0 fF | 12 um met1 |
| q1, q2b, cclkb | 1.7 fF | 10 um met1 |
| a1, b1, c1, d1, a2, b2, c2, d2 (series nodes) | 0.3 fF | shared diffusion and 2 um li1 |
| mc, clk | 3.4 fF | 20 um met1 |
| cclkb2, outb | 4.3 fF | 25 um met1 |
| cclk, j1 | 5.1 fF | 30 um met1 |

| port | direction | function |
|---|---|---|
| clk | in | ring clock from the buffer's outd |
| n0..n4 | in | N = 10 to 16, changed half of fb's period after its rise (see the interface conditions) |
| rstb | in | synchronous reset, low for at least 10 ns |
| out | out | fb, one rising edge every N clk periods |

From seven forced states (N = 13, 1.5 GHz, rstb high) the divider counted right from the
second whole output period at worst (schematic, design run `DIV_SELF_START=1 signoff sim
signoff/pll.toml div --corner tt`, tt only).

## Output buffer (`buf`)

The path stays differential up to the drivers, so the duty cycle follows the differential
crossing of ip - in rather than the threshold of one stage. An NMOS pair with a tail mirroring
ibuf (6 x 20 uA = 120 uA) and res_high_po loads of about 6.5 kohm switches fully for the ring's
swing. MIM coupling capacitors feed self-biased inverters (55 kohm feedback), so each side is
sliced at its own trip point. RF·CC is about 3 ns, which settles within about 6 periods of a
start. Two weak cross-coupled pairs force the two sides to switch together. The drivers give out
(200 fF, the converter's clock input) from one side and outd (the divider's clock) from the
other.

| port | direction | function |
|---|---|---|
| ip, in | in | ring stage outputs (swing to about 0.3 to 0.6 V below vdd, common mode 1.0 to 1.3 V) |
| ibuf | in | gate of the bias block's buffer diode |
| out | out | sampling clock to the converter (200 fF), in phase with ip - in |
| outd | out | clock to the divider, in antiphase with out |

## Arbiter (`arb`)

A StrongARM latch clocked by ref compares fb (d) with its local complement, and an SR latch of
two kit NAND2 holds the decision while the latch precharges. q = 1 when fb led ref. The
complement comes from an inverter and a transmission gate beside the latch, so it needs no
divider current and tracks supply and process with fb's own edge. Two gate delays sit before
the latch, because without them the latch decided some tens of ps after ref rose and read fb as
early up to 30 to 60 ps after ref's edge. q drives a logic input through a kit inverter.

| port | direction | function |
|---|---|---|
| clk | in | ref |
| d | in | fb |
| q | out | 1 when fb led ref (early) |

## Top (`pll`)

`cells/pll.spice` wires the leaf cells by the polarity table: the PFD's up drives the pump's dec
(sink) and dn drives inc (source). The main buffer sits on stage 1 (clk_out, and outd to the
divider). An identical dummy on stage 2 keeps both stages equally loaded. pherr goes out to the
logic.

| port | direction | function |
|---|---|---|
| ref | in | 50 MHz reference |
| en, rstb, pre | in | bias enable, divider reset, precharge (from the logic) |
| b0..b3, n0..n4, t0..t4 | in | band, N and trim codes (from the logic) |
| sc0..sc3 | in | ICPSCALE, the pump current's process step (from the logic's icp_scale) |
| clk_out | out | sampling clock |
| fb, early, pherr | out | divider output, arbiter decision and phase flag, to the logic |

## Control logic (`rtl/`, pll_ctrl)

The control logic is synthesisable SystemVerilog clocked by the reference. It runs the start-up
sequence, searches the band by counting fb edges, detects lock and its loss, trims the pump's
source current from the arbiter, and watches for a lost reference. Every code it drives and
lock change on the reference's falling edge. Two signals are the exception: when the fb-domain
watchdog finds the reference gone, it forces pre high and lock low at once, because the
reference-clocked registers no longer update.

One block is one file: `pll_pkg.sv` (constants, compile it first), `pll_reset_sync.sv`,
`pll_fbcount.sv`, `pll_watchdog.sv`, `pll_regs.sv`, `pll_seq.sv` (sequencer, band search, lock),
`pll_trim.sv` and the top `pll_ctrl.sv`. `pll_ctrl_cosim.sv` wraps the top for ngspice.

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low; the reference must run while it is held |
| fb | in | 1 | divider output |
| pherr | in | 1 | phase flag of the PFD, sampled on ref's falling edge |
| early | in | 1 | arbiter output (1 = fb led), sampled on ref's falling edge |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 8 | register write, sampled on ref's rising edge |
| reg_rdata | out | 8 | the register at reg_addr (combinational) |
| cfg_n, cfg_band, cfg_trim | in | 5, 4, 5 | straps: N, band preset, trim preset |
| cfg_mode | in | 4 | straps: {trim_en, start_in_acquire, start, enable} |
| band, trim, ndiv | out | 4, 5, 5 | codes to the ring, the pump's trim, the divider and the pump's N |
| pre | out | 1 | ties vctl to vmid |
| en | out | 1 | bias enable |
| div_rstb | out | 1 | divider reset, active low |
| lock | out | 1 | lock |
| ref_lost | out | 1 | reference lost (fb domain) |
| icp_scale | out | 4 | pump-current scale, to the bias block's sc3..sc0 (the process step) |

While reset is held the registers load the straps, and from the first falling edge the codes
are band = cfg_band, trim = cfg_trim, ndiv = cfg_n, en = enable, pre = NOT start_in_acquire,
div_rstb = enable AND start_in_acquire and lock = 0. A cfg_n outside 10 to 16 loads 13 and sets
the error bit. pre = the pre register OR ref_lost, and lock = the lock register AND NOT ref_lost.

### Registers

| address | name | bits | access | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable [1] start [2] start_in_acquire [3] trim_en [4] band_ovr [5] trim_ovr | read/write | reset value cfg_mode, overrides 0 |
| 1 | NDIV | [4:0] N | read/write | 10 to 16; another value sets the error bit and changes nothing; a new N restarts at band search |
| 2 | BAND | [3:0] | write preset, read code | band_ovr: the band follows the preset, no search and no band steps |
| 3 | TRIM | [4:0] | write preset, read code | the code until the trim starts; the search starts at 16; trim_ovr: the trim follows the preset and is not trimmed |
| 4 | STATUS | [0] lock [1] loss of lock [2] reference lost [3] cal done [4] band fail [5] trim fail [6] busy [7] register error | read, write 1 to clear [1] [2] [7] | an event in the same cycle wins over the clear; cal done and trim fail clear when lock falls |
| 5 | COUNT | [7:0] | read | fb count of the last search or lock window |
| 6 | ICPSCALE | [3:0] | read/write | pump-current scale, the process step: shorts segments of the bias block's Rp; reset 0; load it from the production test before start |
| 7 to 15 | reserved | | | a write sets the error bit and changes nothing |

### Sequence

| state | pre | div_rstb | lock | leaves for |
|---|---|---|---|---|
| IDLE | NOT start_in_acquire | enable AND start_in_acquire | 0 | ACQUIRE (start_in_acquire) or BIAS, when enable and start |
| BIAS | 1 | 1 | 0 | SEARCH after 200 cycles (ACQUIRE with band_ovr) |
| SEARCH | 1 | 1 | 0 | ACQUIRE with the chosen band |
| PRECHARGE | 1 | 1 | 0 | ACQUIRE after 16 cycles (after a band step, or a restart with band_ovr) |
| ACQUIRE | 0 (a 4-cycle pulse on a dead ring) | 1 | 0 | TRIM or TRACK on lock; PRECHARGE with the next band, or FAIL, on a time-out |
| TRIM | 0 | 1 | 1 | TRACK when the trim is done or failed |
| TRACK | 0 | 1 | 1 | SEARCH on loss of lock |
| FAIL | 1 | 1 | 0 | SEARCH on a new N; IDLE when enable or start falls |

Clearing enable or start returns to IDLE from any state. Loss of lock, a new N or the
reference's return after a loss restart at band search (at PRECHARGE with band_ovr). The
sequencer leaves IDLE on the 5th reference rising edge after rst_n rises, after the fb counter
runs, so the first lock window counts in full.

### Timing

| step | reference cycles | rule |
|---|---|---|
| bias wait | 200 | pre = 1, so C1 reaches vmid before the first count |
| search trial | 16 settle + 32 count | on target the count is 32; a trial at or above 32 keeps its bit |
| search | 4 trials, then the result and its slower neighbour | the nearer to 32 is kept (the result on a tie) |
| lock window | 16 | good: count exactly 16 and pherr low in every cycle |
| lock | 3 good windows in a row | windows start at once on entering ACQUIRE |
| loss of lock | once locked | a window count outside 15 to 17, or any cycle with pherr high |
| acquire time-out | 256 from entering ACQUIRE | a loss of lock within it also counts as a failed acquire |
| band step | at most 2, then band fail | toward the side that more windows counted, the arbiter on a tie |
| dead ring | 2 cycles with no fb edge in ACQUIRE | pre pulses for 4 cycles; the first 8 cycles of ACQUIRE are exempt while the divider starts |
| watchdog | 10 fb edges with no ref edge | ref_lost forces pre and clears lock; sticky loss of lock and reference lost set when ref returns |
| trim wait | 80 after lock; none after a start in acquire | the loop's settling tail after an acquisition |
| trim vote | 16 samples of early | more than 8 ones: the bit under trial stays set; fewer: it is cleared; exactly 8: cal done at that code |
| trim settle | 16 plus 8 for each doubling of the step into the trial | 40, 32, 24 and 16 after steps of 8, 4, 2 and 1 codes; the first trial by its distance from the code in use |
| trim end | after the fifth vote: cal done; code 31 still voting up, or code 0 still voting down: trim fail | the trim then holds (TRACK) |

With a start in acquire, fb in phase with ref and pherr low, lock rises 53 reference cycles
after rst_n rises (tests/test_cosim.py).

The fb counter is an 8-bit Gray counter clocked by fb, sampled on ref's falling edge and passed
through two flops on ref's rising edge, so a count is never read mid-change. The watchdog counts
ref edges in a 3-bit Gray code and compares it in the fb domain, so it sees every reference edge
as long as fb is faster than one eighth of the reference.

### Trim

The trim is a successive approximation of the pump's source trim, most significant bit first.
When it starts, the code goes to 16 (10000), the trial for bit 4. Each vote takes the
majority of 16 samples of early after the loop has settled at the trial code. fb leading (more
than 8 ones) asks for more source current, so the bit stays set; fb lagging clears it. The next
bit is then set for the next trial, so the code steps by 8, 4, 2 and 1. After the vote on bit 0
the code is the result, the lower of the two codes between which the votes change sign. No
final vote compares the two (design review R4-10), so a noiseless loop can leave the result up
to one code below the null. A vote of exactly 8 against 8 lies at the null and ends the
trim at once with that code and cal done.

The search never tries code 0 itself. When every vote clears its bit, a sixth vote is taken at
code 0, and trim fail is set if fb still lags there. At the top, trim fail is set when the vote
at code 31 still asks for more. The code then stays at its end stop, and lock is kept.

In the loop model the phase error overshoots a trim step by about a seventh of the step and
decays over some 30 cycles, about the filter's R·C1, so the settling before a vote grows with
the step into the trial (failure note L-6). After an acquisition the trim waits 80 cycles
before it starts, for the loop's own tail. After a start in acquire the loop is preset in lock,
and the trim starts at once. The TRIM register sets the code during acquisition and with
trim_ovr, and a new lock restarts the search at 16. The logic bench gave these results and
counts from the trim state to cal done or trim fail (model at tt, `signoff sim signoff/pll.toml
logic`):

| case | source mismatch | null | result | reference cycles |
|---|---|---|---|---|
| trim_plus20 | +20 % | 3.10 | 3 | 289 |
| trim_plus10 | +10 % | 9.55 | 9 | 289 |
| trim_half | +8.5 % (5.5 codes) | 10.50 | 10 | 289 |
| trim_minus10 | -10 % | 22.45 | 22 | 289 |
| trim_minus20 | -20 % | 28.90 | 28 | 289 |
| trim_acquire_minus20 (start in acquire) | -20 % | 28.90 | 28 | 209 |
| trim_fail (preset 31) | -40 % | 41.81 | 31, trim fail | 313 |
| trim_fail_low | +40 % | -9.81 | 0, trim fail | 321 |

### Co-simulation

`pll_ctrl_cosim` has one input vector and one output vector for d_cosim, and `benches/cosim.py`
puts it into a deck. `cosim.build(folder)` compiles it with Icarus, and `cosim.lines(...)`
returns the d_cosim instance, an adc_bridge on the analog inputs (threshold vdd/2), the straps
tied by d_pullup and d_pulldown, and a dac_bridge with 100 ps edges feeding one kit buffer cell
(sky130_fd_sc_hd__buf_2) per code pin. Port index 0 of each vector is its most significant bit.

| d_in bit | signal | d_out bit | signal |
|---|---|---|---|
| 22 | ref_clk | 30:27 | band[3:0] |
| 21 | rst_n | 26:22 | trim[4:0] |
| 20 | fb | 21:17 | ndiv[4:0] |
| 19 | pherr | 16 | pre |
| 18 | early | 15 | en |
| 17:14 | cfg_mode[3:0] | 14 | div_rstb |
| 13:9 | cfg_n[4:0] | 13 | lock |
| 8:5 | cfg_band[3:0] | 12 | ref_lost |
| 4:0 | cfg_trim[4:0] | 11:8 | icp_scale[3:0] |
| | | 7:0 | STATUS |

Register writes in a co-simulation come from a file of lines `cycle address value`, counted in
reference rising edges from the release of rst_n (5 or more, because the registers load the
straps until the 4th). The wrapper takes its name as `+writes+PATH`, because ngspice refuses an
equals sign inside sim_args. Note that d_cosim drives every output 0 through the operating point,
so a bench must put an .ic on each code pin at its strap value.

### Size and checks

| check | result | command |
|---|---|---|
| lint | clean | `verilator --lint-only -Wall rtl/pll_pkg.sv rtl/pll_reset_sync.sv rtl/pll_fbcount.sv rtl/pll_watchdog.sv rtl/pll_regs.sv rtl/pll_trim.sv rtl/pll_seq.sv rtl/pll_ctrl.sv --top-module pll_ctrl` |
| synthesis | 1058 generic cells; 1075 kit cells (sky130_fd_sc_hd, tt), 9659 um², half of it in 215 flops | `yosys -p "read_slang <rtl files> --top pll_ctrl; synth -top pll_ctrl"`, then dfflibmap and abc on the tt liberty |
| reset test | unknown_outputs = 0 | `python3 benches/logic_reset.py <folder>` (Icarus, tb/reset_tb.sv) |
| co-simulation | 16 tests pass | `python3 -m pytest -q tests/test_cosim.py` (ngspice with Icarus, kit buffers at tt) |

The logic is about 1100 kit cells, over the few hundred aimed at (1005 before the
successive-approximation trim and its sequence of R4-1). Flow below gives the routed
figures.

### Flow (`flow/`, `benches/flow.py`, bench flow)

The control logic goes through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform
sky130hd) by `flow/Makefile`. `make -C flow RUN=FOLDER` synthesises the RTL with Yosys's built-in
read_slang, then floorplans, places, builds the two clock trees, routes, fills and writes the
GDS into FOLDER (build/flow by default), on one thread unless you give CORES=2. It then times
the routed block in one OpenROAD session a corner, each extracted afresh. The slow session reads
sky130_fd_sc_hd__ss_100C_1v60 with the maximum RC rules, and the fast one
sky130_fd_sc_hd__ff_n40C_1v95 with the minimum. Both run with clocks propagated, 5 % early and
late derates on cells and nets, and recovery and removal checks on.

The flow's own `make lvs` fails as installed, so the Makefile stops at the GDS and no LVS of
the block is run. Routing DRC is the router's own count, and antennas are checked by OpenROAD
after the detailed route.

| file | what it holds |
|---|---|
| `flow/Makefile` | targets route (ORFS up to the GDS), timing (both corners) and clean |
| `flow/config.mk` | ORFS design settings: sources, corners, floorplan, repair margins, hooks |
| `flow/pll_ctrl.sdc` | clocks, port budgets, derates and the crossing bounds |
| `flow/post_cts.tcl` | repair after the clock tree |
| `flow/padding.tcl` | conb_1 padding, read before each legalisation |
| `flow/timing.tcl` | one corner's timing and size report |

The flow repairs both corners at once (CORNERS = slow fast), with a hold margin of 0.2 ns and a
setup margin of 0.1 ns. Its own repair after the clock tree is off (SKIP_CTS_REPAIR_TIMING).
Instead `flow/post_cts.tcl` reads the SDC again with the tree built, so that the port budgets
count from the tree's mean arrival at the registers, then repairs and legalises. The tie cell
conb_1 gets one free site on each side at every legalisation, because beside some cells it
breaks npc.2. ORFS reads the first period in an SDC as picoseconds for ABC, so the configuration
gives ABC the 20 ns period itself.

| constraint | value | why |
|---|---|---|
| ref_clk | 20 ns, setup uncertainty 2 ns, hold 0.1 ns | half of the 2 ns covers a reference duty cycle down to 45 % on the half-period paths |
| fb | 4 ns, setup uncertainty 0.4 ns | the divider's top input of 2.2 GHz at N = 10 gives 220 MHz |
| reg_we, reg_addr, reg_wdata, pherr, early | input 6 ns max, 1 ns min | from the reference's mean arrival at the registers |
| cfg_n, cfg_band, cfg_trim, cfg_mode | input 2 ns max, 1 ns min | straps tied at the top, loaded under reset into falling-edge registers |
| every output | 6 ns max, 0 ns min, 10 fF | codes settle well before the next rising edge |
| rst_n | 5 ns max delay, no hold check | released by both synchronisers |
| ref_clk to fb and back | 3.5 ns max delay without clock latency, no hold check | under one fb period, so a Gray count arrives at most one step apart |
| fb to pre, lock, ref_lost | 10 ns max delay | ref_lost forces these past the reference registers, and the bound includes the 6 ns output budget |

The bench `benches/flow.py` empties the ORFS folders of $SIGNOFF_DIR, runs `make -C flow timing`
there with its output in flow.log, and prints a line at each stage. It then reads the router's
last violation count and the antenna check from the detailed route's log, and the worst setup
and hold slack of each corner from timing_slow.log and timing_fast.log. violations is the sum of
routing and antenna violations, and each slack is the worse of the two corners. A flow that
fails or times out (30 minutes), a missing report or section, or a number it can't read stops the
bench with exit 1 and no figure. `python3 -m pytest -q tests/test_flow_bench.py` checks that
reading against hand-written excerpts in tests/cases/flow_*.

| figure | result |
|---|---|
| violations | 0 (router 0 after 5 iterations, antennas 0) |
| setup_slack_ns | 0.216, slow (fb counter's increment); fast 1.499 |
| hold_slack_ns | 0.196, fast (trim settle counter); slow 0.801 |
| cells | 1219 without fill and taps (207 flops, 25 clock buffers, 44 clock inverters, 135 repair buffers) |
| cell area | 12036.5 um² on a 160 x 160 um die (25670.4 um²) |
| run time | 770 s on one thread, 438 s of it in detailed route and 205 s in global route, each of which spends about 200 s on pin access |

Run: `python3 benches/flow.py` with the sign-off variables set by hand and SIGNOFF_DIR at a
scratch folder, on a machine also running other simulations (load about 10 on 8 cores). An
earlier `make -C flow timing` with the same settings on a quieter machine gave the same figures
in 548 s.

## Loop model (`model/`)

The loop model is real-number SystemVerilog, one block a module, around the real control logic.
It runs the whole loop event by event, so a 25 us cold start with band search takes about 3 s in
Icarus and 0.03 s in Verilator, which give identical per-cycle files. You use it for cold start,
calibration, mode changes and long runs, and the loop bench compares it with the transistor loop
on a phase step.

Every VCO edge comes from the phase integral. The filter publishes, at each change of its
inputs, the exact solution of its segment, vctl(t) = c + a1·e^(l1·t) + a2·e^(l2·t) + b·t. The VCO
integrates f(band, vctl(t)) along it (Simpson, panels of at most 0.5 ns, Newton on the edge time)
and schedules its next rising edge. When the inputs change first, the edge is rescheduled from
the phase reached. Reals that change during a run cross module ports as 64-bit vectors, so that
every simulator updates them at once.

| module | block | equations and behaviour |
|---|---|---|
| pll_reference | reference | rising edges at 5 ns + k/fref; held low from ref_stop_at to ref_back_at |
| pll_bias | bias | ready rises t_bias after en (a step); pump and vmid are off until then |
| pll_vmid | vmid buffer | with pre = 1 and ready: vmid behind r_vmid onto vctl |
| pll_pfd | PFD | up on ref, dn on fb; the lagging side resets t_rst after its edge, the leading side (kpd - 1)·Δ later, so the width difference is kpd·Δ; pherr = up sampled t_rst + kpd·pherr_threshold after ref, OR dn sampled as long after fb |
| pll_pump | pump | I_sink = N·iu on up; I_source = I_sink·(1 + trim_step·(trim - 16) + src_mismatch) on dn; off while pre = 1 |
| pll_filter | filter, clamps | C2·dv/dt = i + g·(vmid - v) + ic(v) - (v - v1)/R, C1·dv1/dt = (v - v1)/R (both to vdd), solved exactly between events; ic(v) is the clamps' measured curve, linear between its points (a new segment starts where vctl crosses a point), its end pieces extended |
| pll_vco | ring | f = ring_scale·f(band, vctl), linear between table points, 0 where either neighbouring point is 0; a stopped ring is re-checked every 1 ns |
| pll_divider | TSPC ÷N | fb rises every N counted edges, N loaded at the end of a cycle; an edge closer than 1/div_fmax to the previous one is lost |
| pll_arbiter | arbiter | early = 1 when the last fb edge led ref by more than arb_offset (and by less than half a period) |
| pll_model | top | parameters, straps, reset (5.5 reference cycles), presets, per-cycle record, assertions |

Signs follow the polarity table.

### Parameters

The parameter file (`+params=`) holds lines `name value` in SI units, with `#` comments. Every
key but the last is required, and each clamp needs at least two points, numbered from 0. Taken
together, the points of both clamps must rise in vctl with a current that never rises, so the
model refuses a curve that would pull vctl away from the window. tests/cases/model_tt.params and model_tt.bands hold typed-in tt
values for tests, not measurements. The model bench writes measured files at each corner.

| key | meaning | tt test value |
|---|---|---|
| fref | reference frequency | 50e6 |
| kpd | PFD gain: the pump's charge a cycle over Icp·skew | 1.10 |
| t_rst | PFD reset delay | 250e-12 |
| iu | unit pump current (Icp = N·iu) | 1.5e-6 |
| trim_step | source change a trim code | 0.0155 |
| src_mismatch | source error at trim 16 | 0 |
| r_lpf, c1, c2 | filter | 13.5e3, 47e-12, 1.9e-12 |
| vmid, r_vmid | pre source and its resistance | 0.55, 400 |
| vlo, vhi | window of the lock assertion (the clamps at Icp of N = 16) | 0.30, 1.26 |
| clamp_lo_vK, clamp_lo_iK | low clamp's curve, K = 0 .. 7 from the lowest vctl: vctl and current into vctl (≥ 0, falling to 0) | 0.29, 1e-3; 0.30, 0 |
| clamp_hi_vK, clamp_hi_iK | high clamp's curve, as the low one, current ≤ 0 | 1.26, 0; 1.27, -1e-3 |
| arb_offset | arbiter time offset | 0 |
| div_fmax | divider's top input frequency | 2.2e9 |
| t_bias | bias start-up | 0.5e-6 |
| vdd | supply (initial vctl of a cold start) | 1.8 |
| pherr_threshold | optional phase-flag threshold (the pfdarb bench's at tt) | 0.95e-9 |

The band table (`+bands=`) holds lines `band vctl f_hz`, vctl rising in each band from 0 to vdd,
with f = 0 where the ring stops.

| plusarg | meaning | default |
|---|---|---|
| +n= | divide ratio strap | 13 |
| +cfg_mode= | {trim_en, start_in_acquire, start, enable} | 3 |
| +cfg_band=, +cfg_trim= | band and trim straps | 8, 16 |
| +vctl0= | preset of vctl and C1 | vdd (uncharged capacitors) |
| +phase0= | the first fb edge lands phase0 after the 4th reference rising edge past reset (abs(phase0) < 0.4/fref); the bias counts as settled | none (cold start) |
| +tstop= | end of the run | 25e-6 |
| +ref_stop_at=, +ref_back_at= | reference gap | none |
| +ring_scale= | frequency factor | 1 |
| +seed= | ring's initial phase | 1 |
| +write_at=, +write_addr=, +write_data= | one register write on a reference falling edge | none |
| +out= | per-cycle file: t_ref_s phase_error_s vctl band trim lock pre (nan: no fb edge within half a period) | none |
| +params_warm=, +bands_warm= | the warm end's parameter file and band table; both clamp curves must have the same points and signs | none |
| +warm_at=, +warm_time= | from warm_at, every block figure, the clamp curve (point by point) and the ring's table move to the warm end in 100 equal steps over warm_time; fref, vdd, t_bias and pherr_threshold stay | none, 5e-6 |

The model prints lock_us (the last rise of lock if lock is high at tstop, else -1), vctl_v,
f_mhz, kvco_mhz_per_v (the table's local slope at the final vctl, over ±5 mV), band, trim, ndiv,
cycles and failures, the count of failed assertions.

| assertion | rule |
|---|---|
| window | vctl inside [vlo, vhi] (1 mV) in every locked cycle |
| unknown outputs | no X or Z on band, trim, ndiv, pre, en, div_rstb, lock, ref_lost, reg_rdata at any reference falling edge after reset |
| lock | when lock rises, each of the 40 cycles before it (the last two left out for the logic's samplers) had one fb edge and abs(phase error) ≤ 1.1·pherr_threshold |
| DR-12 | no change of band, trim, ndiv or pre within 2 ns of a reference rising edge |

Every check is an immediate assertion (`assert (...) else $error(...)`), so Icarus and Verilator
report each failure with its file and line. A failed assertion does not stop the run. The model
counts it in failures and prints the first 20 messages, then one line saying that further
messages are suppressed. `loop_model.run` raises Verilator's error limit, because Verilator
otherwise stops at the first $error, and raises ModelError when the log holds more assertion
messages than the count. The C bring-up keeps Verilator's limit of one, so a failed assertion
ends its case as FAIL. tests/test_model_assertions.py applies three deliberate test bugs to
copies of the model and logic (codes on the rising edge, an unreset lock flop, lock after one
window) and shows each one failing its run in Icarus, through the logic bench and in Verilator.

From Python, `benches/loop_model.py` gives `compile(folder)`, `compile_verilator(folder)` and
`run(compiled, folder, params_file, bands_file, name=..., **plusargs)`, which returns the printed
figures and the per-cycle file and raises `loop_model.ModelError` on any failure.

## Budget (`budget/`, `benches/ring_noise.py`)

### Loop budget

`budget/loop.py` computes the open-loop gain of the charge-pump loop from measured values,
G(s) = kpd·Icp/(2π)·Z(s)·2π·abs(Kvco)/(s·N)·e^(-s·Tref/2), where Z(s) is R in series with C1,
with C2 in shunt. Both capacitors return to vdd, a small-signal ground, so the return does not
change Z. The loop is negative feedback with Kvco < 0 because the pump's polarity is inverted,
so you pass Kvco with its sign and the code uses its magnitude. `figures()` returns the
closed-loop -3 dB bandwidth of the reference-to-output transfer N·G/(1 + G), the crossover
frequency and the phase margin, delay included. A loop whose -3 dB point lies above fref/2 is
refused, because the continuous-time model no longer holds there.

| N | bw (MHz) | fc (MHz) | PM (deg) |
|---|---|---|---|
| 10 | 1.594 | 1.038 | 63.5 |
| 13 | 2.129 | 1.325 | 62.9 |
| 16 | 2.704 | 1.606 | 61.4 |

These are model figures at the plan's values (kpd 1.10, Iu 1.5 uA, R 13.5 kohm, C1 47 pF,
C2 1.9 pF, s = -0.6 /V), from `python3 -m budget.loop`. The measured figures at each corner are
the model bench's.

### Ring phase noise

Two estimates are made at the lock point, with the ring loaded by both buffers and the divider.

The cycle-to-cycle correlation model follows the thesis named under the ring, section 3.4.2,
equations 3.21 to 3.25 and Appendix A. Its inputs are measured as follows:

| input | how it is measured |
|---|---|
| f0 | rising zero crossings of o1p - o1n, 200 steps a cycle, last 8 periods |
| Vcm | mean of (o1p + o1n)/2 at the zero crossings of o1p - o1n |
| A | differential peak amplitude of o1p - o1n over the last cycle |
| Vbk | 2·(vdd - abs(Vtp) - Vcm), Vtp of the cross-coupled PMOS at the crossing point |
| IDON | largest drain current of the input NMOS over 64 points of the cycle |
| Sc, Ss | normalised slope (gm of both cross devices minus the load conductance of both sides, over 2·IDON) averaged over the points with abs(o1p - o1n) below Vbk (Sc) and above it (Ss) |
| sigma-epsilon | each of the eight segments of the cycle adds b·σ²/μ³ (b its span, μ its average slew rate), σ² from the held points' white noise and capacitance; divided by four for one quarter period |

The model refuses a point where equation 3.21 gives theta outside (-1, 1) and reports nothing
for it. The previous ring, with a low-Vt cross pair, was refused at every corner (theta 1.775 at
tt). The present ring gives theta 0.69 to 0.86 at the lock points of N = 13, and the two
estimates agree within 0.6 dB at tt and ff. At ss they differ by 6.30 dB against the row's 6 dB,
so pn_crosscheck stays pending (failure notes, row pn_crosscheck, attempts 1 to 4).

The ISF estimate follows Hajimiri and Lee, "A general theory of phase noise in electrical
oscillators" (IEEE Journal of Solid-State Circuits, 1998). One transient carries 24 kicks of
2 fC into o1p, 5.618 cycles apart so that their phases spread over the cycle, and the phase shift
of each kick per unit charge gives Gamma(x)/q_max directly. ngspice has no periodic noise
analysis, so the noise currents come from 64 operating points with the ring's four nodes held by
bench sources at the cycle's voltages (.noise for the current, an AC run for the capacitance).
The white part is weighted by Gamma² over the cycle and the flicker excess through the ISF's
mean. The kick run uses the divider's 15 fF clock-pin load in place of the divider, and the
bench fails if the ring's frequency moves by more than 0.2 % between the two.

### Jitter

For each N the ring's free-running noise is the larger of the two estimates (the ISF alone where
the correlation model refuses the point), scaled by 20·log10(N·fref/f0) and shaped by 1/(1 + G).
With the present ring the correlation model is the larger at tt and ss, and the ISF at ff.

| source | how it is found | shaping |
|---|---|---|
| pump | .noise of the on-state current at the lock point, every device but the bias block's, times the duty 0.4 ns·fref | Z(s)·2π·abs(Kvco)/s/(1 + G) |
| bias | the bias block's devices in the same run, same duty | as the pump |
| filter resistor | 4kTR (res_high_po thermal only) | C1/(C1 + C2)/(1 + s·R·C1·C2/(C1 + C2))·2π·abs(Kvco)/s/(1 + G) |
| reference | -140 dBc/Hz floor at 50 MHz, 1/f³ below 10 kHz | N·G/(1 + G) |
| divider | -150 dBc/Hz flat at 50 MHz (assumed, not simulated) | N·G/(1 + G) |

The jitter is sqrt(2·∫L df)/(2π·fout) from 10 kHz to 25 MHz, and the worst N is reported. Every
jitter figure is an estimate from simulated sensitivities and device noise, never the jitter of
a noiseless run.

The table sets the present ring against the previous one (low-Vt cross pair and diodes, inputs
5.4/0.3 um). Both are estimates from the model bench at N = 13's lock point, ring extracted.

| corner | ring | band, vctl | L(1 MHz): correlation model / ISF | theta | jitter, worst N (N = 10) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | present | 4, 0.581 V | -107.1 / -107.7 dBc/Hz | 0.721 | 2.90 ps |
| tt, 1.8 V, 27 C | previous | 5, 0.626 V | refused / -105.4 dBc/Hz | 1.775 | 3.42 ps |
| ss, 1.71 V, 125 C | present | 1, 0.593 V | -97.8 / -104.1 dBc/Hz | 0.855 | 7.47 ps |
| ss, 1.71 V, 125 C | previous | 2, 0.614 V | refused / -101.9 dBc/Hz | 1.784 | 4.63 ps |
| ff, 1.89 V, -40 C | present | 8, 0.618 V | -110.6 / -110.0 dBc/Hz | 0.692 | 2.16 ps |
| ff, 1.89 V, -40 C | previous | 10, 0.548 V | refused / -107.6 dBc/Hz | 1.514 | 2.87 ps |

Runs: present ring, `signoff sim signoff/pll.toml model --corner tt,ss,ff` on the tree of commit
e818bee (the clean-clone CI figures are in the README); previous ring, `signoff sim
signoff/pll.toml noise --corner tt` (and ss, ff) on an earlier commit, loops at the plan's values.
The present ring's jitter at ss is higher, because the correlation model, now in its regime,
gives 6.3 dB more noise there than the ISF; it stays inside the 12 ps row and the 10 ps stretch.
The figures below are the previous ring's.
At tt, N = 10, the sources alone give (ps rms): ring 2.61, pump 1.05, bias 0.01, resistor 1.81,
reference 0.67, divider 0.21.

Limits of the budget: the pump's on-time is taken as 0.4 ns and its flicker averaged with the
duty, which overstates the pump's in-band flicker. The divider's noise is an assumed floor. The
ring is measured at one lock point a corner, and the kicks inject single-ended charge, so Gamma
includes the common-mode path (kick linearity within 5 % at 1, 2 and -2 fC, checked once at tt).

## C bring-up (`sw/`)

The bring-up code is plain C99. It has a driver for the register block (`sw/pll_driver.h`,
`sw/pll_driver.c`) and a bring-up sequence on top of it (`sw/pll_bringup.h`,
`sw/pll_bringup.c`). The driver reaches the registers only through two functions that you
supply in `struct pll`, a read and a write of one register address, each returning 0 when the
access completed. On a target they are bus accesses. In simulation they drive the register pins
of pll_ctrl cycle by cycle, so the same code runs in both places. Every wait is a bounded number
of STATUS reads, and nothing in the driver depends on a clock of its own.

| function | what it does | result other than PLL_OK |
|---|---|---|
| `pll_init(pll, read, write, context)` | binds the two access functions and their context | |
| `pll_read`, `pll_write` | one register access | PLL_ERROR_BUS when the access did not complete |
| `pll_set_n(pll, n)` | clears the error bit, writes NDIV, then reads STATUS and NDIV back | PLL_ERROR_RANGE when the block refused N (error bit set, NDIV kept) or n does not fit the register. PLL_ERROR_DEVICE when the block took a value outside 10 to 16 or NDIV reads back wrong |
| `pll_read_n` | reads N from NDIV | |
| `pll_set_trim_preset(pll, trim)` | writes the TRIM preset, 0 to 31 | PLL_ERROR_RANGE above 31 |
| `pll_set_icpscale(pll, code)` | writes ICPSCALE, 0 to 15, and reads it back | PLL_ERROR_RANGE above 15, PLL_ERROR_DEVICE on a wrong read-back |
| `pll_read_icpscale(pll, code)` | reads ICPSCALE | |
| `pll_icpscale_for_band_sum(sum)` | the code for a band sum of N = 10 to 16 (0 to 25: 0, 26 to 35: 2, 36 to 105: 6) | PLL_ICPSCALE_ERROR above 105 |
| `pll_start(pll, options)` | writes CTRL = 0, then enable, start and the options (trim_en, start_in_acquire, band_ovr, trim_ovr), and reads CTRL back | PLL_ERROR_DEVICE on a wrong read-back |
| `pll_stop(pll)` | writes CTRL = 0 and reads it back | |
| `pll_read_status`, `pll_read_band`, `pll_read_trim`, `pll_read_count` | read one register (BAND and TRIM give the codes in use) | |
| `pll_clear_sticky(pll, bits, status)` | writes 1 to the chosen sticky bits and reads STATUS | PLL_ERROR_LOST when a loss bit is set again by a new event |
| `pll_wait_lock(pll, limit, wait)` | reads STATUS until lock | PLL_ERROR_BAND on band fail, PLL_ERROR_TIMEOUT at the bound |
| `pll_wait_calibration(pll, limit, wait)` | reads STATUS until cal done | PLL_ERROR_TRIM on trim fail, PLL_ERROR_LOST when lock drops |
| `pll_watch(pll, limit, wait)` | reads STATUS while the loop stays locked | PLL_ERROR_BUS or PLL_ERROR_LOST at the first sign of a loss |
| `pll_recover(pll, limit, wait)` | waits for the block to answer and flag the loss, waits for the new lock, then clears the loss bits | the result of the step that failed |

`struct pll_wait` returns the reads used, the reads without an answer, the last STATUS and the
loss bits that `pll_recover` cleared.

The register block runs on the reference, so while the reference is gone no write is taken and
STATUS stands still. The loss bits appear only after the reference returns, and the
reference-lost bit one cycle after the loss-of-lock bit. That is why `pll_recover` clears the
loss bits only once the loop has locked again (failure note CB-2). If your bus bridge has no
time-out, a read during the loss returns the last STATUS with lock set, and the driver sees the
loss when the reference is back.

### Bring-up sequence

`pll_bringup(pll, settings, report)` runs these steps and stops at the first error, naming the
step in the report.

1. Read STATUS to check that the block answers.
2. Stop the loop (CTRL = 0) and clear the sticky bits.
3. Set N with `pll_set_n`.
4. Write the trim preset (16 unless you give another).
5. Start, with trim_en when `calibrate` is set.
6. Wait for lock, at most `lock_limit` reads (2000 by default).
7. With `calibrate` set, wait for cal done or trim fail, at most `calibration_limit` reads (1000).
8. Read STATUS, NDIV, BAND, TRIM and COUNT into the report.

With `set_icpscale`, step 4 also writes the stored ICPSCALE code (`icpscale`) and reads it back.

`pll_process_step(pll, settings, report)` is the production test (27 C, 1.8 V). It brings the loop
up at every N from 10 to 16 without the trim, adds up the bands in `report->bands`, writes the
code that `pll_icpscale_for_band_sum` gives for the sum and returns it in `report->code`. Store
the code in your non-volatile memory and pass it in `settings.icpscale` at every later start.

At one read a reference cycle, the default lock bound covers the sequencer's slowest path to
band fail (about 1300 cycles), and the calibration bound the trim's slowest search (six votes,
about 350 cycles) nearly three times. A faster bus needs larger bounds. `pll_supervise(pll, settings, limit, report)` then watches the loop for up
to limit reads and, on a loss, recovers it. Both take an optional note function that receives
one line a step.

### Simulation (`sw/sim/`, `make bringup`)

`make bringup` compiles the C files with gcc (C99, -O2) and builds the harness
`sw/sim/bringup_sim.cpp` with Verilator 5.046 (`--timing`, -O2, two jobs) into build/sw, then
runs every case. The top `sw/sim/bringup_top.sv` instantiates pll_model unchanged, as the logic
bench's testbench does, and drives the model's register port from its own pins. The logic
bench's testbench has no such pins, because the model drives its register port itself with at
most one write from plusargs. Every construct of the model builds in Verilator (reals, real
ports, file reads, plusargs, forked tasks with delays) with the warning set the model runner
already uses. One construct needed care in the top: a continuous assignment from the VCO's
frequency never updated, so the top samples it on reference edges (failure note CB-1).

The harness implements the two access functions on the pins. A read puts the address on a
reference falling edge and takes reg_rdata after it settles. A write holds reg_we from one
falling edge to the next, so the rising edge between them takes it. An access that finds no
falling edge within 4 reference periods fails, as a bridge's time-out would. Each case runs in
its own process with the straps off (cfg_mode = 0, so nothing runs until the driver starts the
loop), the typed-in tt tables of tests/cases and at most 200 us of model time. Besides the
driver's results, each case checks the pins (lock, ndiv), the ring at N·fref within 0.5 % and
the model's own assertions. A case that crashes or prints no verdict fails, and the program
exits non-zero on any failure. tests/test_bringup.py runs `make bringup` in `make test` and
checks that all eight cases ran and passed. A second test runs process_step alone and checks its
band sum against the Python mirror of the search on the same table (within the bands that each
window's phase allows), and a third compiles the driver's table and compares it with the benches'
for every sum.

| case | what the driver does | result (model, typed-in tt tables) |
|---|---|---|
| cold_n10 | bring-up at N = 10 | pass: lock seen after 584 reads (12.12 us), band 9, trim 16, 500.00 MHz |
| cold_n13 | bring-up at N = 13 | pass: lock seen after 600 reads (12.44 us), band 5, 650.00 MHz |
| cold_n16 | bring-up at N = 16 | pass: lock seen after 600 reads (12.44 us), band 3, 800.00 MHz |
| n_out_of_range | locked at 13, then sets N = 9 and N = 17 | pass: both refused with STATUS 0x81, NDIV and the ndiv pins stayed 13, lock, CTRL, band and trim unchanged, error bit cleared. N = 300 refused without an access |
| ref_loss | locked at 13, watches, the reference stops from 16 to 18 us | pass: no bus answer at 16.08 us, lock pin high again at 26.38 us, loss of lock and reference lost both found and cleared (0x06) with lock confirmed at 26.44 us, 443 reads (24 without answer) |
| calibration | source 20 % strong, trim on | pass: cal done 289 reads after lock, TRIM 3 (null at 3.10), lock held |
| calibration_fail | source 40 % weak, trim preset 31, trim on | pass: trim fail at code 31 after five votes, 313 reads after lock, lock held |
| process_step | the production test: locks at N = 10 to 16, adds up the bands, writes ICPSCALE, then a bring-up at 13 with the stored code | pass: band sum 40 (bands 9 7 6 6 5 4 3), ICPSCALE 6 read back and kept through the bring-up, 16 and a sum of 106 refused; 100.5 us of model time |

The typed-in tt table is faster than the extracted ring, so its band sum (40) stands in the ff
step; the model does not scale its pump with ICPSCALE, whose effect the transistor benches carry.

Run: `make test` in the clean-clone `.ci/run` of commit 8586957 (tests/test_bringup.py runs every
case: cases = 8, failures = 0, the calibration rows after the successive-approximation trim). The driver starts the loop at
0.435 us of model time, and the times above count from the model's start. From a clean build/sw
the test took 17.5 s of wall time and 33 s of core time on two cores, almost all of it the
Verilator build. The six cases themselves run in 0.25 s.

## Benches

### Oscillator bench (`benches/osc.py`, bench osc)

The oscillator bench measures the ring with its real loads, as in the loop: the bias block (en
tied high, iu terminated by a diode), the main buffer on o1p/o1n (out with 200 fF, outd driving
the divider), the dummy buffer on o2p/o2n (out with 200 fF, outd with 20 fF) and the divider.
vctl comes from a source through 1 kohm with 0.2 pF to vdd, so a staircase settles in about
1.5 ns. The ring is started by an .ic and by a small charge kick (30 uA for 0.1 ns into o1p) at
the start of each vctl step. A level whose frequency is read first settles for 4 ns (a sweep
level for 1.5 ns) and then lasts four periods of its expected frequency with 15 % of margin, and
its frequency is read over three whole periods.

After its start the extracted core runs up to 0.05 % fast and the ring's schematic up to 0.13 %,
for about 100 ns, while the plates of the switched-off band capacitors follow the outputs
through their keepers. The first band run and the first schematic run therefore hold their
first read level for 40 ns, which leaves about 0.01 %, and record the ring's outputs and band
capacitor plates at a peak of the output. Every later run starts from that state, because each
plate sits an almost fixed 0.02 to 0.13 V above its output's mean in every band, and holds its
first level for 16 ns, which leaves about 1e-5. A band bit switched off within a run starts that settling again (0.75 % at
first), so a run holds two bands, an even one and the next, and only switches bit 0 on. After
a vctl step of 0.1 V the ring's second period is still 5e-4 off, and after bit 0 switches on
1.4e-3, while from 4 ns on both are within 1e-4.

Runs 1 and 2 put the divider's clock-pin capacitance (15 fF) on outd in its place, because the
divider's standard cells cost about four times the rest a time step. Run 3 has the real divider
and fails the bench if its frequencies differ from run 1's by more than 1 %. Every run uses trap
with at least 50 steps a ring cycle.

| run | what it does |
|---|---|
| clamp_lo | the pump alone, idle (pre = 0, N = 16, trim 16), vctl swept from 0.05 to 0.30 times vdd in 5 mV steps; vlo_onset_v is where the low clamp sources 1 uA |
| probe | band 0 at Vlo with wide bounds; scales the nominal tuning to the corner |
| 1, band table | two bands a run; vctl steps over Vlo, vmid and Vhi, each 0.05 V below and above; band 0 also at vlo_onset_v + 40 mV |
| 2, sweeps | bands 0 and 15, vctl from 0 to vdd in 0.1 V steps, inside run 1 (band 0's sweep leads its run as the ring's start); a step oscillates when o1p - o1n swings at least 0.8 V peak-to-peak over three whole periods |
| 3, divider | real divider at N = 10; band 0 at vctl = 0, Vlo and Vhi, band 15 at Vhi; the first period after reset is not counted; starts from the band runs' recorded state, with no hold |
| 4, schematic | two bands a run with the ring's own schematic (cells/ring.spice, renamed ring_schematic) in place of the signed-off ring, vctl 0.05 V below and above vmid |

range_high is read at a control voltage that the pump can hold: 40 mV above the onset of its
low clamp, measured at the same corner and temperature (R4-11). Adjacent bands A (slower) and B
(faster) overlap by 100·(f_A(Vlo)/f_B(Vhi) - 1) %, and the figure is the least over the pairs
that reach into 500 to 800 MHz.

| figure | meaning |
|---|---|
| fmin_mhz | band 15 at Vhi (row range_low) |
| fmax_mhz | band 0 at vctl_range_high_v (row range_high) |
| vlo_onset_v, vctl_range_high_v | the low clamp's onset at 1 uA, and the onset plus 40 mV |
| overlap_pct | least band overlap (row band_overlap) |
| f_bNN_{lo,mid,hi}_mhz, s_bNN_{lo,mid,hi}_per_v | frequency and s of each band at Vlo, vmid and Vhi |
| s_lock_min_per_v, s_lock_max_per_v | s at vmid over the bands whose vmid frequency is in 500 to 800 MHz |
| vctl_osc_min_bNN_v, vctl_osc_max_bNN_v | contiguous full-swing range around vmid, bands 0 and 15 |
| osc_at_vdd_bNN | 1 when the ring swings fully at vctl = vdd (rows ring_runs_at_vdd_*) |
| div_ok_bNN_at_{0,vlo,vhi}, div_count_bNN_at_* | 1 when the divider counts right; the count furthest from N |
| div_load_df_pct | frequency change from the stand-in load to the real divider |
| power_mw | ring alone, band nearest 650 MHz at vmid |
| f_ratio_bNN, f_ratio_min, f_ratio_max | band NN's frequency at vmid in run 1 over run 4's: the extracted core's slow-down where the ring is drawn, 1 while both runs use the schematic |
| runs, runtime_s | simulator runs (a run repeated with wider margins counts once) and the bench's wall time |

The bench also writes tuning.csv (band, vctl_v, f_mhz, swing_v) into its run folder.

With the ring's layout key in `signoff/pll.toml`, run 1 simulates the extracted core and run 4
the bare schematic, so f_ratio is the drawn core's slow-down in each band. It is least in band 0,
where the wiring is the largest share of the node, and most in band 15.

| corner (extracted ring core, other blocks schematic) | fmin (range_low) | fmax (range_high) at vctl | low clamp's onset | overlap | f_ratio band 0 | band 15 | ring power | bench time |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 290.5 MHz | 1308.4 MHz at 0.353 V | 0.3130 V | 27.61 % | 0.658 | 0.888 | 4.66 mW | 477 s |
| tt, 125 C | 234.6 MHz | 870.1 MHz at 0.359 V | 0.3190 V | 13.16 % | 0.699 | 0.891 | 4.06 mW | 624 s |
| ss, -40 C | 218.4 MHz | 1094.9 MHz at 0.335 V | 0.2949 V | 20.59 % | 0.642 | 0.894 | 3.33 mW | 422 s |
| ss, 125 C | 177.9 MHz | 803.7 MHz at 0.341 V | 0.3014 V | 19.72 % | 0.679 | 0.896 | 2.89 mW | 410 s |
| ff, -40 C | 377.0 MHz | 1458.8 MHz at 0.371 V | 0.3311 V | 25.34 % | 0.675 | 0.880 | 6.41 mW | 744 s |
| ff, 125 C | 302.0 MHz | 940.0 MHz at 0.377 V | 0.3371 V | 7.67 % | 0.713 | 0.884 | 5.59 mW | 692 s |

Runs: the osc bench in `.ci/run` on a clean clone of commit 8586957, all six points beside the
other benches on the 8 cores, so the bench times are under load (aim: 240 s a point, R4-2; 294
to 621 s in the run of commit 718f31d, with the same figures).
Every row of the bench is met at every point; range_high, read 40 mV above the low clamp's
onset, has 0.5 % of margin at ss, 125 C (803.7 MHz). Against the form of the commit
"Extracted ring core in the loop's benches" the figures moved by the ring's start (failure note
O-6) and by the credit point of range_high (O-7).

### Ring core bench (`benches/core.py`, bench core, `signoff/ring.toml`)

The core bench holds the ring alone to the row core_range_high, at least 800 MHz in the fastest
band with vctl at the fast end of the window, which the specification sets on the drawn and
extracted core. The ring runs in band 0 with vctl = 0.30 V through 10 kohm and 1 pF to vdd. Each
output is loaded by a replica of the buffer's input pair, tail and load resistors, biased from a
copy of the bias block's ibuf diode. The ring is started by an .ic. The run lasts 23 ns with a
maximum step of 8 ps, and the bench fails above 2.5 GHz, on fewer than 10 periods, on a swing
under 0.8 V or when the two halves of the window differ by more than 0.2 %.

| corner | extracted core, -40 C | 125 C | bare schematic, -40 C | 125 C |
|---|---|---|---|---|
| tt, 1.8 V | 1350.4 MHz | 889.1 MHz | 1757.0 MHz | 1120.8 MHz |
| ss, 1.71 V | 1118.1 MHz | 821.8 MHz | 1477.8 MHz | 1054.5 MHz |
| ff, 1.89 V | 1508.3 MHz | 960.2 MHz | 1932.4 MHz | 1194.2 MHz |

The extracted figures come from `signoff run signoff/ring.toml` on the drawn core (row
core_range_high met, 821.8 MHz at ss, 125 C). The schematic figures are from
`signoff sim -j 1 signoff/ring.toml core --corner tt,ss,ff`, made while the schematic still held
23 fF of estimated wire load on each output. The extracted core runs at 0.76 to 0.80 of that
schematic.

### Divider bench (`benches/div.py`, bench div)

The bench first records the ring at the clamp in a short probe: band 0 with vctl on the pump's
low clamp, the main buffer (out loaded with 200 fF) driving 15 fF in place of the divider's
clock pin. The pump runs with pre = 0, no pulses and a static N of 16, so its low clamp holds
vctl, and a 12 kohm resistor to vss sinks about Icp,max. After 20 ns, while vctl settles, the
probe reads the ring's clock and fits seven harmonics to o1p and o1n over its last five
periods.

One transient then replays that waveform through 200 ohm into the same buffer and on into the
divider, first at the ring's clock (the clamp case) and then, from a step in phase with no jump,
1.10 times faster (the fast case), and then 1.25 times faster (R4-12: wire loads of 1.5 to 2 fF
a node may slow the prescaler by 15 to 25 %). The ring and the pump stay out of the transient,
because they cost about half of each time step. The bias block stays and drives the buffer's
ibuf, whose level in the probe the bench prints (ibuf_v). The run starts with rstb low for 10 ns.

In each case N steps through 13, 10, 16, 11, 15, 12, 14. The code comes from a register of five
kit dfxtp_1 flops, each bit through a kit buf_2, as the logic drives the top. The register runs
on its own in a short run of its own (gear, because the trapezoidal rule rang on the pins' edges),
and its n pins are replayed into the divider's transient. The register's clock falls once for each new N, half of fb's period after an fb rise, as the
reference falls in the loop once it is locked. A short start run of the first case finds fb's
first rise after the reset, and the replayed clock and the sequence of N place every later one. A
new N holds for the rest of the output period under way, then two of its own periods, and the
next load falls half a period into the one after them. An output
period that overlaps a change, widened by 1 ns on each side, may count the old or the new N,
and every other period must count exactly its N, with at least one such period for each N in
each case. The first two periods after the reset are not judged. The run also writes the
divider's mode nodes and checks the shadow bits in the second and third periods after each
change.

| figure | meaning |
|---|---|
| errors | miscounted periods of the clamp and fast cases (row divider_speed) |
| errors_CASE, mode_errors_CASE | miscounted periods and wrong shadow bits of one case (clamp, fast, fast125) |
| count_CASE_nN, judged_CASE_nN | the count furthest from N, and the number of judged periods |
| div_ok_125 | 1 when the case 1.25 times faster has no error (row divider_speed_125) |
| f_ring_mhz, vctl_v, ring_swing_v, ring_common_v | the probe: ring clock, vctl, differential swing and common mode |
| change_margin_ns | least time from a change of the n pins to an fb rise; the bench fails below 1 ns |
| f_in_mhz, f_fast_mhz, f_125_mhz | each case's clock at the divider, a least-squares fit over its edges |
| div_power_mw | divider supply power over two whole periods of the first N of the clamp case |
| clk_cap_ff | charge into the clk pin from the middle of each low phase to the middle of the next high phase, over vdd |
| steps_per_cycle, runtime_s | least time steps a clock cycle, and the bench's wall time |

| corner (schematic) | vctl at the clamp | clamp clock | fast clock | errors (clamp, fast) | clk_cap_ff | run time |
|---|---|---|---|---|---|---|
| tt | 0.2690 V | 1165.9 MHz | 1282.5 MHz | 0, 0 | 16.41 | 294 s |
| ss | 0.2264 V | 849.4 MHz | 934.3 MHz | 0, 0 | 16.43 | 290 s |
| ff | 0.2940 V | 1515.8 MHz | 1667.3 MHz | 0, 0 | 16.53 | 258 s |

Run: the div bench in `.ci/run` on a clean clone of commit 8586957 (aim: 240 s a corner, R4-2;
200 to 223 s in the run of commit 718f31d, with the same figures).
Every N = 10 to 16 counted exactly in every judged period of both cases. The clamp clock is the
extracted ring core's in band 0 at the lowered clamp of R4-11 (failure note D-10). The table is
of the bench before the case 1.25 times faster joined every run. With it, and with the register
run on its own, the bench took 117 / 141 / 141 s at tt / ss / ff (`signoff sim -j 1` on a machine
shared with other runs, failure note D-12): 0 errors in the clamp and fast cases at each corner,
and div_ok_125 = 1 at tt and ss but 0 at ff, where a change of N reached the pins 0.12 ns before
fb rose (pending divider_speed_125).

### Buffer bench (`benches/buffer.sp`, bench buffer)

The buffer bench measures the sampling clock's duty cycle at 800 MHz with the buffer driven by
the ring. One run is one mismatch sample. Its analyses differ only in values that the control
section alters, the band bits and vctl, so all of them see the same mismatch. The circuit is the
loop's oscillator with its loads: vctl through 10 kohm with 1 pF to vdd, both buffers with 200 fF
each, and the divider at N = 16 behind the main buffer's outd. The ring is started by an .ic, and
the divider's static flops start in a set state, because with some mismatch samples at ff no
operating point was found without it. The transistors stand in a fixed order, since a seed draws
its mismatch in instance order.

Two short runs at vmid (0.55 V) in bands 0 and 8 give the band, interpolated in 1/f. A secant on
ln f against vctl then tunes that band from vmid, its first step taken with the ring's nominal
gain of -0.6 /V, until the ring is within 0.5 % of 800 MHz. Where the best point misses 800 MHz
by more than 1 %, the neighbouring band toward 800 MHz is tuned as well. The search makes at
most nine short runs of 10.25 ns at 50 steps a ring cycle, and each prints a progress line. The
final run, at 100 steps a cycle, takes the duty cycle of out at vdd/2 as the mean over 12 whole
periods after 8 ns. The run is void when a run or measure fails, the search needs more than nine
runs, or 800 MHz is not reached within 1 %.

| figure | meaning |
|---|---|
| duty_pct | duty cycle of out (row duty_cycle) |
| f_mhz, band, vctl_v | operating point reached |
| duty_outd_pct | duty cycle of outd |
| buf_power_800_mw | main buffer alone, 200 fF load included |
| periods, runs | periods measured, transients run |

| figure (schematic, ring extracted), tt, 10 samples | least | greatest |
|---|---|---|
| duty_pct | 49.248 | 50.502 |
| duty_outd_pct | 50.392 | 51.254 |
| f_mhz | 800.26 | 800.48 |
| vctl_v (band 2 in every sample) | 0.5123 V | 0.5219 V |
| buf_power_800_mw | 1.218 | 1.227 |

Run: `signoff sim -j 1 signoff/pll.toml buffer --corner tt`, 10 min 9 s for the ten samples,
five transients each.

### Pump trim bench (`benches/trim.sp`, bench trim)

The bench checks that the source trim moves the source current and the static phase error the
way the polarity table says. A stronger source balances with less dn width, so the phase error
at zero net charge rises with the code (spe_t08 < spe_t16 < spe_t24).

The deck holds two copies of bias and pump on one set of code pins (N = 13), each pin tied
through 1 kohm to a source that the control section alters. In the first copy a 0 V ammeter holds
vctl at vmid, and static inputs set the pump's switches. Operating points give the source current
at codes 0, 8, 16, 24 and 31, and the sink and the idle pump at code 16. The second copy drives the
filter through an ammeter, with PFD and arbiter fed by two equal 50 MHz clocks through 1 kohm into
kit clock buffers. Its vctl starts at the vmid of the operating points, which the control section
passes to the .ic by alterparam and a reset.

For each of codes 8, 16 and 24 the deck runs three 130 ns transients with fb delayed by a nominal
skew. The first two take the guess from the DC currents and a 300 ps reset pulse, less and plus
20 ps, and the third aims at the secant's zero, less the clock buffers' offset seen in the second.
Each run measures the mean fb - ref skew over reference edges 2 to 6, integrates the charge into
vctl over the four whole cycles between them, half a period from the edges, and prints a progress
line. The balance point is interpolated between the run nearest zero charge and the nearest run
across zero. Only when all three runs lie on one side does it extrapolate from the two nearest
(failure note BD-3). trim_direction_ok is 1 only if the source current rises with every code step
and the three balance points are in order.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| isrc_t16_ua, isnk_ua | 19.575, 19.536 | 15.775, 15.698 | 24.238, 24.224 |
| trim_step_pct | 1.555 | 1.554 | 1.555 |
| spe_t08_ps | -55.8 | -82.9 | -35.0 |
| spe_t16_ps | 6.2 | 7.5 | 9.6 |
| spe_t24_ps | 63.7 | 86.7 | 50.3 |
| trim_direction_ok (row trim_direction) | 1 | 1 | 1 |
| run time | 6 min 23 s | 5 min 31 s | 5 min 56 s |

Run: `signoff sim signoff/pll.toml trim --corner tt` (and ss, ff). A transient's charge moved by up
to 0.07 fC between this deck and the Python bench it replaced, at the same nominal skew and with
other time steps, so a balance point is good to about 4 ps, a tenth of the spacing between the
three codes.

### vmid bench (`benches/vmid.sp`, bench vmid)

The deck holds four copies of the bias block, each on a supply of its own, so that no analysis
disturbs another.

- The first copy gives the operating points. Its iu output ends in a pump-like NMOS diode behind a
  0 V ammeter, an equal nfet held at 0.7 V copies ibuf, NMOS and PMOS mirrors on their own supply
  vl load vmid, and a res_high_po resistor of the filter's kind gives Iu·R. The control section
  reads vmid unloaded, with iu raised 0.3 V, with 120 uA sourced, with 120 uA sunk and with en
  low. Each load is set in two steps, so that exactly 120 uA flows through its mirror.
- Copies A and B start with en high while the supply ramps up in 10 us and in 0.1 us. Copy C has a
  steady supply and toggles en: low to 2 us, high to 12 us, low to 14 us, then high.
- The last copy drives the loop filter, which starts at vdd with C1 uncharged, through the pump's
  transmission gate, which turns on at 0.2 us.

A start-up time ends when Iu has reached 90 % of its final value and stays within 10 % of it. A
settling time ends when the node enters 20 mV of its final value for the last time. Both come from
measures of the last crossing of each band edge, and an edge that is never crossed leaves its
measure empty, so the bench lists those measures in may_fail. The start-up and precharge
transients run one after the other, each with the other's sources held still, so that each takes
only its own time steps. The points at -40 and 125 C run last, because a temperature set in the
control section holds for every later analysis. The run is void when a load misses 120 uA by more
than 1 uA, a reference does not start, vmid ends more than 10 mV from its unloaded value after the
precharge, or vctl or C1's plate ends outside its 20 mV band.

| figure (schematic) | tt | ss | ff |
|---|---|---|---|
| vmid_v | 0.5524 V | 0.5253 V | 0.5799 V |
| vmid_drop_mv (row vmid_regulation) | 3.17 | 4.40 | 2.42 |
| iu_ua | 1.938 | 1.332 | 2.597 |
| power_mw | 0.162 | 0.129 | 0.204 |
| startup_us (10 us supply ramp) | 9.619 | 9.821 | 9.480 |
| startup_fast_us (0.1 us ramp) | 0.292 | 0.368 | 0.283 |
| startup_en_us, restart_en_us | 0.339, 0.334 | 0.453, 0.454 | 0.232, 0.230 |
| precharge_us | 0.014 | 0.022 | 0.009 |
| vctl_settle_us | 0.548 | 0.939 | 0.301 |
| c1_settle_us | 2.72 | 3.54 | 2.08 |
| run time | 23 s | 21 s | 24 s |

The table's figures come from the vmid bench in the clean-clone .ci/run of commit 10c681c (the
present bias: a constant share less a PTAT share). While you work, run `signoff sim
signoff/pll.toml vmid --corner tt` (and ss, ff). en_off_iu_ua, Iu at 13.9 us with en low, only says that Iu is off within ±0.02 uA, because the trapezoidal rule rings on that
current from one time step to the next (failure note BD-2).

### PFD and arbiter bench (`benches/pfd_arb.sp`, bench pfdarb)

ref and fb come from kit clock buffers (clkbuf_2), each driven through 2 kohm and 50 fF from a
100 ps edge. fb first sweeps its rising edge from -210 to +200 ps against ref's in 5 ps steps, one
step a reference cycle. Then it runs 10 cycles at 1.2 times ref and 10 at 0.8 times ref, and
last the flag sweep: fb lags by 0.4 to 2.4 ns in 100 ps steps, then leads by the same. The PFD's
outputs carry 10 fF each, and q and pherr each drive a kit buf_1. A missing edge, a balance point
not found, an arbiter that never changes, or a flag that is not low at 0.4 ns and high at 2.4 ns
prints an `Error:` line, which voids the run.

| figure | meaning |
|---|---|
| reset_pulse_ps | up/dn overlap at the PFD's balance point |
| min_pulse_ps | narrowest up or dn pulse over the sweep |
| pfd_balance_ps | skew where the up width equals the dn width |
| pfd_gain | slope of (up width - dn width) against skew over ±200 ps |
| pfd_pulses_aligned, pfd_pulses_lag, pfd_pulses_lead, pfd_pulses_max | most up or dn pulses in one steady reference cycle with ref and fb aligned, fb 1 ns late and 1 ns early (within 50 ps), and the most of the three; a pulse still high as its cycle starts or ends counts once more (benches/pfd_pulses.py, from the deck's waveforms) |
| arb_offset_ps | arbiter flip point less pfd_balance_ps, held to -30..+30 ps |
| fd_fast, fd_slow | (mean(up) - mean(dn))/vdd with fb at 1.2 and 0.8 times ref |
| pherr_in_sweep | highest pherr over the ±200 ps sweep |
| pherr_lag_threshold_ps, pherr_lead_threshold_ps | skew where pherr rises, fb lagging and leading |

### Model bench (`benches/model.py`, `benches/blocks.py`, bench model)

The model bench measures every block on transistors at one corner, writes the loop model's
parameter and band files from those measurements, and then runs the loop budget, the loop model
and the phase-noise budget. The ring's band table is the one result it takes from elsewhere: the
committed table benches/band_table.txt, which scripts/band_table.py writes from the model benches'
runs with every band ramped (`make bands`). Each run ramps bands 0 and 15 against it and prints
band_table_dev_pct, which must stay within 0.5 % (rows band_table_model, band_table_model_temp and
band_table_loop). A point whose process, supply, temperature, passive corners, ICPSCALE code,
models or ring, bias and buffer cells are not in the table ramps all sixteen bands, and its row
then has no value and fails until you run `make bands`. You run the bench with `signoff sim
signoff/pll.toml model --corner tt`.

| block | figure | how it is measured |
|---|---|---|
| ring | band table f(band, vctl), 16 bands, 25 mV grid | one transient a band, the ring with its loop loads, vctl ramped from vdd to 0 and back over 36 periods of the band's planned top each way (the first band planned from a 6 ns run at vctl = 0, each next one from the band before); the down and up sweeps are averaged; a point where either sweep does not run is 0 |
| ring (table) | band_table_dev_pct | bands 0 and 15 ramped as above, against the committed table over the grid points where both run |
| ring (check) | ramp_check_pct | the ring held at the lock points of N = 10, 13 and 16 with the real divider must agree with the table within 0.5 % |
| band choice | band_nN, vctl_nN_v, kvco_nN_mhz_per_v | a mirror in Python of the logic's band search on the table at vmid; Kvco is the table's slope over ±50 mV at the lock point |
| band choice (others) | vctl_nN_bB_v, kvco_nN_bB_mhz_per_v | every band the search can end on under either count of a window, each with its own lock point |
| pump | isrc_nN_ua, isnk_nN_ua, iu_ua, trim_step_pct, src_mismatch_pct | DC operating points of bias and pump with vctl held at each lock point |
| clamps | vlo_v, vhi_v (at Icp of N = 16), vlo_onset_v, vhi_onset_v (at 1 uA), the model's clamp curve | DC sweeps of vctl over the two clamp windows in 5 mV steps with the pump idle |
| vmid | vmid_v, r_vmid_ohm | unloaded, and sourcing and sinking 40 uA |
| PFD | kpd, kpd_large, kpd_width, t_rst_ps, pfd_balance_ps | one transient, 17 skews from -1 to +1 ns, 5 ns a skew, the PFD loaded by the pump with vctl held at the lock point of N = 13; kpd is the slope of the pump's net charge a cycle against skew within 200 ps over the pump current, kpd_large the same within 1 ns, kpd_width the slope of up less dn width |
| arbiter | arb_offset_ps | the skew where q changes, less the PFD's balance point (±5 ps) |
| filter | r_lpf_kohm, c1_pf, c2_filter_pf | AC admittance of the lpf cell alone at 8 frequencies from 1 kHz to 30 MHz, R, C1 and C2 fitted within 1 % |
| load on vctl | pump_vctl_pf, ring_vctl_pf, c2_nN_pf, c2_nN_bB_pf, c2_pf, vctl_residual_pct | AC admittance of the idle pump (with the bias, at N's codes, trim 16) and of the ring (band B, at its operating point) on vctl at every lock point, at 1, 2 and 3 MHz; their capacitance at 3 MHz is added to the filter's C2 for that lock point's loop |
| bias | t_bias_us | en rising with the pump and filter attached |
| divider | div_fmax_mhz | the fastest band at vlo plus 10 %, the margin the divider bench proves |

Each loop in the budget takes the C2 of its own lock point: the filter's C2 with the idle pump
and the ring's vctl input added. The pump adds 0.5 to 0.76 pF, mostly through the dump buffer's
input pairs, and less at a higher vctl. The ring adds about 0.04 pF. The loop model's files take
the C2 of N = 13 (c2_pf). The pump's capacitance rises with frequency, because the dump buffer
stops following vctl above a few MHz, so the bench reads it at 3 MHz, the top of the loop's band.
R + C1 || C2 must then match the whole node over 1 to 3 MHz within 2 % (vctl_residual_pct). The
rest of the difference is the pump's small negative conductance, which the model leaves out. The
loop bench's vctl_c2_pf is fitted to vctl's response to a 0.5 ns charge, so it also sees the
pump's faster part and reads about 1 % above c2_pf (failure notes LB-21, MB-15).

The model's parameter file carries each clamp's measured curve as five points: the currents
0.1 uA, 1 uA, Icp/2 and Icp of N = 16, and the point where the line through the two smallest
reaches zero, so the curve joins the window without a step. Below its onset a clamp adds about
0.35 to 0.5 uA a mV to vctl, and the loop cancels that current with a static phase error (75 nA at
N = 10 is already 100 ps), so the row clamp_margin keeps every lock point 40 mV from both onsets.

The loop model then runs a cold start from power-up at every N (straps enable and start, trim
16, 26 us: the lock_time row's 20 us and 6 us of lock held) and must lock with no failed
assertion, in a band that the mirror allows.

| printed figure | meaning | row |
|---|---|---|
| bw_min_mhz, bw_max_mhz | least and largest closed-loop -3 dB bandwidth over every N and every band the search can end on | bandwidth_min, bandwidth_max |
| pm_min_deg | least phase margin over the same loops | phase_margin |
| lock_us, lock_nN_us, model_band_nN | loop model: power-up to lock, worst N; each N and its band | lock_time |
| jitter_ps, pn_isf_dbc_1mhz, pn_vco_dbc_1mhz, pn_check_db | phase-noise budget at the lock point with the highest vctl of N = 10 to 16 (noise_n, noise_band, noise_vctl_v), an estimate | jitter, jitter_stretch, pn_crosscheck |
| clamp_margin_lo_nN_mv, clamp_margin_hi_nN_mv (and _bB for the other bands) | lock point's vctl above vlo_onset_v, below vhi_onset_v | |
| clamp_margin_mv, clamp_margin_n, clamp_margin_band | the smallest of them, its N and band | clamp_margin |
| theta, theta_nN, theta_est_nN | theta of the correlation model at the noise point, measured at the highest and lowest lock points' N, and an estimate linear in vctl at the others | |

Where the correlation model refuses the lock point, the bench prints every other figure and the
line "pn_check_db not reported: correlation model refused, theta = X at the lock point", and
exits 0 in that case alone, so the row pn_crosscheck fails as missing.

| corner (model fed by schematic measurements, ring core extracted) | Iu | bw_min | bw_max | pm_min | lock_us | jitter (estimate) | clamp_margin | run time |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.539 uA | 1.582 MHz (N = 10) | 2.761 MHz (N = 16) | 61.0 deg | 12.54 | 3.36 ps | 152.8 mV (N = 15, band 3, low) | 375 s |
| ss, 1.71 V, 125 C | 1.434 uA | 1.740 MHz (N = 10) | 2.717 MHz (N = 15) | 59.2 deg | 12.86 | 4.52 ps | 49.0 mV (N = 16, band 0, low) | 363 s |
| ff, 1.89 V, -40 C | 1.889 uA | 1.576 MHz (N = 10) | 2.767 MHz (N = 16) | 61.4 deg | 11.89 | 2.67 ps | 205.2 mV (N = 10, band 13, low) | 440 s |

Runs: the model bench in `.ci/run` on a clean clone of commit 8586957, with the pump's lowered
low clamp (onset 0.316 / 0.301 / 0.331 V), beside the other benches on the 8 cores, so the run
times are not those of the bench alone (failure note MB-12).

With the load on vctl added to C2 (failure note MB-15), the same bench gave:

| corner (model, ring core extracted) | C2 at N = 13: filter + pump + ring | bw_min | bw_max | pm_min | lock_us | jitter (estimate) | run time |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.942 + 0.631 + 0.043 pF | 1.617 MHz | 2.758 MHz | 57.0 deg (N = 16) | 12.54 | 3.43 ps | 449 s |
| ss, 1.71 V, 125 C | 2.178 + 0.620 + 0.043 pF | 1.766 MHz | 2.651 MHz | 54.8 deg (N = 16) | 12.86 | 4.63 ps | 415 s |
| ff, 1.89 V, -40 C | 1.718 + 0.606 + 0.043 pF | 1.610 MHz | 2.810 MHz | 58.2 deg (N = 16) | 11.90 | 2.72 ps | 506 s |

Runs: `signoff sim -j 1 signoff/pll.toml model --corner tt` (and ss, ff) on the working tree
after commit 9516552, two at a time on a machine loaded to 5 to 7 of its 8 cores. The load on
vctl took 3.2 to 6.5 s of each run. The clean-clone CI run's figures are in the README.

### Model bench at both temperature ends (`benches/model.py --budget`, bench model_temp)

The same block measurements and loop budget at -40 and 125 C of every corner, without the loop
model and the phase-noise budget, for the rows bandwidth_min_temp, bandwidth_max_temp and
phase_margin_temp (R3-2). Each point takes about 4 minutes of one core on a loaded machine. The
bias block's scale pins carry the process's ICPSCALE code, as in every bench that runs the pump.

| point | Iu | bw_min | bw_max | pm_min |
|---|---|---|---|---|
| tt, -40 C | 1.375 uA | 1.409 MHz | 2.556 MHz | 61.7 deg |
| tt, 125 C | 1.784 uA | 1.238 MHz | 2.459 MHz | 61.7 deg |
| ss, -40 C | 1.122 uA | 1.271 MHz | 2.204 MHz | 62.0 deg |
| ss, 125 C | 1.434 uA | 1.741 MHz | 2.726 MHz | 59.2 deg |
| ff, -40 C | 1.889 uA | 1.572 MHz | 2.779 MHz | 61.4 deg |
| ff, 125 C | 2.483 uA | 1.228 MHz | 2.147 MHz | 60.6 deg |

Model on the extracted ring core. Run: `signoff sim signoff/pll.toml model_temp --corner
tt,ss,ff --at temp=-40,125` with the committed codes; the clean-clone CI run's figures are in the
README. tt at code 3 read 1.50 to 2.75 MHz at -40 C and 1.33 to 2.66 MHz at 125 C, but 2.988 MHz
at 27 C on the model bench, so tt keeps code 2 (failure note BW-2). After failure note MB-12 and
with the pump's lowered low clamp, ff at 125 C read 1.215 to 2.138 MHz and 60.4 deg (248 s), and
tt at -40 C 1.405 to 2.551 MHz and 61.7 deg (239 s), both with `signoff sim -j 1
signoff/pll.toml model_temp` on a machine loaded to 6 to 8 of its 8 cores.

With the load on vctl added to C2 (failure note MB-15) the six points read (model, ring
extracted, `signoff sim -j 1 signoff/pll.toml model_temp --corner tt --at temp=-40` and the
others, on commit 8a949a5, three at a time):

| point | Iu | bw_min | bw_max | pm_min |
|---|---|---|---|---|
| tt, -40 C | 1.375 uA | 1.434 MHz | 2.571 MHz | 58.1 deg |
| tt, 125 C | 1.784 uA | 1.263 MHz | 2.458 MHz | 58.3 deg |
| ss, -40 C | 1.122 uA | 1.279 MHz | 2.217 MHz | 57.8 deg |
| ss, 125 C | 1.434 uA | 1.766 MHz | 2.651 MHz | 54.8 deg |
| ff, -40 C | 1.889 uA | 1.610 MHz | 2.810 MHz | 58.2 deg |
| ff, 125 C | 2.483 uA | 1.233 MHz | 2.184 MHz | 58.2 deg |

### Warm-up while locked (`tests/test_warm_up.py`)

This case locks the loop model with the block figures that the bench model_temp measured at
-40 C, then moves them to their 125 C figures over 50 us while the loop runs. The inputs are in
tests/cases/warm_* (copied by tests/warm_cases.py from `signoff sim signoff/pll.toml model_temp
--corner tt,ss,ff --at temp=-40,125 -j 1` on commit 8a949a5, with the load on vctl in C2;
schematic blocks, extracted ring core). Each N from 10 to 16 starts as the model bench does (enable and start, trim 16). The ramp
is slow because a 5 us ramp leaves the loop a tracking error near the phase flag's 0.95 ns. The
case must keep lock, band and trim, keep vctl 40 mV from both clamps' onsets, and meet the
bandwidth and phase-margin limits at both ends in the band chosen cold. You run it with
`python3 -m pytest -s tests/test_warm_up.py` (about 45 s, most of it the Verilator build).

Every corner and N misses (model, pending warm-up-band). At a fixed band and vctl the ring runs
24 to 27 % slower at 125 C than at -40 C at tt, 20 to 24 % at ss and 26 to 28 % at ff, which is
more than one band's tuning range. vctl walks down onto the low clamp and lock is lost, after
which the logic searches again and locks in a faster band. No band chosen cold has a lock point
at 125 C. The 21 cases are marked as expected failures of this one kind, so a crash still fails
the test and a case that starts passing fails as an unexpected pass.

| corner | bandwidth at -40 C, N = 10 to 16 | phase margin at -40 C | lock lost between | vctl when lost | least clamp margin while locked |
|---|---|---|---|---|---|
| tt | 1.495 to 2.573 MHz | 58.2 to 60.7 deg | 20 and 51 C | 0.320 to 0.323 V | 5.0 to 6.6 mV |
| ss | 1.283 to 2.221 MHz | 58.0 to 61.2 deg | 36 and 97 C | 0.303 to 0.306 V | 4.7 to 6.4 mV |
| ff | 1.644 to 2.814 MHz | 57.9 to 59.2 deg | 17 and 33 C | 0.337 to 0.339 V | 3.9 to 5.4 mV |

The temperature at which lock is lost is read on the straight line between the two ends. Run:
`python3 -m pytest -s tests/test_warm_up.py` on those inputs (model).

### Process step bench (`benches/pstep.py`, bench pstep)

The production test on transistors: the corner's process, resistor and capacitor models, at
27 C and 1.8 V whatever the corner's own temperature and supply. The bench starts the bias for
vmid, then runs the mirror of the logic's band search at every N from 10 to 16, holding each band
that the search visits at vmid with the ring, its loads and the real divider (30 ns a band). Each
held run's time step is planned just above the nearest faster band already measured, or 1.15 a
band above the nearest slower one (1.2 GHz for the first band), and a band that outruns its plan
is run again at 1.2 GHz. It prints the bands, their sum, the code for the sum and the committed table's entry, and
icpscale_table_ok = 1 when they agree (row icpscale_table); a process that the table does not
list prints 0. The test's own runs tie the scale pins to 0, because the code is not known yet and
the ring does not use Iu. `make icpscale` runs it at tt, ss and ff and at the crossings that mix a
device corner with the other passive corner (ss_rc_low, ff_rc_high, and ss_cold as a repeat of
ss), and writes benches/icpscale.txt with scripts/icpscale_table.py, which refuses two sums of one
process that disagree. At tt it took 148 s and at ss 185 s on the shared machine (215 s at tt with every band
planned for 1.2 GHz, failure note MB-12), with the same sums and codes.

| corner | bands at N = 10 .. 16 | sum | code |
|---|---|---|---|
| tt | 7 6 4 4 3 2 2 | 28 | 2 |
| ss (res, cap high) | 5 4 3 2 2 1 1 | 18 | 0 |
| ff (res, cap low) | 9 8 6 5 4 3 3 | 38 | 6 |
| ss devices, res and cap low (crossing ss_rc_low) | 6 5 4 3 2 2 1 | 23 | 0 |
| ff devices, res and cap high (crossing ff_rc_high) | 7 6 5 4 3 3 2 | 30 | 2 |

Runs: `signoff sim signoff/pll.toml pstep --corner tt,ss,ff` and `signoff sim crossings/pll.toml
pstep --corner ss_rc_low,ff_rc_high` (schematic, ring extracted); ss_cold repeated ss's 18. The
crossing ss_rc_low lies 3 below the step to code 2, so a part there may read either code.

### Loop bench (`benches/loop.py`, bench loop)

The loop bench shows the PLL reaching and holding lock at one corner with the control logic in
co-simulation, and compares the result with the loop model. It takes the specification's
two-run form, because one run of the whole loop on transistors took 54 to 87 minutes a corner
with the extracted ring core (failure note LB-13):

- the **settling run**: the whole loop with the logic, its ring, buffers and divider replaced by
  behavioural stand-ins fitted at the corner, and the PFD, pump, filter, bias and arbiter on
  transistors;
- the **ten-cycle run**: ten reference cycles with every block on transistors and the ring
  core extracted, started in lock, with a phase step in its third cycle.

Each figure names its run by its prefix: `settle_` or `cycles_`. The row figures `locked`,
`power_mw` and `step_error_pct` are described below.

The bench first calls the model bench's block measurements and writes the model's files, so
the model and both runs see the same corner.

1. The block measurements give the band for N = 13 and its lock point. The lock point is then
   refined on held oscillator runs on transistors. Each run holds vctl at a centre and 20 mV
   either side of it, the centre last, and reads each level over 12 periods of 650 MHz, 8 ns
   after vctl steps to it. The gain s = d ln f / d vctl comes from the two sides, and the next
   centre from the gain, until the centre is within 0.02 % of 650 MHz (at most four runs). The
   runs take the loop runs' time step, 1/50 of the lock period, so the lock point carries the
   same trapezoidal frequency error as the runs that start from it. The first run starts the
   ring with a kick and reads its first level after 100 ns, once the ring's frequency has
   settled (failure note LB-16). Every run saves the voltage of each node of the ring and both
   buffers at its end. The next run, and later the transistor runs of the loop, start the ring
   and buffers from the state saved at the lock point (failure note LB-19).

   The lock point's held runs also give the ring's own figures. The ring-to-fb delay is the
   time from the ring's output crossing (o1p - o1n through zero) to outd's rise, read at each
   held level, plus the divider's delay from outd to fb, and its slope against vctl comes from
   the two sides. The ring's frequency lag is read on the 40 mV step from the low side to the
   high one. It is the phase that the ring loses against a ring that would follow vctl at its
   held frequencies at once, divided by the frequency change. The periods after that step are
   written to ring_step.csv.

   Next, the filter with the pump idle at the loop's codes gets the step cycle's charge (N·Iu
   for 0.5 ns), with vctl held at the lock point through 10 MΩ. The capacitance that fits
   vctl's response over three reference periods, with the filter's R and C1, is the model's
   C2 in both comparisons. The pump's idle input adds about 0.7 pF to the filter's 1.7 to
   2.2 pF. Without it the model took back the step cycle's charge about a third faster than
   the loop (failure note LB-21).
2. pll_ctrl is compiled for d_cosim with the straps cfg_mode = enable + start +
   start_in_acquire, the chosen band, trim 16 and N = 13. Every code reaches the IP through a
   dac_bridge and one kit buffer on the bench supply `vddb`, so the IP's supply current is its
   own power.
3. Each run holds the logic in reset and the divider with it for its first 5 ns, while the
   straps load. A transistor ring and its buffers start from their saved state, the ring
   stand-in from its kick. For each run, a short pre-run finds fb's first rising edge with the reference held low, and
   a second, with the reference on from that edge, finds the divider's first period and the
   reference driver's delay. The reference's schedule then starts one driver delay before fb's
   first edge, so that ref's first edge meets fb's, and its first cycle is stretched to the
   divider's first period.
4. The settling run goes on until 13 reference cycles after the logic's lock rises (not
   before cycle 65, at most 1.8 us). From reference cycle 10 on every reference edge comes
   0.5 ns earlier, a phase step with the reference ahead. The loop model then runs from the
   settling run's state at the step (phase error, vctl and C1's plate, each at its own value),
   with its ring scaled to the held oscillator run (`ring_scale`).
5. The ten-cycle run steps the reference 0.5 ns earlier from its cycle 2 on. The loop model then
   runs from this run's state at its step, as in 4.

The stand-ins are in `model/spice/behavioural.spice`, never in the IP's netlist:

| stand-in | form | fitted to |
|---|---|---|
| ring | f = f0 / (1 + kc·band) · exp(s·(vctl − vm)), a quadrature oscillator | the lock point measured on transistors at the corner (f = N·fref at vm = vlock, s there) and the band table's step from band 0 to the held band at vlock (to band 1 when band 0 is held); a dead table point beside vlock in either band stops the bench |
| buffers | ideal comparators with 200 Ω, 20 fF outputs | — |
| divider | fb low in reset; from the reset's release, a rising edge every N ring cycles of the ring's integrated phase, 60 ps edges | N |

| item | preset | why |
|---|---|---|
| vctl and C1 | the refined lock point | the loop starts at its frequency |
| ring (held oscillator's first run, ring stand-in) | .ic kick on o1p/o1n | a symmetric two-stage ring may never start in a noiseless run |
| PFD reset net | held low through the operating point | a flop that came out of the operating point set would pump until the other input's first edge |
| code pins | .ic at the strap values, and held there by bench gates until 5 ns | d_cosim's outputs are unknown until the straps load; a dip of the N code would discharge the pump's sink gates, and the iu line would take microseconds to recover (failure note LB-7) |
| reference | high at t = 0, falls at 0.1 ns | the logic loads its straps under reset on that falling edge, before any rising edge reaches the PFD |
| ring and buffers (ten-cycle run) | .ic on every node, the state saved at the lock point | the ring runs at its lock frequency from the start, without the 80 ns drift after a kick, and the buffers' self-bias needs no settling (failure notes LB-16, LB-19) |
| rst_n | released at 5 ns | after the strap load |
| divider reset | held until 5 ns | released with the code hold |

The step is 0.5 ns, below the phase flag's threshold at every corner (743 ps at ff), so the
step fails no lock window.

`locked` is 1 when both runs pass:

- settling run: the lock test passes over its last 10 reference cycles (equal counts, every
  abs(phase error) under 0.5 ns, under 20 ps of drift), and the logic's lock stayed high
  through them;
- ten-cycle run: one fb edge for each of the ten reference cycles, abs(phase error) under
  0.5 ns before the step, and a correction of the right sign (the share of the step taken
  back by cycle 10 is positive).

| figure | run | meaning |
|---|---|---|
| band, vctl_lock_v, f_lock_mhz, s_lock_per_v, kvco_mhz_per_v | held oscillator runs | band and refined lock point |
| stand_in_ring | — | the ring stand-in's parameters |
| settle_phase_error_ps, settle_phase_drift_ps, settle_settled_us | settling | the lock test's figures |
| settle_pherr_last_cycle | settling | last reference cycle with pherr high (-1: never) |
| settle_pre_rose, settle_band_held | settling | DR-7: pre never rises after the first reference edge, the band pins hold the preset |
| settle_lock_rise_us, settle_logic_lock_cycles | settling | when the logic's lock last rose; cycles held at the end |
| settle_step_error_pct | settling | largest model minus settling-run phase error from the step on, in % of the step cycle's error |
| cycles_fb_count, cycles_ref_count | ten-cycle | fb and reference edges over the ten cycles |
| cycles_correction_pct | ten-cycle | share of the step taken back between cycle 2 and cycle 10 |
| cycles_started_in_lock | ten-cycle | abs(phase error) under 0.5 ns in cycles 0 and 1 |
| locked | both | the figure of rows lock_tt and lock |
| power_mw | ten-cycle | IP supply power over the ten cycles (row power) |
| step_error_pct | ten-cycle | largest model minus transistor phase error from the step on, in % of the step cycle's error (row model_match) |
| oscillator_runs | held oscillator runs | runs the lock point took |
| ring_fb_delay_ps, ring_fb_delay_ps_per_v | held oscillator runs | delay from the ring's output crossing to fb at the lock point, and its slope against vctl |
| ring_freq_lag_ps, ring_settle_cycles | held oscillator runs | frequency lag behind the 40 mV step, and ring cycles until every period is within 5 % of the change |
| vctl_c2_pf, vctl_load_pf, vctl_fit_residual_pct, vctl_jump_mv | vctl node run | the model's C2, its part beyond the filter's, the fit's largest miss, and vctl's jump |
| blocks_s, oscillator_s, logic_build_s, settle_s, cycles_s | — | wall time of each stage, with its simulator CPU time as `*_cpu_s` |

| corner | band | vctl at lock | Kvco | settling run: final phase error, settled, logic's lock rose, model against it | ten cycles: fb count, step taken back, power | step_error_pct (ten cycles) | locked | bench time |
|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.515 V | -384 MHz/V | -16.6 ps, 0.69 us, 1.064 us, 5.9 % | 10, 82.8 %, 6.52 mW | 6.5 % | 1 | 1231 s |
| ss | 1 | 0.508 V | -377 MHz/V | -22.2 ps, 0.81 us, 1.064 us, 6.2 % | 10, 85.8 %, 4.82 mW | 6.7 % | 1 | 988 s |
| ff | 8 | 0.555 V | -364 MHz/V | -11.3 ps, 1.15 us, 1.064 us, 7.4 % | 10, 82.9 %, 9.08 mW | 8.4 % | 1 | 1483 s |

The figures are those of `signoff sim signoff/pll.toml loop --corner tt` (and ss, ff), run one
corner at a time on the working tree after commit a0bc841, with the cell edits of that day not
yet committed (ring core extracted in the ten-cycle run; ring, buffers and divider stand-ins in
the settling run), beside five other helpers' runs on the 8 cores; the ff row is from a run of
2026-12-24 on that working tree a few edits later, beside seven other runs. A tt run beside it
gave the same lock point and 7.27 % in 1003 s. At every corner pre never
rose in the settling run, the band pins held their preset and pherr never rose. The model
agrees with the settling run within 6 to 7 % and with the ten transistor cycles within 6.5 to
8.4 % (row model_match, at most 20 %). Before the saved ring state and the lock point at the
loop runs' time step (failure note LB-19), the ten cycles took back 64 to 73 % of the step and
the model comparison sat at 16 to 18 %. The whole-loop runs of the earlier form are in failure
notes LB-10 to LB-13.

The bench's time is printed by stage (`blocks_s` and the rest). At tt the block measurements
took 273 s, the lock point 95 s, the settling stage 479 s and the ten-cycle stage 385 s, so the
bench misses the 10-minute aim at every corner on a shared machine (failure note LB-20). In the
clean-clone `.ci/run` of commit 718f31d it took 748 / 757 / 1051 s at tt / ss / ff, and in that
of commit 8586957 895 / 902 / 1211 s, with the same lock points and step_error_pct of 7.3 / 6.7 /
8.4 % (the README's loop table). The
settling run holds 49335 time steps (1.33 us at 1/50 of the lock period); it must run until the
logic's lock has held for 10 cycles, which the logic raises after three 16-cycle windows.

With the capacitance on vctl fitted (failure note LB-21), the same bench gave:

| corner | ring_fb_delay_ps | ring_fb_delay_ps_per_v | ring_freq_lag_ps | ring_settle_cycles | vctl_c2_pf (filter alone) | vctl_load_pf | fit residual | step_error_pct, before and after |
|---|---|---|---|---|---|---|---|---|
| tt | 701.5 | -56.2 | 285.3 | 2 | 2.641 (1.942) | 0.699 | 3.79 % | 7.27 %, 2.84 % |
| ss | 912.4 | -35.8 | 282.6 | 2 | 2.875 (2.178) | 0.697 | 4.13 % | 6.65 %, 2.36 % |
| ff | 544.2 | -33.9 | 259.9 | 2 | 2.387 (1.718) | 0.670 | 4.91 % | 8.44 %, 4.41 % |

Runs: `signoff sim signoff/pll.toml loop --corner tt -j 1` (and ss, ff) on the working tree
after commit 9516552 (ring core extracted, the other blocks schematic); tt before the change
and twice after it (the last in 933 s), ss and ff once after it, where the model with the
filter's C2 alone gave the "before" figure from the same run. The vctl stage adds 3 to 6 s a
corner. The ring's figures are too small to explain the gap: vctl moves 3 to 5 mV after the
step, which moves the delay to fb by under 0.2 ps and the lag by about 0.6 ps.

`benches/loop.py --whole` runs the whole loop on transistors in one run, in place of the two
runs; with it, `--ref-stop 5` stops the reference after 5 cycles (watchdog, DR-9), and
`--behavioural ring,div,...` swaps cells for the stand-ins. `scripts/plot_lock.py` draws
doc/img/lock_tt.png from a run's phase_error.csv, step_response.csv, cycles.csv and
cycles_response.csv.

### Power-up bench (`benches/powerup.py`, bench powerup of `sweeps/pll.toml`)

The power-up bench shows what the filter holds when the band search takes its first count after
a supply ramp (DR-10). The supply of the pll top ramps from 0 to vdd in 10 us while the reference
runs from the start. Every block is on transistors with the ring core extracted, and pll_ctrl
runs in co-simulation, strapped to enable and start with N = 13, band 4 and trim 16. The logic
therefore runs its 200-cycle bias wait with pre = 1 and then the search. The run stops one
reference period after COUNT is read in the second trial.

You run it with `make powerup`, at ss (125 C, 1.71 V) and ff (-40 C, 1.89 V) on one core each,
outside CI. By default rst_n is released 5 ns into the ramp, the worst case for the precharge
(about 140000 steps of at most 40 ps). With `POWERUP_RELEASE_US=10` the reset is held until the
ramp ends (about 15.4 us, 400000 steps or more).

| item | how | why |
|---|---|---|
| reference | the loop bench's two-inverter driver on a steady bench supply | the converter's clock runs before the PLL's supply is up |
| code outputs | kit buffers on the ramping supply | the logic shares the IP's rail |
| fb, pherr, early | scaled by vdd/v(vdd) before the bridges | the bridges switch at a fixed vdd/2 |
| ring | 50 uA for 1 ns into o1p every 0.25 us until 8 periods before the count window | a symmetric ring may never start in a noiseless run |
| COUNT | a write to address 5 in cycle 270, read on st0..st7 | the wrapper shows STATUS otherwise; the write changes nothing |

The first count is found from the band pins, which hold band 8 for exactly the first trial. The
count covers the 32 reference periods ending three falling edges before the pins change, because
fb's count is sampled on ref's falling edge and passes two flops. The ring's frequency comes from
the zero crossings of o1p - o1n in that window, and the count it gives is f_ring·T/N.

| figure | meaning |
|---|---|
| vdd_at_count_v, t_first_count_us | supply and time at the end of the first count window |
| vctl_minus_vmid_mv | vctl - vmid there (`vctl_ok = 1` within 20 mV) |
| c1_minus_vmid_mv, iu_v | C1's plate - vmid, and the iu line, at the same time |
| first_count, fb_window_count | the logic's COUNT, and fb edges in the window |
| ring_mhz, count_ring, count_error | ring frequency in the window, the count it gives, first_count minus it (`count_ok = 1` within 1) |
| steps, build_s, run_s, measure_s | time steps and wall time of each stage |

| corner | rst_n released | vdd at count | vctl - vmid | C1 - vmid | ring | first_count | count_ring | run time |
|---|---|---|---|---|---|---|---|---|
| ss | 5 ns | 0.855 V | +375.0 mV | +471.1 mV | 40.1 MHz | 0 | 1.97 | 2000 s |
| ff | 5 ns | 0.945 V | +413.5 mV | +501.7 mV | 88.3 MHz | 0 | 4.34 | 2105 s |
| ss | 10 us | 1.71 V | -0.47 mV | +4.09 mV | 321.6 MHz | 16 | 15.83 | 4945 s |
| ff | 10 us | 1.89 V | -0.02 mV | +0.17 mV | 640.5 MHz | 32 | 31.53 | 9471 s |

Runs: `signoff sim sweeps/pll.toml powerup --corner ss,ff -j 2` (the rows at 5 ns), and the same
with `POWERUP_RELEASE_US=10` (the rows at 10 us), schematic with the ring core extracted, on the
working tree of commit 883b376. The ff row at 5 ns was measured from its run's waveforms with
`benches/powerup.py --measure` after failure note PU-2. With the release at the ramp's start both
checks fail, because the bias wait counts from rst_n and ends 5 us into the ramp (failure note
PU-1). You must hold rst_n low until vdd is within its operating range.

### Pump bench (`benches/pump.py`, bench pump)

The pump bench signs off the rows ref_spur and static_phase_error, ten mismatch samples at each
of tt, ss and ff, inside CI. The PFD, pump, filter, bias and arbiter are transistors with the
sample's mismatch. ref comes through the loop's reference driver and fb through the divider's
transistor output stage, so the phase error is read where the PFD and the arbiter see it. The
ring and the divider's counter are one bench element, fitted to the loop bench's lock point at
the corner. A search by the logic on transistors takes about 27 minutes a sample, so the bench
runs the logic's search on the loop model fitted to the sample, and measures on transistors
before and after it.

Each sample makes these runs, all from one deck that differs only in values, so every run sees
the same mismatch:

| run | what it does | reference cycles |
|---|---|---|
| pump_op | operating point of the deck, whose bias-block voltages seed each run's `.nodeset` | — |
| pump_low | trim tied at 8, started at the trim bench's zero-charge phase of code 8 | 16 |
| pump_high | trim tied at 24, started where the trim bench's curve through pump_low's phase puts code 24 | 14 |
| search | the loop model with the logic (rtl/) in Icarus: straps enable, start, start_in_acquire and trim_en, trim 16, vctl at the lock point and the fitted model's phase at code 16, 10 us | — |
| pump_chosen | trim tied at the search's code, started at the fitted model's phase there | 12 |

Every transistor run starts with vctl and C1 at the lock point and the bench oscillator's phase
set so that the first fb edge lands at the planned phase. pump_low's first cycle gives the fb path
less the ref path (about 110 ps at tt), which places the later runs. The search's parameter file
is written by the model bench's generator (`model.write_model_files`), from the pump and filter
measured by the model bench's own decks at this corner without mismatch (failure note PB-17),
the PFD's gain and reset pulse
from the up and dn widths of pump_low and pump_high, the arbiter's flip point of the corner, and
the bench oscillator's line as every band. The model's trim step and source mismatch are then
fitted so that its static phase error at codes 8 and 24 equals the transistor runs'. The fitted
step is about 3.5 % a code where the pump's current step is 1.56 %, because the pump's charge a
pulse exceeds its current times the pulse width (failure note PB-7).

#### Measurements

| figure | run | meaning |
|---|---|---|
| phase error of a cycle | every run | t(fb) - t(ref) at the PFD's pins, positive when fb lags |
| charge of a cycle | every run | the pump's charge into vctl (ammeter Vam) from 5 ns before one reference edge to 5 ns before the next |
| mean, charge residual | every run | mean phase error over the last 8 cycles; mean charge over them divided by -N·Iu, as phase |
| zero-charge phase | every run | mean less the charge residual: the phase at which the pump's charge would balance |
| phase_t08_ps, phase_t24_ps, residual_t08_ps, residual_t24_ps | pump_low, pump_high | zero-charge phases and residuals at the two codes |
| fb_path_ps | pump_low | fb path less ref path, from the first cycle |
| pfd_kpd, pfd_reset_ps | pump_low, pump_high | slope of up less dn width against phase, and the lagging side's width |
| arb_flip_ps | pump_arbiter | this sample's phase at which the arbiter's decision changes (early below it) |
| phase_step_ps | pump_low, pump_high | mean phase change a code between 8 and 24 |
| null_code_est | fit | code at which the fitted model's static phase meets arb_flip_ps |
| phase_t16_ps, phase_t16_vs_loop_ps | fit | the fitted model's static phase at code 16, and that less the loop bench's settled phase |
| model_src_mismatch_pct, model_trim_step_pct | fit | the loop model's fitted pump |
| trim_code, trim_done, trim_fail, trim_cycles, trim_stop_margin | search | the logic's result as the model prints it, and the codes to the nearer end stop |
| phase_error_signed_ps, phase_zero_charge_ps, phase_residual_ps, phase_settled | pump_chosen | mean phase, zero-charge phase, residual, and 1 when the residual is within 5 ps |
| phase_error_ps | pump_chosen | the larger magnitude of mean and zero-charge phase (row static_phase_error) |
| arb_early_votes | pump_chosen | arbiter decisions "fb early" over the 8 cycles |
| ripple_uv, spur_dbc | pump_chosen | vctl's component at 50 MHz over the 8 cycles, and the spur 20·log10(abs(Kvco)·Vp/(2·fref)) (row ref_spur) |

The bench prints each group of figures under the name of the run that made it. A tied run goes
on a cycle at a time after its first 12 / 12 / 10 cycles (pump_low / pump_high / pump_chosen)
until its window's residual lies within 0.9 of its bound, up to 30 cycles (failure note PB-20).
A sample fails (non-zero exit) when a run's operating point needs ngspice's transient fallback
(which drops the `.ic`), when pump_low or pump_high ends its 30 cycles with a residual above
15 ps, when pump_chosen's is above 5 ps, or when the search ends with neither trim_done nor trim_fail. A search that ends in
trim fail is reported as such, and its figures at the stop code are still printed and judged. A
model that does not print trim_code, trim_done, trim_fail and trim_cycles is read from the trim
column of its per-cycle file, and the sample then fails for want of a decision.

The decks tighten reltol to 1e-4 once the operating point is found: at 1e-3 the settled phase
moved by up to 10 ps with the largest time step (failure note PB-12). Breakpoints 0.25 ns before
and 0.5 ns after every reference edge keep the step control from striding over the PFD's reset.

| bench element or constant | value | source |
|---|---|---|
| ring and divider counter (`pump_bench_vco`) | band, vctl and Kvco of the lock point at N = 13 | benches/lock_points.txt, generated by scripts/lock_table.py from the loop bench's logs; the loop bench's rows lock_table_vctl (10 mV) and lock_table_kvco (5 %) fail when the design moves away from it |
| ring's load on vctl | the ring core's vctl-gated devices, drains on a bench source, and its wire capacitance on vctl to ground | the extracted ring core |
| start phases of pump_low and pump_high | -55.8 and +63.7 ps (tt), -82.9 and +86.7 (ss), -35.0 and +50.3 (ff) | first guesses from the trim bench's zero-charge phases at codes 8 and 24 of an earlier run, which the runs measure again |
| arbiter flip point | each sample's own, to 0.3 to 2.3 ps | pump_arbiter, the sample's own run; the corner's point without mismatch (+3.49 / +6.47 / +3.74 ps) only centres its bisection |
| loop bench's settled phase at trim 16 | loop_phase_ps of the lock point | benches/lock_points.txt, as above |

Each sample runs its own arbiter open loop at code 8 (pump_arbiter): after a cycle at no skew,
six cycles place the phase mid-way in the interval that its decisions leave for the flip,
starting from the corner's point without mismatch, 40 ps either side. The reference is delayed
through a B-source whose delay the control loop alters between cycles, so the sample's devices
do not change. The model's search takes that sample's flip (failure note PB-21).

#### Results

In the clean-clone `.ci/run` of commit 8586957 the bench ran ten samples at each of tt, ss and
ff beside the other benches (schematic, bench oscillator fitted to the loop bench's lock points
of the run of commit 718f31d, the model's search):

| corner | null estimates | codes chosen | nearest end stop | phase_error_ps, largest | spur_dbc, largest | time a sample |
|---|---|---|---|---|---|---|
| tt | 10.64 to 18.51 | 10 to 18 | 10 codes | 14.86 (sample 1) | -88.10 (sample 7) | 94 to 122 s |
| ss | 10.87 to 20.01 | 10 to 20 | 10 codes | 11.75 (sample 5) | -86.07 (sample 7) | 91 to 135 s |
| ff | 10.19 to 19.07 | 10 to 18 | 10 codes | 4.85 (sample 8) | -90.14 (sample 7) | 126 to 145 s |

Every search ended with trim done in 209 cycles at the code below its null, so no sample came
within one code of an end stop and the trim's range and step stand as they are. The fitted
phase at code 16 lay -6.2 to +76.6 ps from the loop bench's settled phase (phase_t16_vs_loop_ps,
against the settling run of commit 718f31d). In the run of commit 718f31d, with the bench
oscillator at the lock points of commit 4a3ed84 (up to 2 mV and 0.7 % of Kvco apart), the
largest figures were 14.43 ps and -86.29 dBc, the codes the same, and 80 to 121 s a sample; its
tt samples equal the design runs below to their last digit.

Runs: `signoff sim signoff/pll.toml pump --corner tt -j 2` (ten samples, run tt10b) and `signoff
sim signoff/pll.toml pump --corner ss,ff --samples 2 -j 2` (run ssffb), schematic with the bench
oscillator and the model's search, with the arbiter flip points of 3 ps resolution and six to
eight runs sharing the machine. phase_error_ps is the row's figure, and "early" counts the
transistor arbiter's "fb early" votes over pump_chosen's 8 cycles:

| corner, sample | phase at 8, 24 (ps) | null est. | code 16 -> | mean phase (ps) | zero-charge (ps) | phase_error_ps | spur_dbc | early | runtime_s |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1 | -66.4, +90.3 | 14.16 | 13, done | -11.73 | -14.43 | 14.43 | -88.72 | 8 | 96 |
| tt, 2 | -59.2, +67.4 | 14.97 | 14, done | -4.09 | -3.96 | 4.09 | -93.03 | 8 | 105 |
| tt, 3 | -93.9, +41.6 | 18.30 | 18, done | -4.85 | -8.03 | 8.03 | -90.01 | 8 | 110 |
| tt, 4 | -90.5, +47.9 | 17.59 | 17, done | -5.64 | -7.83 | 7.83 | -93.81 | 8 | 115 |
| tt, 5 | -51.8, +93.0 | 13.39 | 13, done | -0.81 | -0.69 | 0.81 | -91.21 | 8 | 112 |
| tt, 6 | -87.7, +51.4 | 17.23 | 17, done | -1.98 | -4.70 | 4.70 | -89.48 | 8 | 101 |
| tt, 7 | -71.0, +58.1 | 16.13 | 16, done | -1.66 | -2.26 | 2.26 | -88.14 | 6 | 141 |
| tt, 8 | -108.1, +43.7 | 18.53 | 18, done | -3.14 | -4.59 | 4.59 | -91.97 | 8 | 137 |
| tt, 9 | -17.7, +108.2 | 10.54 | 10, done | -3.60 | -3.30 | 3.60 | -89.80 | 8 | 106 |
| tt, 10 | -90.6, +51.0 | 17.37 | 17, done | -4.71 | -6.45 | 6.45 | -92.99 | 8 | 105 |
| ss, 1 | -68.3, +124.2 | 13.55 | 13, done | -7.22 | -8.47 | 8.47 | -88.84 | 8 | 130 |
| ss, 2 | -64.8, +96.8 | 14.37 | 14, done | -0.62 | -2.11 | 2.11 | -93.34 | 8 | 115 |
| ff, 1 | -48.8, +65.8 | 14.36 | 14, done | -2.98 | -4.09 | 4.09 | -91.41 | 8 | 150 |
| ff, 2 | -42.5, +47.9 | 15.27 | 15, done | +3.06 | +3.37 | 3.37 | -94.94 | 8 | 150 |

Every search ended with trim done in 209 cycles, at the lower of the two codes around its null
(design review R4-10). The static phase error after trim is at most 14.4 ps and the spur at most
-88.1 dBc, far inside the rows' 100 ps and -35 dBc; sign-off judged both rows met over the ten tt
samples. The nulls lie between codes 10.5 and 18.5, so every sample's code is at least 10 codes
from either end stop. At tt sample 7 the arbiter voted 6 of 8, so its own flip point lies near
its settled phase of about -2 ps and not at the corner's +3.5 ps. Samples 3 to 10 at ss and ff were not run. A sample took
96 to 150 s, over the 90 s aimed at; the three transistor runs take about 90 s of it, the model
bench's block measurements 12 to 21 s and the search 3 to 5 s.

Without mismatch (`signoff sim signoff/pll.toml pump --corner tt --samples 0`, run tt0, with the
earlier flip point of +6.59 ps) the search kept code 16, and pump_chosen settled there at
+2.13 ps (zero-charge +0.90 ps), -91.71 dBc, in 107 s. The loop bench's settling run ended at
-12.6 ps at trim 16 (.ci/run on a clean clone of commit 4a3ed84), 14.7 ps below. That figure is
the phase error of the loop's last cycle, about 45 cycles after its 0.5 ns step and at reltol
1e-3 (failure note PB-12), not a settled static phase, so the two are not expected to agree
closely; every sample prints its fitted phase at code 16 (phase_t16_ps) beside the loop's
(loop_phase_t16_ps) and their difference.

The whole search on transistors stays as bench pump_search in sweeps/pll.toml (`make pump
CORNER=tt`, two samples), with the loop bench's lock points as its oscillator's first guesses,
the logic's cal done or trim fail as the end of its search, and reltol 1e-4 from its first stop.
Its decks hold other instances (the logic's kit buffers), so its sample k draws another mismatch
than this bench's sample k, and the two forms can be compared only by the spread of their codes.
On the present ring and bias (`signoff sim sweeps/pll.toml pump_search --corner tt|ss|ff
--samples 2 -j 2`, 850 to 1015 s of CPU a sample, failure note PB-24) every search ended with cal
done:

| corner, sample | codes tried | final code | phase_error_ps | spur_dbc | this bench's codes, ten samples |
|---|---|---|---|---|---|
| tt, 1 | 16, 24, 20, 18, 19 | 19 | 0.24 | -106.16 | 15 to 22 |
| tt, 2 | 16, 24, 20, 18, 19 | 19 | 4.42 | -92.02 | 15 to 22 |
| ss, 1 | 16, 24, 20, 22, 21, 20 | 20 | 9.61 | -98.32 | 16 to 27 |
| ss, 2 | 16, 24, 20, 18, 19 | 19 | 3.17 | -91.30 | 16 to 27 |
| ff, 1 | 16, 24, 20, 18, 17 | 17 | 4.31 | -100.65 | 14 to 20 |
| ff, 2 | 16, 24, 20, 18, 19 | 19 | 2.57 | -93.46 | 14 to 20 |

Each final code lies inside this bench's spread at its corner (clean-clone CI of commit 69decee). With `--search`, `--planted-mismatch 0.1` adds a bench
current source beside the pump's source (DR-1), and `--trim-tied CODE --cycles K` runs without
the logic.

### Logic bench (`benches/logic.py`, bench logic)

The logic bench compiles the model, the logic and tb/logic_tb.sv once, writes its band tables
from formulas (typed-in, not measurements), runs each case in Icarus and reads one verdict a
case. It then runs the Icarus reset test (`benches/logic_reset.py`, tb/reset_tb.sv), which fails
on any unknown output. Every case also checks the model's assertions and that every code changes
within 1 ns after a reference falling edge while the reference runs. A case that crashes or
prints no verdict, or a missing tool, stops the bench with exit 1.

| case | what | result (model, typed-in tt tables) |
|---|---|---|
| cold_n10 / n13 / n16 | cold start, lock within 20 us and held, no band fail | pass: 11.57 / 11.89 / 12.21 us |
| n_change_13_16 | NDIV = 16 written at 15 us while locked | pass: relock at 23.05 us |
| ref_loss | reference stopped 15 to 17 us | pass: lock cleared at the 13th fb edge, pre held, sticky bits set, relock 25.05 us |
| acquire_n10_late | start in acquire at the lock point, fb 7.5 ns late | pass: lock 2.13 us, pre never high, band held |
| acquire_n16_early | start in acquire at the lock point, fb 7.5 ns early | pass: lock 1.81 us, pre never high, band held |
| dead_ring | ring stopped below 0.42 V, start in acquire from 0.35 V | pass: pre pulsed, lock 3.27 us |
| overlap_5pct | 5 % overlap, target between band 6 f(vhi) and band 7 f(vmid) | pass: band 7, lock 12.21 us, no band fail |
| slow_on_clamp | band 6 0.3 % slow on the clamp (60 ps a cycle) | pass: never locked in band 6, stepped to band 5, lock 19.25 us |
| band_fail | N = 16 above every band | pass: band fail, pre held, never locked |
| trim_fail | trim strap 31, source -40 % | pass: trim fail, trim 31 |
| trim_plus10 | source +10 %, trim on | pass: 16 -> 9 (null 9.5), phase error falls each step |
| trim_minus10 | source -10 %, trim on | pass: 16 -> 23 (null 22.5), phase error falls each step |

Run: `signoff sim signoff/pll.toml logic` (failures = 0, unknown_outputs = 0, 53 s), with the
trim waits then at 128 and 32 cycles. The waits were then cut to the present 64 and 16 cycles,
and a later run of `python3 benches/logic.py` passed every case with them (its figures are not
copied here). The fault `logic_trim_direction`
(tests/faults/logic_trim_direction.patch) turns the trim's step round, and on a patched copy the
bench gave failures = 2 (trim_plus10 walked 16 -> 27, trim_minus10 16 -> 5).

### Crossings (`crossings/pll.toml`)

The specification's ranges allow corners that the three sign-off corners do not hold. You run
each block's shortest bench once at these crossings, outside CI, and keep the results. The
configuration lives in crossings/ because CI runs every configuration in signoff/. It includes
signoff/pll.toml and adds four corners.

| corner | devices | vdd | temp | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_rc_low | ss | 1.71 V | 125 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |

Run one bench at one crossing at a time, for example `signoff sim -j 1 crossings/pll.toml div
--corner ff_hot_low --out build/crossings/div_ff_hot_low`. Give the osc bench the crossing's
temperature again with `--at temp=125` (or -40), and the buffer `--samples 0` for one run at
nominal device values.

| block | bench | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ring | core | 1477.8 MHz | 1153.8 MHz | 1055.3 MHz | 1931.0 MHz |
| ring | osc | every row met once the divider's flops start set (X-1); fmin 235.8, fmax 1482.4 MHz, overlap 22.7 % | every row met; fmin 302.2, fmax 1152.9 MHz, overlap 10.98 % | not run | not run |
| bias | vmid | drop 3.03 mV, Iu 1.318 uA | drop 6.26 mV, Iu 1.547 uA | drop 4.08 mV, Iu 1.621 uA | drop 2.71 mV, Iu 1.409 uA |
| pump | trim | met, spe_t16 -2.8 ps | met, +6.0 ps | met, +2.8 ps | met, +11.8 ps |
| pfd, arb | pfdarb | met; offset 12.45 ps, pherr +1140/-1159 ps | met; offset 27.13 ps | met; offset 19.46 ps | met; min pulse 164.1 ps |
| buf | buffer (nominal) | 49.13 % | 49.74 % | 50.29 % | 49.58 % |
| div | div | errors 0 (clamp case only, earlier bench) | errors 0 (both cases) | errors 0 in every case with the loads locked to fb (D-13; the unlocked bench gave errors 1 in the fast case, D-9) | errors 0 (both cases) |

All figures are schematic. The model bench's crossings (bandwidth over temperature, R3-2) are
in the design review table.
