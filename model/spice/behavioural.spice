* Behavioural stand-ins for the PLL's leaf cells

* They hold ideal sources, XSPICE gates and B-sources, and are never part of the IP's
* netlist. The loop bench's settling run uses the ring, buffer and divider stand-ins, fitted
* at its corner; benches/loop.py --whole --behavioural swaps any of them in. Each subcircuit
* has the ports of the cell it stands for, in the same order; its name ends in _beh.

* The ring's phase, in ring cycles, for the divider stand-in
.global beh_phase

.model beh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.model beh_dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_one d_pullup
.model beh_and_delay d_and(rise_delay=200e-12 fall_delay=50e-12)

* Ring: a quadrature oscillator whose frequency is
*   f = f0 / (1 + kc*code) * exp(s*(vctl - vm)),
* the form of the band plan (capacitance per code step) and of the fractional
* gain s = dln f/dvctl. x and y are the two stages (y lags x by a quarter period).
* With wave=0 the stages rest at x = 1, y = 0 and only beh_phase runs. Use it when
* the divider stand-in counts the phase, so that no node moves at the ring's rate and
* the time step can follow the other blocks' edges.
.subckt ring_beh vctl b0 b1 b2 b3 o1p o1n o2p o2n vdd vss f0=1.04e9 kc=0.1 s=-0.5 vm=0.55 vcm=1.2 va=0.5 wave=1
Bcode code 0 V = (0.5+0.5*tanh(20*(v(b0,vss)-0.9))) + 2*(0.5+0.5*tanh(20*(v(b1,vss)-0.9)))
+ + 4*(0.5+0.5*tanh(20*(v(b2,vss)-0.9))) + 8*(0.5+0.5*tanh(20*(v(b3,vss)-0.9)))
Bw w 0 V = 6.283185307*f0/(1+kc*v(code))*exp(s*(v(vctl,vss)-vm))
* C dx/dt = C*(-w*y + a*x*(1 - x^2 - y^2)): the amplitude settles at 1 in about 10 ns
Bx 0 x I = 1e-9*(wave*(-v(w)*v(y) + 1e8*v(x)*(1-v(x)*v(x)-v(y)*v(y))) - (1-wave)*1e8*(v(x)-1))
By 0 y I = 1e-9*(wave*(v(w)*v(x) + 1e8*v(y)*(1-v(x)*v(x)-v(y)*v(y))) - (1-wave)*1e8*v(y))
Cx x 0 1e-9
Cy y 0 1e-9
* a short kick starts it from the symmetric point
Ikick 0 x pulse(0 {1e-9*wave} 0 10p 10p 100p 1)
* Integrate w/2pi into beh_phase (ring cycles) from t = 0
* An XSPICE counter on the buffer's edges would put fb on the time step's grid (30 ps).
Bphase 0 beh_phase I = 1e-9*u(time-1e-15)*v(w)/6.283185307
Cphase beh_phase 0 1e-9
Rphase beh_phase 0 1e15
B1p o1p vss V = vcm + va*tanh(2*v(x))
B1n o1n vss V = vcm - va*tanh(2*v(x))
B2p o2p vss V = vcm + va*tanh(2*v(y))
B2n o2n vss V = vcm - va*tanh(2*v(y))
.ends

* Output buffer: an ideal comparator with finite edges.
.subckt buf_beh ip in ibuf out outd vdd vss
Bo o0 vss V = v(vdd,vss)*0.5*(1+tanh(40*(v(ip)-v(in))))
Ro o0 out 200
Rd o0 outd 200
Cl1 out vss 20f
Cl2 outd vss 20f
.ends

* Divider: fb low while rstb is low; from rstb's rise, fb rises each n ring cycles of
* beh_phase (the first after n/2), with 50 % duty and 60 ps edges (10 to 90 %). Its clk and
* code pins are not read.
.subckt div_beh clk n0 n1 n2 n3 n4 rstb out vdd vss n=13
* Track beh_phase in ph0 while rstb is low (1 ns lag), and hold it from rstb's rise
Btrack 0 ph0 I = (v(beh_phase)-v(ph0))*(1-u(v(rstb,vss)-0.9))
Cph0 ph0 0 1e-9
Rph0 ph0 0 1e15
Bo o0 vss V = u(v(rstb,vss)-0.9)*v(vdd,vss)*0.5*(1-tanh(150*sin(6.283185307*(v(beh_phase)-v(ph0))/n)))
Ro o0 out 200
Co out vss 20f
.ends

* PFD: two resettable flops, reset by their AND after 200 ps.
.subckt pfd_beh ref fb up upb dn dnb vdd vss
ain [ref fb] [dref dfb] beh_adc
aone one beh_one
aup one dref NULL drst dup dupb beh_dff
adn one dfb NULL drst ddn ddnb beh_dff
arst [dup ddn] drst beh_and_delay
aout [dup dupb ddn ddnb] [up upb dn dnb] beh_dac
.ends

* Pump: ideal currents, Icp = N*iu0, source trimmed by (1 + (t - 16)/64),
* pre ties vctl to vmid through 300 ohm, clamp at vlo through 1 kohm.
.subckt cp_beh inc incb dec decb n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 pre vmid iu vctl vdd vss iu0=1.75u vlo=0.3
Bn nn 0 V = 1*(v(n0,vss)>0.9) + 2*(v(n1,vss)>0.9) + 4*(v(n2,vss)>0.9) + 8*(v(n3,vss)>0.9) + 16*(v(n4,vss)>0.9)
Bt tt 0 V = 1*(v(t0,vss)>0.9) + 2*(v(t1,vss)>0.9) + 4*(v(t2,vss)>0.9) + 8*(v(t3,vss)>0.9) + 16*(v(t4,vss)>0.9)
Bp pp 0 V = 0.5+0.5*tanh(20*(v(pre,vss)-0.9))
Bsrc vss vctl I = iu0*v(nn)*(1+(v(tt)-16)/64)*(0.5+0.5*tanh(20*(v(inc,vss)-0.9)))*(1-v(pp))
Bsnk vctl vss I = iu0*v(nn)*(0.5+0.5*tanh(20*(v(dec,vss)-0.9)))*(1-v(pp))
Bpre vctl vss I = (v(vctl)-v(vmid))/300*v(pp)
Bclamp vss vctl I = max(vlo-v(vctl,vss),0)/1k
Riu iu vss 400k
.ends

* Filter: ideal R and C of the same values as the cell.
.subckt lpf_beh vctl vdd vss
R1 vctl nz 13.5k
C1 nz vdd 47p
C2 vctl vdd 1.9p
.ends

* Bias: ideal sources; the scale pins are not read.
.subckt bias_beh en sc0 sc1 sc2 sc3 iu ibuf vmid vdd vss
Iiu vdd iu 1.75u
Vbuf ibuf vss 0.6
Vmid vmid vss 0.55
.ends

* Arbiter: an ideal flop sampling fb at ref.
.subckt arb_beh clk d q vdd vss
ain [clk d] [dclk dd] beh_adc
aff dd dclk NULL NULL dq dqb beh_dff
aout [dq] [q] beh_dac
.ends
