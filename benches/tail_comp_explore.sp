NAKAR oscillator with held codes and tail steps, writing the varactor gates and the tail-step compensator (exploratory)

.include header.spice
.include cells.spice
.include trim_params.spice
.include trim_sources.spice

vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh 0.1
vvdd vdd 0 {vdd}

* regulator and oscillator, lines written from the current port lists
.include trim_instances.spice
rbias vdd ibias_load 20k
rbias_sink ibias_load ibias 1k

* codes behind the logic's output resistance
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

* control voltage into the loop filter, stepped with the code as the loop would move it
rctrl vctrl_src vctrl 50
xlf vctrl 0 loop_filter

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

.ic v(tankp)={2.5-tank_start} v(tankn)={2.5+tank_start}
+ v(xbg.core)={bias_core} v(vbg)={bias_vbg} v(vdda)={bias_vdda}
.options method=trap maxord=2 reltol=1e-4
.tran {tstep} {tstop} 0 {tstep}

.control
* no transient operating point fallback, so that a start without an operating point fails at once
optran 1 1 1 0 1u 0
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata trim_wave.txt v(tankp) v(tankn) v(emit) v(basep) v(basen) i(v.xvco.vtailsense) v(xvco.xcore.gatep) v(xvco.xcore.gatebp) v(xvco.xcore.gatecp) v(vctrl) v(xvco.xcore.gatedp) v(xvco.xcore.gatedn) v(xvco.xcore.compch) v(xvco.xcore.complevel) v(xvco.xcore.compfilt)
quit
.endc
.end
