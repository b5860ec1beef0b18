* Pump bench oscillator and divider

* Bench element: it stands in for the ring and the divider's counter in
* benches/pump.py only, and never enters the IP's netlist.

.subckt pump_bench_vco vctl s vdd vss f0=650e6 kvco=-389e6 v0=0.6 n=13 fref=50e6 edge=0.007

* integrate the feedback phase against the reference count
* th is the feedback phase in cycles less fref*time, so it stays near zero in lock and the
* integrator keeps full accuracy over a long run (a phase of hundreds of cycles would not).
Bth vss th I = 1e-12*((f0 + kvco*(v(vctl,vss) - v0))/n - fref)
Cth th vss 1e-12

* drive the counter's slave node: s falls as the phase passes a whole cycle
* edge sets the slope: about 60 ps from 10 to 90 %, as the J1 flop's transmission gate gives.
Bs sr vss V = v(vdd,vss)*0.5*(1 - tanh(sin(6.283185307*(fref*time + v(th)))/edge))

* smooth the edge through 20 ps of RC
* The capacitor's truncation error makes ngspice place time points on the edge. Without it a
* 200 ps step landed anywhere on the B-source's edge and moved fb by up to 10 ps a cycle.
Rs sr s 1k
Cs s vss 20f
.ends pump_bench_vco
