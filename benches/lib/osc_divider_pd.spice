.subckt osc_divider_pd vctrl fb vdd vss f0=16e9 v0=0.6 kvco=600e6 ratio=32 fref=500e6 tref=1e-9
+ tdiv=0 cvar=1f tstep=1 step=0

* excess feedback phase in cycles
bphase vss theta i=(f0 + kvco*(v(vctrl) - v0))/ratio - fref
cphase theta vss 1
rphase theta vss 1e12

* phase step of step cycles, spread over 100 ps
istep vss theta pulse(0 {step/100p} {tstep} 1p 1p {100p - 1p} 1)

* varactor load on the control pin
cvar vctrl vss {cvar}

* the divider delay as a first-order all-pass on the phase, 2 v(lag) - v(theta)
ebuffer thetab vss theta vss 1
rlag thetab lag 1k
clag lag vss {max(tdiv, 1p)/2/1k}

* feedback clock with about 30 ps edges, rising where fref*(time - tdiv - tref) + the delayed phase is whole
bedge edge vss v=0.5*v(vdd)*(1 + tanh(25*sin(2*3.141592653589793*(fref*(time - tdiv - tref)
+ + 2*v(lag) - v(theta)))))
rdrive edge drive 200
xbuf fb drive vdd vss sg13g2_buf_2
.ends osc_divider_pd
