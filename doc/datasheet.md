# Sampling-clock PLL, SKY130: datasheet

The PLL turns a 50 MHz reference into the sampling clock of a 1.8 V SKY130 data converter, 650 MHz
nominal and programmable from 500 to 800 MHz in 50 MHz steps (N = 10 to 16). It is an integer-N
charge-pump loop around a two-stage differential ring with no tail source, tuned by the PMOS
triode loads of its cells on the control voltage vctl and banded by 16 codes of switched MIM
capacitors. Kvco is negative: a higher vctl slows the ring. The pump's current is N times a unit
current Iu, so the loop bandwidth stays nearly constant over N, and its up (source) current
carries a 5-bit trim that a bang-bang arbiter and the control logic set after lock. The control
logic `pll_ctrl` runs at the reference. It starts the loop, searches the band by counting the
divider's output, trims the pump, reports lock and its loss, and watches for a lost reference.

```
 ref 50 MHz ──┬──────────────► PFD ──up/dn──► CP ──vctl──┬── LPF (R, C1, C2 to vdd)
              │                 ▲  │       Icp = N·Iu    │
              │                 │  pherr   up trim t[4:0]│
              │                 │          pre: vctl=vmid└──► RING ──o1p/o1n──► BUF ──► clk_out
              │                 │          clamps            b[3:0]   o2p/o2n──► BUF (dummy)
              │                fb ◄──────── DIV ÷N (TSPC) ◄───────────── outd ──┘
              └──► ARB (samples fb at ref) ── early
 BIAS: Iu (= Vr/Rb, res_high_po), ibuf, vmid (buffered)
 LOGIC pll_ctrl (clocked by ref; fb, pherr, early in): sequencer, band search, lock,
       trim, reference watchdog, registers ──► b[3:0], n[4:0], t[4:0], pre, en, rstb
       (through one kit buffer cell each)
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

The corners of the sign-off are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistance and
capacitance) and ff (1.89 V, -40 C, low resistance and capacitance). The oscillator rows also hold
both temperature ends of each corner.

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
top through one kit buffer each, and reads the divider output fb, the PFD's phase flag pherr and
the arbiter's decision early.

## Registers

| address | name | bits | access | meaning |
|---|---|---|---|---|
| 0 | CTRL | [0] enable [1] start [2] start_in_acquire [3] trim_en [4] band_ovr [5] trim_ovr | read/write | reset value cfg_mode, overrides 0 |
| 1 | NDIV | [4:0] N | read/write | 10 to 16; another value sets the error bit and changes nothing; a new N restarts at band search |
| 2 | BAND | [3:0] | write preset, read code | with band_ovr the band follows the preset, with no search |
| 3 | TRIM | [4:0] | write preset, read code | every start begins the trim at the preset; with trim_ovr the trim follows the preset |
| 4 | STATUS | [0] lock [1] loss of lock [2] reference lost [3] cal done [4] band fail [5] trim fail [6] busy [7] register error | read, write 1 to clear [1] [2] [7] | an event in the same cycle wins over the clear |
| 5 | COUNT | [7:0] | read | divider count of the last search or lock window |
| 6 | ICPSCALE | [3:0] | read/write | reserved pump-current scale, reset 0, no effect yet |
| 7 to 15 | reserved | | | a write sets the error bit and changes nothing |

You bring the PLL up by writing N to NDIV, setting enable and start in CTRL, and polling STATUS
until lock is set. The logic then searches the band, locks, and trims the pump. The C driver in
`sw/` does this against the loop model (see "C bring-up" in the block guide).

## Characteristics

Every row of the specification (configuration pll) and of the drawn ring core's own
configuration (ring), with its limit and the worst figure over the corners, temperatures and
mismatch samples that the row holds. Source: schematic = transistors with junction areas;
extracted = a drawn cell's extracted netlist (capacitance only), named where the bench's other
cells are schematics; model = the loop model and budget fed by that corner's block simulations.
Random jitter and phase noise are estimates from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in transient.

<!-- rows: generated by scripts/datasheet.py -->

Not generated yet: no whole sign-off run of the extracted ring core has passed (see Open items in signoff/pending).

<!-- rows: end -->

## Open items

Rows not yet met and parts not yet built stay in this list until they are done.

<!-- pending: generated by scripts/datasheet.py -->
<!-- pending: end -->

## Plots

![Ring tuning curves, extracted core](img/tuning_tt.png)

![Lock transient at tt: settling run, ten transistor cycles and the loop model](img/lock_tt.png)

![Phase noise by source at tt (model)](img/phase_noise_tt.png)

![Ring core layout](img/layout_ring.png)
