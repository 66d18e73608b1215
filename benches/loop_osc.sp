NAKAR oscillator at one band, stepped between two control voltages, on the regulator, with its real loads

.include header.spice
.include cells.spice
.include osc_params.spice

vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh 0.1
vvdd vdd 0 {vdd}

* regulator
xbg vddh vbg ibias iptat 0 bandgap
xldo vddh vbg vdda 0 ldo
rbias vdd ibias_load 20k
rbias_sink ibias_load ibias 1k

* codes, behind the logic's output resistance
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vb3 b3 0 {band3*vdd}
vb4 b4 0 {band4*vdd}
rb0 b0 band0 1k
rb1 b1 band1 1k
rb2 b2 band2 1k
rb3 b3 band3 1k
rb4 b4 band4 1k
vcs cs_level 0 {vdd*cs_mid}
rcs0 0 cs0 1k
rcs1 0 cs1 1k
rcs2 0 cs2 1k
rcs3 0 cs3 1k
rcs4 cs_level cs4 1k
vtsel tsel_level 0 {vdd}
rtsel0 tsel_level tsel0 1k
rtsel1 tsel_level tsel1 1k
rpre 0 pre 1k
rgate_pre 0 gate_pre 1k

* control voltage, ramped from vstart to vstop
* the filter's c2 shunts vctrl at the carrier in the loop, and 100 ohm stands in for it here
vctrl vctrl_src 0 pwl(0 {vstart} {tramp} {vstart} {tramp + ramp} {vstop})
rctrl vctrl_src vctrl 100

xvco tankp tankn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd 0 vco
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

* the top level's wire loads on these nets
xwire_iptat iptat 0 cparasitic c=30f
xwire_vdda vdda 0 cparasitic c=200f
xwire_vctrl vctrl 0 cparasitic c=20f
xwire_tankp tankp 0 cparasitic c=3f
xwire_tankn tankn 0 cparasitic c=3f
xwire_bufp bufp 0 cparasitic c=15f
xwire_bufn bufn 0 cparasitic c=15f
xwire_divp divp 0 cparasitic c=5f
xwire_divn divn 0 cparasitic c=5f

* a kick into each divider's master latch, since a noiseless run would hold it balanced
ikick1 xdiv.mp 0 pulse(0 100u 0 10p 10p 20p 1)
ikick2 xdiv2.mp 0 pulse(0 100u 0 10p 10p 20p 1)

* a small imbalance on the bases starts the oscillator, and leaves the supply to the regulator
* the regulator is held at the bias deck's point, since the operating point fails at slow without it
* at slow, started from this deck's own nodeset instead, the transient began within 0.1 mv of that point
.ic v(xvco.xcore.basep)=1.71 v(xvco.xcore.basen)=1.69
+ v(xbg.core)={bias_core} v(vbg)={bias_vbg} v(vdda)={bias_vdda}
* trtol lets the 1.25 ps limit set most steps, 50 a carrier cycle
.options method=trap maxord=2 reltol=1e-4 trtol=25
.tran 1.25p {tstop} 0 1.25p

.control
* only the written vectors are stored
save v(tankp) v(tankn) i(vctrl)
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(tankp) v(tankn) i(vctrl)
quit
.endc
.end
