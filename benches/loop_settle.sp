NAKAR settling run: transistor reference buffer, PFD, pump and filter around the fitted phase-domain oscillator and divider

.include header.spice
.include cells.spice
.include settle_params.spice

vvddh vddh 0 {vddh}
vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd 0.1

* reference through 50 ohm, 50 ps edges, first rising edge at tref
vref ref_src 0 pulse(0 {vdd} {tref - 25p} 50p 50p {0.5/fref - 50p} {1/fref})
rref ref_src ref 50

ven en_src 0 {vdd}
ren en_src en 1k

xbg vddh vbg ibias 0 bandgap
xldo vddh vbg vdda 0 ldo
xrbuf ref refb vdd 0 ref_buf
xpfd refb fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias vdd 0 cp
xlf vctrl 0 loop_filter

* comparator idle on vctrl, as in the loop
vcmp_low cmp_low 0 0
rclk cmp_low cmp_clk 1k
rsample cmp_low cmp_sample 1k
rsel0 cmp_low cmp_sel0 1k
rsel1 cmp_low cmp_sel1 1k
xcmp cmp_clk cmp_sample cmp_sel0 cmp_sel1 vctrl vdda cmp_out vdd 0 cmp

xosc vctrl fb vdd 0 osc_divider_pd f0={f0} v0={v0} kvco={kvco} fref={fref} tref={tref}

* the bandgap held at its own operating point, which a large deck can miss
.ic v(vctrl)={vctrl0} v(xlf.mid)={vctrl0} v(xosc.theta)={theta0} v(xbg.core)={bias_core} v(vbg)={bias_vbg} v(vdda)={bias_vdda}
.options method=trap maxord=2
.tran 10p {tstop} 0 10p

.control
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(refb) v(fb) v(vctrl)
quit
.endc
.end
