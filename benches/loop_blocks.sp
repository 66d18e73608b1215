NAKAR pump currents at the lock point and the filter impedance, for the model comparison

.include header.spice
.include cells.spice
.include blocks_params.spice

.param upon=1 downon=0
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
xbg vddh vbg ibias iptat 0 bandgap
xriptat iptat 0 0 rppd w=1u l=230u b=0

* pump with one side held on, into vctrl held at the lock voltage
vup up 0 {upon*vdd}
vupb upb 0 {(1 - upon)*vdd}
vdn dn 0 {downon*vdd}
vdnb dnb 0 {(1 - downon)*vdd}
vicp0 icp0 0 {icp0*vdd}
vicp1 icp1 0 {icp1*vdd}
vicp2 icp2 0 {icp2*vdd}
vhold hold 0 0
xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 hold vdd 0 cp
vlock vctrl 0 {vlock}

* filter driven alone
xlf filter 0 loop_filter
vfilter filter 0 dc 0 ac 1

.ic v(xbg.core)={bias_core} v(vbg)={bias_vbg}

.control
op
let up_a = i(vlock)
echo "pump_up_a = $&up_a"
alterparam upon=0
alterparam downon=1
reset
op
let down_a = -i(vlock)
echo "pump_down_a = $&down_a"

ac lin 1 100 100
let y_low = -i(vfilter)
let c_total = imag(y_low)/(2*pi*100)
echo "filter_c_total_f = $&c_total"
ac lin 1 1e6 1e6
let z_mid = -1/i(vfilter)
let r_mid = real(z_mid)
echo "filter_re_1mhz_ohm = $&r_mid"
ac lin 1 1e10 1e10
let y_high = -i(vfilter)
let c_high = imag(y_high)/(2*pi*1e10)
echo "filter_c_high_f = $&c_high"
quit
.endc
.end
