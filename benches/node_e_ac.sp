NAKAR emitter node impedance at the oscillator's operating point, over the C_S codes

.include header.spice
.include cells.spice
.include node_e_params.spice

vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* regulator and oscillator, lines written from the current port lists
.include trim_instances.spice
rbias vdd ibias_load 20k
rbias_sink ibias_load ibias 1k

* codes behind the logic's output resistance, the C_S sources altered per code
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vb4 b4 0 {vdd*band4}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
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
vpre pre_src 0 0

vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 50
xlf vctrl 0 loop_filter

xbuf tankp tankn bufp bufn vdda 0 vco_buf
xdiv bufp bufn divp divn vdda 0 cml_div2 itail=4m
xdiv2 divp divn div2p div2n vdda 0 cml_div2 itail=2.5m
xout bufp bufn outp outn vdda 0 out_buf
cloadp outp load_bias 50f
cloadn outn load_bias 50f
rloadp outp load_bias 10k
rloadn outn load_bias 10k
vload load_bias 0 0.6

* a unit test current into the emitter node, so that v(emit) reads its impedance
iprobe 0 emit dc 0 ac 1

.nodeset v(xbg.core)={bias_core} v(vbg)={bias_vbg} v(vdda)={bias_vdda}

.include node_e_control.spice
.end
