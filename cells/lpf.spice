* lpf: passive second-order loop filter, returned to vdd.
* vctl -- R -- nz -- C1 -- vdd, and C2 from vctl to vdd.
* Returned to vdd because the ring's loads are PMOS with their sources on vdd:
* supply noise then moves vctl and the loads' sources together.
* Values: the loop design in the architecture's section 2 (R about 13.5 kohm,
* C1 about 47 pF, C2 about C1/25), checked against the measured oscillator gain
* by the loop bench.
.subckt lpf vctl vdd vss
* R = 13.5 kohm at tt: res_high_po 0.69 um wide (wider than the 0.35 um part for
* matching and less contact share), 27.6 um long; tracks the bias block's Rb.
XR1 vctl nz vss sky130_fd_pr__res_high_po_0p69 l=27.6
* C1 = 47 pF: 26 MIM units of 30 x 30 um (the largest unit side kept at 30 um).
XC1 nz vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=26
* C2 = 1.9 pF = C1/25: filters the pump's reset-pulse ripple (reference spur).
XC2 vctl vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends
