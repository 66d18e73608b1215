NAKAR oscillator frequency against tail current, every trim code in one transient at one tail setting

.include header.spice
.include cells.spice
.include fi_core.spice
.include fi_sources.spice

* supplies, and the bandgap for the varactor bias's ptat current
vvddh vddh 0 {vddh}
xbg vddh vbg ibias iptat 0 bandgap
rbias vdd ibias 20k
vvdda vdda_pin 0 2.5
rvdda vdda_pin vdda 0.1
vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd 0.1

* band, tail select and control voltage, held for the whole run
* tsel 01 selects the I1 group, which the script resizes to the tail setting of the run
vb0 b0 0 {vdd*bit(band, 0)}
vb1 b1 0 {vdd*bit(band, 1)}
vb2 b2 0 {vdd*bit(band, 2)}
vb3 b3 0 {vdd*bit(band, 3)}
vb4 b4 0 {vdd*bit(band, 4)}
vt0 t0 0 {vdd}
vt1 t1 0 0
vctrl vctrl_src 0 {vctrl}

* codes behind the logic's output resistance, control voltage behind 50 ohm
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
rb4 b4 band4 1k
rc0 c0 cs0 1k
rc1 c1 cs1 1k
rc2 c2 cs2 1k
rc3 c3 cs3 1k
rc4 c4 cs4 1k
rt0 t0 tsel0 1k
rt1 t1 tsel1 1k
rctrl vctrl_src vctrl 50

xvco tankp tankn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 0 gate_pre iptat vdda vdd 0 vco
rgate_pre 0 gate_pre 1k
xbuf tankp tankn bufp bufn vdda 0 vco_buf
xdiv bufp bufn divp divn vdda 0 cml_div2 itail=4m
xout bufp bufn outp outn vdda 0 out_buf

* serializer clock load
cloadp outp load_bias 50f
cloadn outn load_bias 50f
rloadp outp load_bias 10k
rloadn outn load_bias 10k
vload load_bias 0 0.6

.ic v(tankp)=2.45 v(tankn)=2.55
* a noiseless run holds the divider latches balanced, so the master node gets a 3 fc kick
ikick xdiv.mp 0 pulse(0 100u 0 10p 10p 20p 1)
.options method=trap maxord=2 reltol=1e-4
.tran {tstep} {tstop} 0 {tstep}

.include fi_control.spice
.end
