* Loop filter
.subckt lpf vctl vdd vss

* R in series with C1, C2 in shunt, both to vdd
* Return the filter to vdd, because the ring's PMOS loads have their sources on vdd and supply noise then moves vctl with them.
XR1 vctl nz vss sky130_fd_pr__res_high_po_0p69 l=30.9 $ R = 15.1 kohm at tt: sets the bandwidth with the PFD's charge gain, checked by the model bench; 0.69 um wide for matching, tracks the bias block's Rb
XC1 nz vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=26 $ C1 = 47 pF: 26 units of 30 x 30 um, the largest unit kept at 30 um a side
XC2 vctl vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ C2 = 1.9 pF = C1/25: filters the pump's reset-pulse ripple
.ends
