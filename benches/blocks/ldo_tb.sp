* ldo and bandgap testbench
.include header.spice
.include netlist.spice

.param rload=100 istep=5m
.options method=trap

* supply, ramped, with 20 mV peak-to-peak at 10 MHz switched in late
vsup sup0 0 dc {vddh} pwl(0 0 2u {vddh}) ac 1
vrip sup1 sup0 dc 0 sin(0 10m 10meg 30u 0)
rsup sup1 vddh 0.2
vbgsup vddh vddh_bg 0
vldosup vddh vddh_ldo 0

xbg vddh_bg vbg ibias iptat 0 bandgap
xriptat iptat 0 0 rppd w=1u l=230u b=0
xldo vddh_ldo vbg vdda 0 ldo

* 25 mA load and a 5 mA step
rl vdda_l 0 {rload}
vlm vdda vdda_l 0
istep vdda 0 dc 0 pulse(0 {istep} 15u 50p 50p 5u 100u)

* bias sink into the pump's mirror diode on the 1.2 V rail
vrail rail 0 {vdd}
vsink rail_m ibias 0
xpd rail_m rail_m rail rail sg13_lv_pmos w=4u l=1u

* sink and ptat compliance on a second bandgap
vsupc vddhc 0 dc {vddh}
xbgc vddhc vbgc ibiasc iptatc 0 bandgap
vdrain ibiasc 0 dc 0.6
vptat iptatc 0 dc 0.6

.control
op
let iq_bg = i(vbgsup)
let iq_ldo = i(vldosup) - i(vlm)
echo "vbg = $&v(vbg)"
echo "vdda_op = $&v(vdda)"
let ibias_ua = i(vsink)*1e6
let iq_bg_ua = iq_bg*1e6
let iq_ldo_ua = iq_ldo*1e6
echo "iq_bandgap_ua = $&iq_bg_ua"
echo "iq_ldo_ua = $&iq_ldo_ua"
echo "ibias_ua = $&ibias_ua"
echo "ibias_drain_v = $&v(ibias)"

dc vdrain 0.3 1.0 0.7
let isink = -i(vdrain)*1e6
let isink_low = isink[0]
let isink_high = isink[1]
echo "ibias_ua_at_0v3 = $&isink_low"
echo "ibias_ua_at_1v0 = $&isink_high"

dc vptat 0.3 1.6 1.3
let iptat_low = i(vptat)[0]*1e6
let iptat_high = i(vptat)[1]*1e6
echo "iptat_ua_at_0v3 = $&iptat_low"
echo "iptat_ua_at_1v6 = $&iptat_high"

ac dec 20 100k 100meg
meas ac psrr_1meg_db find vdb(vdda) at=1e6
meas ac psrr_10meg_db find vdb(vdda) at=10e6

* output noise, 10 kHz to 100 MHz
* the integrated noise is the current plot after the analysis
noise v(vdda) vsup dec 20 10k 100meg
let vdda_noise_uv = onoise_total*1e6
echo "vdda_noise_uv = $&vdda_noise_uv"

tran 1n 32u 0 1n
meas tran vdda_25ma avg v(vdda) from=13u to=15u
meas tran vdda_30ma avg v(vdda) from=19u to=20u
meas tran step_min min v(vdda) from=15u to=20u
meas tran step_max max v(vdda) from=20u to=25u
meas tran rip_pp pp v(vdda) from=31u to=32u
meas tran sup_pp pp v(vddh) from=31u to=32u
meas tran rel_min min v(vdda) from=20.3u to=25u
meas tran vdda_settled avg v(vdda) from=24u to=25u
let droop_mv = (vdda_25ma - step_min)*1000
let overshoot_mv = (step_max - vdda_25ma)*1000
let rej_db = 20*log10(sup_pp/rip_pp)
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
let undershoot_after_release_mv = (vdda_settled - rel_min)*1000
echo "undershoot_after_release_mv = $&undershoot_after_release_mv"
echo "ripple_rejection_db = $&rej_db"

* ptat output across temperature, last because it leaves the corner's own
option temp=-40
op
let iptat_ua = i(vptat)*1e6
echo "iptat_ua_m40c = $&iptat_ua"
option temp=27
op
let iptat_ua = i(vptat)*1e6
echo "iptat_ua_27c = $&iptat_ua"
option temp=125
op
let iptat_ua = i(vptat)*1e6
echo "iptat_ua_125c = $&iptat_ua"
.endc
.end
