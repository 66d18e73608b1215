varactor gate filters precharged from a cold start, then the tail steps with its own precharge
.include header.spice
.include netlist.spice

vvddh vddh_pin 0 dc {vddh}
rvddh vddh_pin vddh 0.1
vvdd vdd 0 dc {vdd}

* regulator and bias currents from the bandgap
xbg vddh vbg ibias iptat 0 bandgap
rbias vdd ibias 20k
xldo vddh vbg vdda 0 ldo

* band 16, c_s code 16, vctrl at mid window into the loop filter
vctrl vctrl_src 0 dc 0.6
rctrl vctrl_src vctrl 50
xlf vctrl 0 loop_filter
vhigh high 0 dc {vdd}
rb0 0 band0 1k
rb1 0 band1 1k
rb2 0 band2 1k
rb3 0 band3 1k
rb4 high band4 1k
rc0 0 cs0 1k
rc1 0 cs1 1k
rc2 0 cs2 1k
rc3 0 cs3 1k
rc4 high cs4 1k

* bias wait with gate_pre from 10 ns to 2.5 us, then I1 at 3 us and I2 at 3.8 us, each with the tail's 0.1 us pre
vgp gp 0 pwl(0 0 10n 0 10.05n {vdd} 2.5u {vdd} 2.50005u 0)
vt0 t0 0 pwl(0 {vdd} 3.8u {vdd} 3.80005u 0)
vt1 t1 0 pwl(0 {vdd} 3u {vdd} 3.00005u 0 3.8u 0 3.80005u {vdd})
vp p 0 pwl(0 0 3u 0 3.00005u {vdd} 3.1u {vdd} 3.10005u 0 3.8u 0 3.80005u {vdd} 3.9u {vdd} 3.90005u 0)
rgp gp gate_pre 1k
rt0 t0 tsel0 1k
rt1 t1 tsel1 1k
rpre p pre 1k

* the oscillator at rest
xcore colp coln emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd 0 vco_core
xcoil colp coln vdda 0 coil
xlx tail emit 0 tail_inductor
xcx tail 0 cap_cmim w=44.7u l=44.7u
* the tank is damped so that it never starts and the run can take 5 ns steps, which leaves out any
* rectified gate current from the swing
rdamp colp coln 50

* cold filters, the rest from the operating point
.ic v(xcore.vgate)=0 v(xcore.vgateb)=0 v(xcore.vgatec)=0
.options method=gear
.tran 5n 4.5u 0 5n

.control
* settled values with gate_pre low, since a plain operating point ignores .ic
op
let fa = v(xcore.gatep)
let fb = v(xcore.gatebp)
let fc = v(xcore.gatecp)
let tapa = v(xcore.gatediv) - 0
let tapb = v(xcore.gatedivb) - 0
let tapc = v(xcore.gatedivc) - 0
let dropa = (v(xcore.gatediv) - v(xcore.gatep))*1e3
let dropb = (v(xcore.gatedivb) - v(xcore.gatebp))*1e3
let dropc = (v(xcore.gatedivc) - v(xcore.gatecp))*1e3
let skewa = (v(xcore.gatep) - v(xcore.gaten))*1e3
echo "gate_a_v = $&fa"
echo "gate_b_v = $&fb"
echo "gate_c_v = $&fc"
echo "tap_drop_a_mv = $&dropa"
echo "tap_drop_b_mv = $&dropb"
echo "tap_drop_c_mv = $&dropc"
echo "gate_a_skew_mv = $&skewa"
run
meas tran wa find v(xcore.gatep) at=3u
meas tran wb find v(xcore.gatebp) at=3u
meas tran wc find v(xcore.gatecp) at=3u
meas tran ea find v(xcore.gatep) at=4.5u
meas tran eb find v(xcore.gatebp) at=4.5u
meas tran ec find v(xcore.gatecp) at=4.5u
meas tran na find v(xcore.gaten) at=3u
meas tran ha find v(xcore.gatep) at=1.5u
let wait_a_mv = (wa - op1.fa)*1e3
let wait_b_mv = (wb - op1.fb)*1e3
let wait_c_mv = (wc - op1.fc)*1e3
let step_a_mv = (ea - wa)*1e3
let step_b_mv = (eb - wb)*1e3
let step_c_mv = (ec - wc)*1e3
let wait_an_mv = (na - op1.fa)*1e3
let half_a_mv = (ha - op1.fa)*1e3
echo "wait_error_a_mv = $&wait_a_mv"
echo "wait_error_b_mv = $&wait_b_mv"
echo "wait_error_c_mv = $&wait_c_mv"
echo "wait_error_an_mv = $&wait_an_mv"
echo "mid_wait_error_a_mv = $&half_a_mv"
echo "tail_step_move_a_mv = $&step_a_mv"
echo "tail_step_move_b_mv = $&step_b_mv"
echo "tail_step_move_c_mv = $&step_c_mv"
meas tran boost avg i(vvddh) from=1u to=2u
meas tran idle avg i(vvddh) from=4u to=4.4u
let boost_ma = (idle - boost)*1e3
echo "precharge_extra_ma = $&boost_ma"
set wr_singlescale
set wr_vecnames
wrdata gate_settle.txt v(xcore.gatep) v(xcore.gatebp) v(xcore.gatecp) v(xcore.gatebuf) v(xcore.gatebufb) v(xcore.gatebufc)
quit
.endc
.end
