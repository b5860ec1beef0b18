# Design review table

The findings of the design review of the architecture plan (DR-1 to DR-12) and of the
second review of the plan (R2-1, R2-2), each with the test or run that covers it, its
result and the run that made it. Figures are from the schematic (transistors, with
junction areas and estimated wire loads) unless marked model; no layout exists yet.
"Open" names the part a finding waits for.

| id | finding | test or run | result | run |
|---|---|---|---|---|
| DR-1 | Trim steps the wrong way (Kvco < 0 puts dn on the source) | Polarity table in `doc/blocks.md`, wired so in `cells/pll.spice` (dn → inc, up → dec). Trim bench: source current against trim code, and the zero-charge phase (t_fb - t_ref) of PFD + pump + filter at trim 8, 16, 24 | Source current rises with the code: 17.11 / 19.95 / 22.78 / 25.61 / 28.09 uA at codes 0 / 8 / 16 / 24 / 31 (N = 13, sink 22.75 uA), 1.55 % a step. Zero-charge phase -56.8 / +2.7 / +57.9 ps at 8 / 16 / 24 (tt), -80.1 / +3.7 / +83.2 ps (ss), -35.7 / +7.1 / +42.1 ps (ff): a stronger source balances with fb later, so "fb leads → raise the source current" moves toward the null, as the table says; `trim_direction_ok = 1` at each corner. **Open**: the planted ±10 % mismatch with the trim walking to the null needs the logic's trim (logic part) | `signoff sim signoff/pll.toml trim --corner tt` (and ss, ff); held since as the project's row trim_direction in every `signoff run` (met at tt, ss, ff in `.ci/run`) |
| DR-2 | Bandwidth designed as crossover | **Open**: budget/loop.py and its textbook test wait for the budget part | — | — |
| DR-3 | vctl can leave the window; a dead ring is a stable trap | osc bench sweeps vctl 0 to vdd in bands 0 and 15 at every corner and both temperature ends; pump clamp at Vlo; divider counted at the clamp | The ring oscillates with full swing over 0..vdd in bands 0 and 15 at every point, except band 15 at ff, 125 C, from 0.1 V. The pump's low clamp sources 28 uA at 0.300 V (tt), 0.280 V (ss), 0.330 V (ff). Divider at the clamp in band 0 (row divider_speed, ring-driven, all N = 10..16 with N changes): 0 miscounted periods at tt (1.55 GHz) and ss (1.12 GHz); at ff (2.06 GHz) one period straddling an N change counted neither N (listed miss, D-6). The osc bench's own divider check, with the divider's slow-clock fault (D-5) mended, counts right in band 0 at Vlo and Vhi and band 15 at Vhi at every point. **Open**: the loop released with fb lagging 0.9 of a period at N = 16 (model, then transistors) | `.ci/run` (benches osc and div); pump clamp from scratch DC runs of the cell |
| DR-4 | Band search at vmid with thin overlap ends in an unreachable band | osc bench overlap between adjacent bands across 500..800 MHz | Least overlap 28.0 / 12.2 % (tt -40 / 125 C), 22.7 / 18.5 % (ss), 25.9 / 7.3 % (ff): the 5 % limit met everywhere, the 20 % design target missed at 125 C. **Open**: the logic's neighbour count and the 5 %-overlap band-table cases wait for the logic and model | `signoff sim signoff/pll.toml osc --corner tt` (ss, ff) |
| DR-5 | Range target cannot absorb extraction | osc bench at every corner and both temperature ends | fmax (band 0 at Vlo) 1053 MHz at ss, 125 C (target ≥ 1.0 GHz met); fmin (band 15 at Vhi) 410 MHz at ff, -40 C (target ≤ 400 MHz missed by 10 MHz; limit 500 met). **Open**: the extracted-to-schematic ratio waits for the layout | `signoff sim signoff/pll.toml osc --corner ss` and `--corner ff` |
| DR-6 | Oscillator gain varies across the window | osc bench prints s at Vlo, vmid, Vhi for every band | Within one corner and temperature, s at vmid varies ±5 % over the bands that reach 500..800 MHz; across corners it runs from -0.28 /V (ff, 125 C) to -0.66 /V (tt, -40 C), so ±15 % of one nominal is not met across corners. **Open**: the model bench must evaluate each N at its lock point with its local slope (model part) | `signoff sim signoff/pll.toml osc --corner tt` (ss, ff) |
| DR-7 | Transistor loop cannot start from preset codes | The loop bench starts from preset codes (band picked by measuring the ring at vmid, N = 13, trim 16) and a preset vctl at the lock point with pre = 0 tied, the reference 1.2 ns ahead of fb; **open**: start-in-acquire in the logic, and the logic in the loop | Locked at tt, ss and ff: final phase error -19.5 / -21.7 / -0.3 ps, settled (every later 10-cycle window passing) at 0.86 / 0.54 / 1.18 us of the 1.6 us run | `.ci/run` on a clean clone (bench loop) |
| DR-8 | Lock by count alone passes a slipping loop | The loop bench's `locked` needs equal counts, every \|phase error\| < 0.5 ns and < 20 ps drift over 10 cycles (`benches/measure.py` lock_state, tested with a slipping and a drifting case). **Open**: the logic's lock detector and its model cases | — | `make test` |
| DR-9 | Reference loss goes unseen | Transistor run of the whole loop (every block on transistors) at tt: locked start as the loop bench, the reference stops low after 5 cycles, 2.5 us in all | The ring runs on: 96 fb edges after the loss, fb at 38.5 MHz (ring 500 MHz, slowest edge of band 5) at the end; the pump (dn held high) drives vctl to its high clamp, 1.248 V, and no further. The pump's high clamp holds 1.26 V (tt), 1.20 V (ss), 1.32 V (ff) in scratch runs of pump and filter, and the osc sweep shows the ring oscillating up to vctl = vdd. **Open**: the same run at ss and ff, and the fb-domain watchdog (logic part) | `benches/loop.py --ref-stop 5 --tstop 2.5e-6` at tt (design run, 1285 s) |
| DR-10 | Power-up leaves C1 unprecharged | vmid bench: vmid against ±120 uA, and C1's settling from vdd through the pre gate | vmid moves 3.00 / 4.22 / 2.28 mV (tt / ss / ff) against ±120 uA. C1 reaches vmid within 20 mV in 2.72 / 3.54 / 2.08 us: longer than the plan's 128-cycle (2.56 us) bias wait at ss and tt; the logic's bias wait must be at least 200 cycles (logic part). **Open**: the power-up run with a 10 us supply ramp (make target, with the logic) | `signoff sim signoff/pll.toml vmid --corner tt` (ss, ff); held since as the project's row vmid_regulation (worst 4.22 mV at ss in `.ci/run`) |
| DR-11 | CI budget leaves no room on two cores | CI prints each bench's time (`scripts/bench_times.py`) | On 8 cores the whole `signoff run` took 1393 s (23 min) and `.ci/run` about 24 min; 5434 s of command-bench runs in all (91 core-minutes, within the plan's 150). Per run: loop 565 s (tt), 489 s (ss), 1013 s (ff), against the plan's 6 min a corner: missed at every corner; osc 176..342 s a point (plan 4 min: missed at tt -40 C and ss -40 C); div 260..269 s; buffer 17..47 s a mismatch sample; trim 63..68 s; vmid 7 s; pfdarb not timed (a plain deck). **Open**: the recorded timing of the whole run on two cores, and the loop bench's time | `.ci/run` on a clean clone (2026-12-21) |
| DR-12 | Codes change as the pump pulses | **Open**: the model's assertion waits for the model | — | — |
| R2-1 | Reference stops: the ring latches before the watchdog trips, lock stays high | As DR-9: the ring oscillates with vctl at vdd in every band checked (a diode-connected fixed load beside each triode load), the pump's high clamp stops vctl at about 1.26 V, and the whole transistor loop with the reference stopped ran on (fb at 38.5 MHz after 2.4 us); so fb keeps running and a watchdog counting fb edges can trip. **Not built yet**: the watchdog (trip after about 10 fb edges without a reference edge, forcing pre and clearing lock asynchronously) and its reference-loss case in the logic bench, listed as `ref-loss-watchdog` | transistor part fixed | osc sweep; `benches/loop.py --ref-stop 5 --tstop 2.5e-6` at tt |
| R2-2 | The drawn ring core has no configuration that checks DRC, LVS or its extraction | **Not built yet**: the layout; when it is drawn it gets a configuration of kind analog with its layout, schematic and layout fault, and the osc, model and loop benches take its extracted netlist. Listed as `layout-configuration` | — | — |
