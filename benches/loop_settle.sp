NAKAR settling run: transistor reference buffer, PFD, pump and filter around the fitted phase-domain oscillator and divider

.include header.spice
.include cells.spice
.include settle_params.spice

vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh 0.1
vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd 0.1

* reference through 50 ohm, 50 ps edges, first rising edge at tref
vref ref_src 0 pulse(0 {vdd} {tref - 25p} 50p 50p {0.5/fref - 50p} {1/fref})
rref ref_src ref 50

* the logic's outputs, behind their drive resistance
vhigh high 0 {vdd}
vlow low 0 0
ren high en 1k
rrst high rst_n 1k
vicp0 icp0_level 0 {icp0*vdd}
vicp1 icp1_level 0 {icp1*vdd}
vicp2 icp2_level 0 {icp2*vdd}
ricp0 icp0_level icp0 1k
ricp1 icp1_level icp1 1k
ricp2 icp2_level icp2 1k
rhold low hold 1k

xbg vddh vbg ibias iptat 0 bandgap
xriptat iptat 0 0 rppd w=1u l=230u b=0
xldo vddh vbg vdda 0 ldo
* the oscillator, buffers and dividers that the regulator feeds in the top level, about 25 mA
rvdda_load vdda 0 100
xrbuf ref refb vdd 0 ref_buf
xrdiv refb rst_n clk_ctrl vdd 0 ref_div4
xpfd refb fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 hold vdd 0 cp
xlf vctrl 0 loop_filter

* comparator idle, as in lock
rsample low cmp_sample 1k
vsel0 sel0_level 0 {sel0*vdd}
vsel1 sel1_level 0 {sel1*vdd}
rsel0 sel0_level cmp_sel0 1k
rsel1 sel1_level cmp_sel1 1k
xcmp clk_ctrl cmp_sample cmp_sel0 cmp_sel1 vctrl vdda cmp_out vdd 0 cmp
ccmp_out cmp_out 0 5f

xosc vctrl fb vdd 0 osc_divider_pd f0={f0} v0={v0} kvco={kvco} fref={fref} tref={tref}
+ tdiv={tdiv} cvar={cvar} tstep={tstep} step={step}

* the top level's wire loads on these nets
xwire_vbg vbg 0 cparasitic c=15f
xwire_ibias ibias 0 cparasitic c=30f
xwire_vdda vdda 0 cparasitic c=200f
xwire_refb refb 0 cparasitic c=10f
xwire_clk_ctrl clk_ctrl 0 cparasitic c=20f
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f
xwire_vctrl vctrl 0 cparasitic c=20f
xwire_fb fb 0 cparasitic c=10f

* the regulator starts from the nodeset of this deck's own driven solution, not from the bias deck
.ic v(vctrl)={vctrl0} v(xlf.mid)={vctrl0} v(xosc.theta)={theta0}
* the solution with vctrl driven by a source, as a start for the operating point
.include loop_settle_nodeset.spice
.options method=trap maxord=2
.tran {tmax} {tstop} 0 {tmax}

.control
* only the written vectors are stored
save v(refb) v(fb) v(upb) v(dn) v(vdd)
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(refb) v(fb) v(upb) v(dn) v(vdd)
quit
.endc
.end
