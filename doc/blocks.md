# Blocks, ports and polarity

One cell a file in `cells/`, hand-written SPICE; `cells/pll.spice` wires them (it is
not a listed cell). Ports are those of the architecture's section 3 unless a row
below says what changed and why.

| cell | ports (SPICE order) | what the ports carry |
|---|---|---|
| ring | vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss | two-stage differential ring, no tail source; b[3:0] band code, binary capacitor weights, 1 = capacitor in, code 0 fastest; raising vctl slows it |
| bias | en iu ibuf vmid vdd vss | en high = on; iu sources Iu into the pump's diode; ibuf is a gate voltage (see below); vmid buffered mid-window voltage |
| pfd | ref fb up upb dn dnb vdd vss | tri-state PFD, up on ref, dn on fb |
| cp | inc incb dec decb n0..n4 t0..t4 pre vmid iu vctl vdd vss | inc sources into vctl, dec sinks; Icp = N·Iu; t trims the source |
| lpf | vctl vdd vss | R + C1 in series, C2 in shunt, both to vdd |
| div | clk n0..n4 rstb out vdd vss | TSPC ÷N, N = 10..16 |
| buf | ip in ibuf out outd vdd vss | CML-to-CMOS; out to the converter (200 fF), outd to the divider |
| arb | clk d q vdd vss | sense-amplifier flop; q = 1 when fb led ref |

## Changed or defined ports

- **bias.ibuf, buf.ibuf**: the plan names a current; here `ibuf` is the gate voltage of
  an NMOS diode inside the bias block that carries the buffers' reference current, and
  each buffer's tail mirrors it. Reason: two buffers share the line, and a gate
  voltage splits no current between them (two diodes on one current line would
  share it by their mismatch).
- **bias.iu**: a current that the bias block sources into the pump's own
  diode-connected NMOS, so the pump's mirror sits next to its devices.
- **pll top**: ports `ref en rstb b0..b3 n0..n4 t0..t4 pre clk_out fb early vdd vss`.
  The code inputs are tied to the rails in the benches for now; with the logic they
  arrive through kit buffer cells. The dummy buffer's outputs (`clk_q`, `outdq`) stay
  inside (later the quadrature output).

## Interface conditions

- **div.n[4:0]**: stable from 1 ns before to 1 ns after `out` rises, where the divider loads
  a new N (the logic changes codes on the reference's falling edge, half a period away).
  `rstb` is synchronous and must stay low for at least 10 ns.
- **cp.iu**: the pump's diode holds iu near 0.72 V (tt); the bias block's output keeps its
  current within 1.5 % up to about 1.04 V.
- **pfd outputs**: each drives one steering transmission gate of the pump.

## Polarity (DR-1)

Raising vctl weakens the triode loads and slows the ring: Kvco < 0. Every sign in
the cells, benches and (later) the model follows this one table.

| event | PFD | pump | vctl | ring | arbiter q | trim step |
|---|---|---|---|---|---|---|
| ref leads (ring slow) | up wider | sink (`dec`) | falls | faster | 0 | — |
| fb leads (ring fast) | dn wider | source (`inc`) | rises | slower | 1 | — |
| locked, fb leads by Δ | dn = t_rst + Δ | source weaker than sink | — | — | 1 | raise the up (source) current |
| locked, ref leads by Δ | up = t_rst + Δ | source stronger | — | — | 0 | lower the up current |

In `cells/pll.spice` the PFD's `dn` drives the pump's `inc` and `up` drives `dec`.
The "up current" of the specification is the source current, which carries the trim.
Phase error in every bench is t(fb edge) - t(ref edge): positive when fb lags.
