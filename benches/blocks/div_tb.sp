feedback divider chain, three cml divide-by-2 stages, converter, tspc divide-by-4 and divide-by-8
.include header.spice
.include netlist.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=16g amp=0.3 vcm=1.6 tstop=60n tstart=6n

* supplies, each block through its own ammeter
vdda_source vdda_raw 0 2.5
rdda vdda_raw vdda 0.5
vdd_source vdd_raw 0 'vdd'
rdd vdd_raw vdd 0.5
vdiv1 vdda vdda1 0
vdiv2 vdda vdda2 0
vdiv3 vdda vdda3 0
vconv vdd vdd_conv 0
vtspc vdd vdd_tspc 0

* oscillator buffer stand-in
vinp srcp 0 sin('vcm' 'amp' 'fin')
vinn srcn 0 sin('vcm' '-amp' 'fin')
rsp srcp inp 50
rsn srcn inn 50

* divider chain
x1 inp inn d1p d1n vdda1 0 cml_div2 itail=4m
x2 d1p d1n d2p d2n vdda2 0 cml_div2 itail=2.5m
x3 d2p d2n d3p d3n vdda3 0 cml_div2 itail=2m
xconv d3p d3n clk2g vdd_conv 0 cml2cmos
xdiv4 clk2g fb vdd_tspc 0 tspc_div4
xdiv8 fb fb8 vdd_tspc 0 tspc_div8

* loads: pfd flip-flop clock pin and the logic input
xpfd pfd_q pfd_qn fb pfd_qn vdd vdd 0 sg13g2_dfrbp_1
xlogic log_q log_qn fb8 log_qn vdd vdd 0 sg13g2_dfrbp_1

.csparam fin=fin amp=amp vdd=vdd tstart=tstart tstop=tstop
* a noiseless run can hold the latches balanced, so a 3 fc kick into each master node starts them
* an .ic on that node made the operating point fail with the tspc dividers in the deck
ikick1 x1.mp 0 pulse(0 100u 0 10p 10p 20p 1)
ikick2 x2.mp 0 pulse(0 100u 0 10p 10p 20p 1)
ikick3 x3.mp 0 pulse(0 100u 0 10p 10p 20p 1)

* the tspc nodes float at dc, so every node gets 1 gohm for the operating point
.options method=trap maxord=2 rshunt=1e9
.tran 1.25p 'tstop' 0 1.25p

.control
run
let half = vdd/2
let last = length(time) - 1
let prev = last - 1
let tw = time[1,$&last]
let after = tw ge tstart

* rising-edge markers on the simulation grid
let sinput = (v(inp) - v(inn)) gt 0
let s1 = (v(d1p) - v(d1n)) gt 0
let s3 = (v(d3p) - v(d3n)) gt 0
let sfb = v(fb) gt half
let sfb8 = v(fb8) gt half
let ein = sinput[1,$&last] * (1 - sinput[0,$&prev])
let e1 = s1[1,$&last] * (1 - s1[0,$&prev]) * after
let e3 = s3[1,$&last] * (1 - s3[0,$&prev]) * after
let efb = sfb[1,$&last] * (1 - sfb[0,$&prev])
let efb8 = sfb8[1,$&last] * (1 - sfb8[0,$&prev]) * after
let efbw = efb * after

* count input edges in a window that spans whole output periods and starts
* half an input period after an input edge, so no edge sits on its boundary
let tin = 1/fin
let t1a = vecmin(tw * e1 + (1 - e1))
let t1b = vecmax(tw * e1)
let n1 = mean(e1) * length(e1) - 1
let ws = vecmax(tw * ein * (tw le t1a)) + tin/2
let w1 = (tw ge ws) * (tw lt ws + t1b - t1a)
let ratio_stage1 = mean(ein * w1) * length(ein) / n1

let t3a = vecmin(tw * e3 + (1 - e3))
let t3b = vecmax(tw * e3)
let n3 = mean(e3) * length(e3) - 1
let ws = vecmax(tw * ein * (tw le t3a)) + tin/2
let w3 = (tw ge ws) * (tw lt ws + t3b - t3a)
let ratio_cml = mean(ein * w3) * length(ein) / n3

let tfa = vecmin(tw * efbw + (1 - efbw))
let tfb = vecmax(tw * efbw)
let nfb = mean(efbw) * length(efbw) - 1
let ws = vecmax(tw * ein * (tw le tfa)) + tin/2
let wf = (tw ge ws) * (tw lt ws + tfb - tfa)
let ratio_chain = mean(ein * wf) * length(ein) / nfb

let tfb_half = (tfb - tfa) / nfb / 2
let t8a = vecmin(tw * efb8 + (1 - efb8))
let t8b = vecmax(tw * efb8)
let n8 = mean(efb8) * length(efb8) - 1
let ws = vecmax(tw * efb * (tw le t8a)) + tfb_half
let w8 = (tw ge ws) * (tw lt ws + t8b - t8a)
let ratio_div8 = mean(efb * w8) * length(efb) / n8

let f_stage1 = n1 / (t1b - t1a)
echo "fin = $&fin"
echo "amp = $&amp"
echo "fb_periods = $&nfb"
echo "fb8_periods = $&n8"
echo "f_stage1 = $&f_stage1"
echo "ratio_stage1 = $&ratio_stage1"
echo "ratio_cml = $&ratio_cml"
echo "ratio_chain = $&ratio_chain"
echo "ratio_div8 = $&ratio_div8"

* supply currents and levels
meas tran i_div1 avg i(vdiv1) from=tstart to=tstop
meas tran i_div2 avg i(vdiv2) from=tstart to=tstop
meas tran i_div3 avg i(vdiv3) from=tstart to=tstop
meas tran i_conv avg i(vconv) from=tstart to=tstop
meas tran i_tspc avg i(vtspc) from=tstart to=tstop
meas tran cm_out1 avg v(d1p) from=tstart to=tstop
meas tran cm_out3 avg v(d3p) from=tstart to=tstop
meas tran swing_out1 pp v(d1p) from=tstart to=tstop
meas tran swing_out3 pp v(d3p) from=tstart to=tstop
let sclk = v(clk2g) gt half
meas tran duty_fb avg sfb from=$&tfa to=$&tfb
meas tran duty_conv avg sclk from=$&tfa to=$&tfb

* device stress, stage 1 (the highest current)
let vce_follower = v(vdda) - v(d1n)
let vce_data = v(x1.mn) - v(x1.mtrack)
let vce_clock = v(x1.mtrack) - v(x1.mtail)
let vce_tail = v(x1.mtail) - v(x1.emt)
let vbc_clock = v(inp) - v(x1.mtrack)
meas tran max_vce_follower max vce_follower from=tstart to=tstop
meas tran max_vce_data max vce_data from=tstart to=tstop
meas tran max_vce_clock max vce_clock from=tstart to=tstop
meas tran min_vce_tail min vce_tail from=tstart to=tstop
meas tran max_vbc_clock max vbc_clock from=tstart to=tstop

* converter gates, over the whole run with its power-up
let vgs_conv = v(xconv.gp)
meas tran max_vgs_conv max vgs_conv
meas tran min_vgs_conv min vgs_conv
rusage time
.endc
.end
