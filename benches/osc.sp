NAKAR oscillator with stepped codes, control voltage and supplies, on the regulator, with the divider chain and the output buffer as loads

.include header.spice
.include cells.spice
* codes, control voltage, vdd, and vpush from vdda_reg to vdda, which steps the regulated rail in one segment
.include osc_sources.spice
.include osc_params.spice

vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh 0.1

* regulator
xbg vddh vbg ibias iptat 0 bandgap
xldo vddh vbg vdda_reg 0 ldo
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
rpre p0 pre 1k
rgate_pre 0 gate_pre 1k
rctrl vctrl_src vctrl 50

* oscillator, buffer, output
xvco tankp tankn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd 0 vco
xbuf tankp tankn bufp bufn vdda 0 vco_buf
xout bufp bufn outp outn vdda 0 out_buf

* first divider, and the rest of the chain or its second stage alone
xdiv1 bufp bufn div1p div1n vdda 0 cml_div2 itail=4m
.include osc_chain.spice

* top-level wire loads
xwire_bufp bufp 0 cparasitic c=15f
xwire_bufn bufn 0 cparasitic c=15f

* serializer clock load
cloadp outp load_bias 50f
cloadn outn load_bias 50f
rloadp outp load_bias 10k
rloadn outn load_bias 10k
vload load_bias 0 0.6

* start-up
* the regulator is guided to its own operating point, which a large deck can miss
* an .ic in place of the nodeset and the kicks made the operating point fail with the tspc dividers in the deck
.nodeset v(xbg.core)={bias_core} v(vbg)={bias_vbg} v(vdda_reg)={bias_vdda}

* a noiseless run holds the tank and the divider latches balanced, so each gets a 3 fc kick
ikickb xvco.xcore.basep 0 pulse(0 100u 0 10p 10p 20p 1)
ikick1 xdiv1.mp 0 pulse(0 100u 0 10p 10p 20p 1)

* the default reltol of 1e-3 took about a sixth fewer newton iterations than 1e-4 on the divider-chain deck and
* moved settled reads by 0.01 mhz
.options method=trap maxord=2
.tran {tstep} {tstop} 0 {tstep}

* run and write the tank, control and every device net
.include osc_control.spice
.end
