NAKAR detector-off probe: the top level without its reference path, detector and comparator

.include header.spice
.include cells.spice
.include tr_params.spice
.include probe_top.spice

vvddh vddh_pin 0 {vddh}
rvddh vddh_pin vddh 0.1
vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd 0.1

* no reference, since the detector is left out
rref ref 0 50

* the logic's outputs, behind their drive resistance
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
vhigh high 0 {vdd}
vlow low 0 0
rcs0 low cs0 1k
rcs1 low cs1 1k
rcs2 low cs2 1k
rcs3 low cs3 1k
rcs4 high cs4 1k
rtsel0 high tsel0 1k
rtsel1 high tsel1 1k
vicp0 icp0_level 0 {icp0*vdd}
vicp1 icp1_level 0 {icp1*vdd}
vicp2 icp2_level 0 {icp2*vdd}
ricp0 icp0_level icp0 1k
ricp1 icp1_level icp1 1k
ricp2 icp2_level icp2 1k
rhold low hold 1k
rtail_pre low tail_pre 1k
rgate_pre low gate_pre 1k
rrst high rst_n 1k

* comparator idle, as in lock
rcmp_sample low cmp_sample 1k
vcmp_sel0 cmp_sel0_level 0 {sel0*vdd}
vcmp_sel1 cmp_sel1_level 0 {sel1*vdd}
rcmp_sel0 cmp_sel0_level cmp_sel0 1k
rcmp_sel1 cmp_sel1_level cmp_sel1 1k
rpfd_en low pfd_en 1k

xtop ref outp outn band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1
+ icp0 icp1 icp2 hold tail_pre gate_pre pfd_en rst_n cmp_sample cmp_sel0 cmp_sel1 cmp_out clk_ctrl fb8 vddh vdd 0 nakar_probe

* the logic's inputs
ccmp_out cmp_out 0 5f
cclk_ctrl clk_ctrl 0 5f
cfb8 fb8 0 5f

* serializer clock load
cloadp outp load_bias 50f
cloadn outn load_bias 50f
rloadp outp load_bias 10k
rloadn outn load_bias 10k
vload load_bias 0 0.6

* a kick into each divider's master latch, since a noiseless run would hold it balanced
ikick1 xtop.xdiv1.mp 0 pulse(0 100u 0 10p 10p 20p 1)
ikick2 xtop.xdiv2.mp 0 pulse(0 100u 0 10p 10p 20p 1)
ikick3 xtop.xdiv3.mp 0 pulse(0 100u 0 10p 10p 20p 1)

* no .ic on the regulator: one from the bias deck held its core 5 mV off this deck's own point, which moved the pump bias for the whole run (twice the current at fast)
* the oscillator starts from 20 mV across its bases about their own bias point (base0, from the operating point)
* at slow the bases sit near 1.64 V, and a fixed 1.71/1.69 V start left no operating point for the transient
.ic v(xtop.vctrl)={vctrl_start} v(xtop.xlf.mid)={vctrl0} v(xtop.xvco.xcore.basep)={base0 + 10m} v(xtop.xvco.xcore.basen)={base0 - 10m}
* the solution with vctrl driven by a source, as a start for the operating point
.include loop_probe_nodeset.spice
* dynamic TSPC nodes float at DC, so every node gets 1 Gohm to ground for the operating point
* trtol lets the 1.25 ps limit set most steps, 50 a carrier cycle
.options method=trap maxord=2 rshunt=1e9 trtol=25
.tran 1.25p {tstop} 0 1.25p

.control
* only the written vectors are stored
save v(xtop.fb) v(xtop.vctrl) v(xtop.tankp) v(xtop.tankn) v(xtop.div1p) v(xtop.div1n) v(xtop.div2p) v(xtop.div2n) v(xtop.div3p) v(xtop.div3n) v(xtop.clk2g)
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata probe_wave.txt v(xtop.fb) v(xtop.vctrl) v(xtop.tankp) v(xtop.tankn) v(xtop.div1p) v(xtop.div1n) v(xtop.div2p) v(xtop.div2n) v(xtop.div3p) v(xtop.div3n) v(xtop.clk2g)
quit
.endc
.end
