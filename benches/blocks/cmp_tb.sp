clocked comparator bench, trim and window modes
.include header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist.spice

* trim level, ramp half-span, the two steps, window ramp half-span
.param v0=0.6 tspan=1.5m tstep1=1.0m tstep2=1.4m wspan=10m
.param wlow=0.45 whigh=0.75
.csparam tstep1={tstep1} tstep2={tstep2} wlow={wlow} whigh={whigh}

vdd vdd 0 {vdd}
* regulated rail for the thresholds
vvdda vddasrc 0 2.5
rvdda vddasrc vdda 1

* 125 mhz logic clock, 100 ps edges, 50 ohm
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rclk clksrc clk 50

* controls move 1 ns after a rising clk edge, as the logic's do, behind 200 ohm
* trim: two ramps and two steps, each after 4 cycles of sample and a hold of 64 cycles
* window: low then high, 16 cycles after the change, a ramp up and down through the threshold
* last, a trim up ramp entered straight from the high window, as the logic enters it
vsmp smsrc 0 pwl(0n {vdd} 34n {vdd} 34.5n 0 810n 0 810.5n {vdd} 842n {vdd} 842.5n 0 1618n 0 1618.5n {vdd} 1650n {vdd} 1650.5n 0 2194n 0 2194.5n {vdd} 2226n {vdd} 2226.5n 0 4002n 0 4002.5n {vdd} 4034n {vdd} 4034.5n 0)
vsel0 s0src 0 pwl(0n 0 2770n 0 2770.5n {vdd} 3386n {vdd} 3386.5n 0 4002n 0 4002.5n 0)
vsel1 s1src 0 pwl(0n 0 2770n 0 2770.5n 0 3386n 0 3386.5n {vdd} 4002n {vdd} 4002.5n 0)
rsmp smsrc sample 200
rsel0 s0src sel0 200
rsel1 s1src sel1 200

* vctrl behind 100 ohm with the filter's ripple capacitor
vvc vcsrc 0 dc {v0} ac 1 pwl(0n {v0} 42n {v0} 42.5n {v0-tspan} 554n {v0-tspan} 794n {v0+tspan} 802n {v0+tspan} 802.5n {v0} 850n {v0} 850.5n {v0+tspan} 1362n {v0+tspan} 1602n {v0-tspan} 1610n {v0-tspan} 1610.5n {v0} 1658n {v0} 1658.5n {v0+tstep1} 2186n {v0+tstep1} 2186.5n {v0} 2234n {v0} 2234.5n {v0-tstep2} 2762n {v0-tstep2} 2762.5n {v0} 2770n {v0} 2770.5n {wlow-wspan} 2898n {wlow-wspan} 3138n {wlow+wspan} 3378n {wlow-wspan} 3386n {wlow-wspan} 3386.5n {whigh-wspan} 3514n {whigh-wspan} 3754n {whigh+wspan} 3994n {whigh-wspan} 4002n {whigh-wspan} 4002.5n {v0} 4042n {v0} 4042.5n {v0-tspan} 4554n {v0-tspan} 4794n {v0+tspan})
rvc vcsrc vctrl 100
xc2 vctrl 0 cap_cmim w=30.7u l=30.7u

xcmp clk sample sel0 sel1 vctrl vdda out vdd 0 cmp
* logic input load
xload outb out vdd 0 sg13g2_inv_1

* observer of the charge on x1 over the hold capacitance (97.3 and 193.3 ff at tt), for the noise run
* a change of vctrl moves both plates, so this is the noise referred to vctrl; stage one's gate charge is left out
bq nq 0 v=(97.3*(v(xcmp.x1)-v(xcmp.lp)) + 193.3*(v(xcmp.x1)-v(xcmp.lpb)))/290.6
rq nq 0 1meg

.control
set noaskquit
option method=trap
* the operating point at ss_cold needs a pseudo-transient start
optran 1 1 1 1n 1u 0

* noise held on the hold capacitor, trim mode with sample high at t = 0, from 300 khz, below which
* the hold of about 0.6 us cancels it
noise v(nq) vvc dec 20 300k 100g
let noise_mv = onoise_total*1e3
set noise_mv = "$&noise_mv"

tran 10p 4802n 0 50p
meas tran vddm avg v(vdd) from=2n to=10n
let h = vddm/2
* a failed measure keeps these values, and no figure is printed from it
let tc0 = -1
let tc1 = -1
let tc4t = -1
let tc4 = -1
let tc5 = -1
let tc6 = -1
let tc7 = -1

