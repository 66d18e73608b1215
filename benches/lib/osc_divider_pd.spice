* phase-domain oscillator and divide-by-32 for the settling run, fitted to the oscillator at the corner
.subckt osc_divider_pd vctrl fb vdd vss f0=16e9 v0=0.6 kvco=600e6 ratio=32 fref=500e6 tref=1e-9

* excess feedback phase in cycles
bphase vss theta i=(f0 + kvco*(v(vctrl) - v0))/ratio - fref
cphase theta vss 1
rphase theta vss 1e12

* feedback clock with about 30 ps edges, rising where fref*(time - tref) + theta is whole
bedge edge vss v=0.5*v(vdd)*(1 + tanh(25*sin(2*3.141592653589793*(fref*(time - tref) + v(theta)))))
rdrive edge drive 200
xbuf fb drive vdd vss sg13g2_buf_2
.ends osc_divider_pd
