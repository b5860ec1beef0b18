# Arovel sampling-clock PLL, SKY130

The sampling-clock PLL of a 1.8 V SKY130 data converter: an integer-N charge-pump
loop that multiplies a 50 MHz reference to 500..800 MHz (N = 10..16, 650 MHz
nominal), around a two-stage differential ring with no tail source, tuned by the
PMOS triode loads of its cells and banded by switched MIM capacitors, with a
current-steering pump whose current is proportional to N and whose up (source)
current carries a trim, a tri-state PFD, a passive second-order filter, a TSPC
divider, a bias block, a CML-to-CMOS output buffer and a bang-bang arbiter for the
trim. Every block is hand-written SPICE on the kit's devices (`cells/`); the loop is
simulated whole, on transistors, in ngspice. This version is the first closed loop:
the logic, the loop model, the phase-noise budget and the layout come next (see the
pending list).

```
 ref 50 MHz ──┬──────────────► PFD ──up/dn──► CP ──vctl──┬── LPF (R, C1, C2 to vdd)
              │                 ▲          Icp = N·Iu    │
              │                 │          up trim t[4:0]│
              │                 │          pre: vctl=vmid└──► RING ──o1p/o1n──► BUF ──► clk_out
              │                 │          clamp at Vlo        b[3:0]   o2p/o2n──► BUF (dummy)
              │                fb ◄──────── DIV ÷N (TSPC) ◄───────────── outd ──┘
              └──► ARB (samples fb at ref) ── early
 BIAS: Iu (= Vr/Rb, res_high_po), ibuf, vmid (buffered)
 codes b[3:0], n[4:0], t[4:0], pre, en, rstb: static in this version (logic to come)
```

## Results

RESULTS-TABLE

## Commands

The main job, the whole transistor loop at the typical corner (prints `locked`,
`power_mw` and the phase error, writes `docs/img/lock_tt.png`):

    make lock

The tests (the project's own measurement code):

    make test

Sign-off of every configuration in `signoff/` (as CI runs it, minutes on 8 cores):

    make signoff

The project needs the machine's `signoff` command (sign-off of the specification's
rows), ngspice 45, Python 3 with the packages in `requirements.txt`, and SKY130 under
`$PDK_ROOT`. `signoff run` ends in one line; only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

## Layout of the project

- `cells/`: one block a file; `cells/pll.spice` wires them.
- `benches/`: sign-off benches (command benches in Python that write and run ngspice
  decks; `pfd_arb.sp` a plain deck), and `measure.py`, the project's measurements.
- `model/spice/`: behavioural stand-ins of the cells, used only to close the loop
  before the transistors and to swap them in one at a time.
- `signoff/`: the configuration, the specification's limits (a copy of the locked
  file) and the pending list.
- `docs/`: blocks and polarity (`blocks.md`), the design review (`review.md`),
  design failures (`failures.md`), plots (`img/`).
- `scripts/`: plot generators and CI's bench-time report.
- `tests/`: tests of the project's own code; `tests/cases/` its inputs.