* trim_error_mv is the smallest change of vctrl between the fall of sample and a decision at least 64
* cycles later that is read with the right sign, the worst of three ramps, plus three times the rms
* noise held on the hold capacitance. After the hold, each ramp crosses 2*tspan in 30 cycles: up, down,
* and up again with a sample that starts straight from the high window. A ramp's trip is vctrl at the
* first clk edge that decides the new sign minus vctrl at the fall of sample, so it holds charge
* injection, hold leakage and residual settling as they stand then, to within tspan/15.
meas tran vs0 find v(vctrl) at=35n
meas tran o0 find v(out) at=560n
meas tran tc0 when v(out)=h rise=1 from=554n to=802n
let te0 = 1n + 8n*floor((tc0 - 1n)/8n)
meas tran vt0 find v(vctrl) at=te0
meas tran vs1 find v(vctrl) at=843n
meas tran o1 find v(out) at=1368n
meas tran tc1 when v(out)=h fall=1 from=1362n to=1610n
let te1 = 1n + 8n*floor((tc1 - 1n)/8n)
meas tran vt1 find v(vctrl) at=te1
meas tran vs4 find v(vctrl) at=4035n
meas tran o4t find v(out) at=4560n
meas tran tc4t when v(out)=h rise=1 from=4554n to=4802n
let te4t = 1n + 8n*floor((tc4t - 1n)/8n)
meas tran vt4t find v(vctrl) at=te4t
let rise_mv = (vt0 - vs0)*1e3
let fall_mv = (vt1 - vs1)*1e3
let entry_mv = (vt4t - vs4)*1e3
echo trim_rise_trip_mv = $&rise_mv
echo trim_fall_trip_mv = $&fall_mv
echo trim_rise_after_window_trip_mv = $&entry_mv
let noise_mv = $noise_mv
echo trim_noise_mv = $&noise_mv
let ok = 1
if tc0 < 0 | tc1 < 0 | tc4t < 0
  echo error: a trim ramp made no decision of the new sign, widen tspan
  let ok = 0
end
if o0 > h | o4t > h
  echo error: the trim up ramp starts above its trip, widen tspan
  let ok = 0
end
if o1 < h
  echo error: the trim down ramp starts below its trip, widen tspan
  let ok = 0
end
let worst = abs(rise_mv)
if abs(fall_mv) > worst
  let worst = abs(fall_mv)
end
if abs(entry_mv) > worst
  let worst = abs(entry_mv)
end
let trim_mv = worst + 3*noise_mv

* steps of unequal size either way, each of which must read right when larger than trim_error_mv
meas tran o2 find v(out) at=2181n
meas tran o3 find v(out) at=2757n
let step1_mv = tstep1*1e3
let step2_mv = tstep2*1e3
echo trim_step_rise_out_v = $&o2
echo trim_step_fall_out_v = $&o3
if step1_mv > trim_mv & o2 < h
  echo error: a rise larger than trim_error_mv read as a fall
  let ok = 0
end
if step2_mv > trim_mv & o3 > h
  echo error: a fall larger than trim_error_mv read as a rise
  let ok = 0
end
if ok > 0
  echo trim_error_mv = $&trim_mv
end

* window_resolution_mv is the smallest distance of vctrl from 0.45 or 0.75 v at which it is read on the
* right side, worst of both thresholds and both directions, from ramps of 2*wspan in 30 cycles and the clk
* edge that first decides the new side
meas tran o4 find v(out) at=2904n
meas tran tc4 when v(out)=h rise=1 from=2898n to=3138n
let te4 = 1n + 8n*floor((tc4 - 1n)/8n)
meas tran vt4 find v(vctrl) at=te4
meas tran tc5 when v(out)=h fall=1 from=3138n to=3386n
let te5 = 1n + 8n*floor((tc5 - 1n)/8n)
meas tran vt5 find v(vctrl) at=te5
meas tran o6 find v(out) at=3520n
meas tran tc6 when v(out)=h rise=1 from=3514n to=3754n
let te6 = 1n + 8n*floor((tc6 - 1n)/8n)
meas tran vt6 find v(vctrl) at=te6
meas tran tc7 when v(out)=h fall=1 from=3754n to=4002n
let te7 = 1n + 8n*floor((tc7 - 1n)/8n)
meas tran vt7 find v(vctrl) at=te7
let low_up_mv = (vt4 - wlow)*1e3
let low_down_mv = (vt5 - wlow)*1e3
let high_up_mv = (vt6 - whigh)*1e3
let high_down_mv = (vt7 - whigh)*1e3
echo window_low_up_trip_mv = $&low_up_mv
echo window_low_down_trip_mv = $&low_down_mv
echo window_high_up_trip_mv = $&high_up_mv
echo window_high_down_trip_mv = $&high_down_mv
let wok = 1
if tc4 < 0 | tc5 < 0 | tc6 < 0 | tc7 < 0
  echo error: a window ramp made no decision of the new side, widen wspan
  let wok = 0
end
if o4 > h | o6 > h
  echo error: a window up ramp starts above its threshold, widen wspan
  let wok = 0
end
let wres = abs(low_up_mv)
if abs(low_down_mv) > wres
  let wres = abs(low_down_mv)
end
if abs(high_up_mv) > wres
  let wres = abs(high_up_mv)
end
if abs(high_down_mv) > wres
  let wres = abs(high_down_mv)
end
if wok > 0
  echo window_resolution_mv = $&wres
end

meas tran ivdd avg i(vdd) from=2n to=4802n
meas tran ivbg avg i(vvdda) from=2n to=4802n
let idd = -ivdd*1e6
let ibg = -ivbg*1e6
echo cmp_idd_ua = $&idd
echo cmp_ivdda_ua = $&ibg
rusage totcputime
.endc
.end
