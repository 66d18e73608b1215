NAKAR pump bench: reference buffer, detector, pump, filter and idle comparator on the regulator, around the phase-domain oscillator, with vctrl held or free

.include header.spice
.include cells.spice
.include pump_params.spice

vvddh vddh 0 {vddh}
vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd 0.1

* reference through 50 ohm, 50 ps edges, first rising edge at tref
vref ref_src 0 pulse(0 {vdd} {tref - 25p} 50p 50p {0.5/fref - 50p} {1/fref})
rref ref_src ref 50

* the logic's outputs, behind their drive resistance
vhigh high 0 {vdd}
vlow low 0 0
* the detector opens before the first reference edge, with both inputs low
ven en_src 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})
ren en_src en 1k
rrst high rst_n 1k
vicp0 icp0_level 0 {icp0*vdd}
vicp1 icp1_level 0 {icp1*vdd}
vicp2 icp2_level 0 {icp2*vdd}
ricp0 icp0_level icp0 1k
ricp1 icp1_level icp1 1k
ricp2 icp2_level icp2 1k
rhold_pin low hold 1k

xbg vddh vbg ibias iptat 0 bandgap
* the oscillator's input on the bandgap's ptat output
xriptat iptat 0 0 rppd w=1u l=230u b=0
xldo vddh vbg vdda 0 ldo
* the oscillator, buffers and dividers on the regulator, as in the bias deck
rload vdda 0 100
xrbuf ref refb vdd 0 ref_buf
xrdiv refb rst_n clk_ctrl vdd 0 ref_div4
xpfd refb fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 hold vdd 0 cp
xlf vctrl 0 loop_filter

* comparator idle, as in lock
rsample low cmp_sample 1k
rsel0 high cmp_sel0 1k
rsel1 high cmp_sel1 1k
xcmp clk_ctrl cmp_sample cmp_sel0 cmp_sel1 vctrl vdda cmp_out vdd 0 cmp
ccmp_out cmp_out 0 5f

* the balance steps the phase by step cycles at tstep
xosc vctrl fb vdd 0 osc_divider_pd f0={f0} v0={v0} kvco={kvco} fref={fref} tref={tref} tdiv=0 cvar={cvar}
+ tstep={tstep} step={step}

* vctrl held at v0 through rclamp for the charge balance, or left free with rclamp at 1 tohm
vclamp clamp 0 {v0}
rclamp clamp vctrl {rclamp}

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

* started at the lock voltage
* pump_guide.spice holds the previous run's solution as a nodeset, or nothing, or the regulator's nodeset from the
* bias deck, whose LDO draws other mismatch, only when the unguided operating point fails, because each way ends in
* NaN at some slow samples
.ic v(vctrl)={v0} v(xlf.mid)={v0} v(xosc.theta)={theta0}
.include pump_guide.spice
* ten times the default gmin, because at fast the operating point failed for some start phases without it
.options method=trap maxord=2 gmin=1e-11
* the net charge of a cycle is the difference of two pulses near 1 fc, so the charge tolerance is ten times
* finer than the default: at tt the static error then reads within 0.4 ps of a run at a quarter of the step
.options chgtol=1e-15
.tran {tmax} {tstop} 0 {tmax}

.control
* only the written vectors are stored
save v(refb) v(fb) v(vctrl) i(vclamp) v(vbg) v(vdda)
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata pump_wave.txt v(refb) v(fb) v(vctrl) i(vclamp) v(vbg) v(vdda)
quit
.endc
.end
