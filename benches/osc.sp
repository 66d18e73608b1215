NAKAR oscillator with stepped codes and control voltage, on the regulator, with its real loads

.include header.spice
.include cells.spice
.include osc_sources.spice
.include osc_params.spice

vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh 0.1
vvdd vdd 0 {vdd}

* regulator
xbg vddh vbg ibias 0 bandgap
xldo vddh vbg vdda 0 ldo
rbias vdd ibias_load 20k
rbias_sink ibias_load ibias 1k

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

xvco tankp tankn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 vdda vdd 0 vco
xbuf tankp tankn bufp bufn vdda 0 vco_buf
xdiv bufp bufn divp divn vdda 0 cml_div2 itail=4m
xdiv2 divp divn div2p div2n vdda 0 cml_div2 itail=2.5m
xout bufp bufn outp outn vdda 0 out_buf

* serializer clock load
cloadp outp load_bias 50f
cloadn outn load_bias 50f
rloadp outp load_bias 10k
rloadn outn load_bias 10k
vload load_bias 0 0.6

* a small imbalance on the bases starts the oscillator, and leaves the supply to the regulator
* the regulator held at its own operating point, which a large deck can miss
.ic v(xvco.xcore.basep)=1.71 v(xvco.xcore.basen)=1.69
+ v(xbg.core)={bias_core} v(vbg)={bias_vbg} v(vdda)={bias_vdda}
.options method=trap maxord=2 reltol=1e-4
.tran 1.25p {tstop} 0 1.25p

* run and write the tank, control and every device net
.include osc_control.spice
.end
