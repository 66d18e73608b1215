* ldo and bandgap testbench
.include header.spice
.include netlist.spice

.param rload=100 istep=5m
.options method=trap

* supply with 20 mV peak-to-peak at 10 MHz switched in late
* the transient starts from the operating point, because its operating point with vddh at zero
* does not converge at ss_cold (start-up has its own deck, ldo_start.sp)
vsup sup0 0 dc {vddh} ac 1
vrip sup1 sup0 dc 0 sin(0 10m 10meg 12u 0)
rsup sup1 vddh 0.2
vbgsup vddh vddh_bg 0
vldosup vddh vddh_ldo 0

xbg vddh_bg vbg ibias iptat 0 bandgap
xriptat iptat 0 0 rppd w=1u l=230u b=0
xldo vddh_ldo vbg vdda 0 ldo

* 25 mA load and a 5 mA step
rl vdda_l 0 {rload}
vlm vdda vdda_l 0
istep vdda 0 dc 0 pulse(0 {istep} 2u 50p 50p 5u 100u)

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
* every figure starts at 1e30 and is printed only once a result has replaced it

* operating point at 25 mA
op
let vbg_v = 1e30
let vdda_v = 1e30
let iq_bandgap_ua = 1e30
let iq_ldo_ua = 1e30
let ibias_ua = 1e30
let ibias_drain_v = 1e30
let vbg_v = v(vbg)
let vdda_v = v(vdda)
let iq_bandgap_ua = i(vbgsup)*1e6
let iq_ldo_ua = (i(vldosup) - i(vlm))*1e6
let ibias_ua = i(vsink)*1e6
let ibias_drain_v = v(ibias)
let vdda_error_pct = (vdda_v/2.5 - 1)*100
foreach name vbg_v vdda_v vdda_error_pct iq_bandgap_ua iq_ldo_ua ibias_ua ibias_drain_v
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end

* sink and ptat compliance
dc vdrain 0.3 1.0 0.7
let ibias_ua_at_0v3 = 1e30
let ibias_ua_at_1v0 = 1e30
let ibias_ua_at_0v3 = -i(vdrain)[0]*1e6
let ibias_ua_at_1v0 = -i(vdrain)[1]*1e6
foreach name ibias_ua_at_0v3 ibias_ua_at_1v0
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end
dc vptat 0.3 1.6 1.3
let iptat_ua_at_0v3 = 1e30
let iptat_ua_at_1v6 = 1e30
let iptat_ua_at_0v3 = i(vptat)[0]*1e6
let iptat_ua_at_1v6 = i(vptat)[1]*1e6
foreach name iptat_ua_at_0v3 iptat_ua_at_1v6
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end

* rejection of vddh, small signal
ac dec 20 100k 100meg
let rejection_1mhz_db = 1e30
let rejection_10mhz_db = 1e30
meas ac gain_1mhz_db find vdb(vdda) at=1e6
meas ac gain_10mhz_db find vdb(vdda) at=10e6
let rejection_1mhz_db = -gain_1mhz_db
let rejection_10mhz_db = -gain_10mhz_db
foreach name rejection_1mhz_db rejection_10mhz_db
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end

* output noise, 10 kHz to 100 MHz
* the integrated noise is the current plot after the analysis
noise v(vdda) vsup dec 20 10k 100meg
let vdda_noise_uv = 1e30
let vdda_noise_uv = onoise_total*1e6
foreach name vdda_noise_uv
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end

* start, load step and ripple
tran 1n 14u 0 1n
let vdda_25ma = 1e30
let vdda_30ma = 1e30
let step_min = 1e30
let step_max = 1e30
let ripple_pp = 1e30
let vdda_released = 1e30
let supply_pp = 1e30
meas tran vdda_25ma avg v(vdda) from=1u to=2u
meas tran vdda_30ma avg v(vdda) from=6u to=7u
meas tran step_min min v(vdda) from=2u to=7u
meas tran step_max max v(vdda) from=7u to=12u
meas tran vdda_released avg v(vdda) from=11u to=12u
meas tran ripple_pp pp v(vdda) from=13u to=14u
meas tran supply_pp pp v(vddh) from=13u to=14u
foreach name vdda_25ma vdda_30ma step_min step_max vdda_released ripple_pp supply_pp
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  end
end

* a transient cut short clips the measure windows without an error, so its end is checked
let tran_end = time[length(time) - 1]
if tran_end < 13.99u
  echo "ldo_tb: error, the transient stopped at $&tran_end s"
  set failed
end
if $?failed
  quit 1
end

* settling is the last sample more than 5 mV from the level that follows, within 5 us of the edge
let after_step = (time gt 2u) * (time lt 6.9u)
let step_outside = (abs(v(vdda) - vdda_30ma) gt 5m) * after_step
let step_settle_ns = (vecmax(step_outside*time) - 2u)*1e9
let after_release = (time gt 7u) * (time lt 11.9u)
let release_outside = (abs(v(vdda) - vdda_released) gt 5m) * after_release
let release_settle_ns = (vecmax(release_outside*time) - 7u)*1e9
if step_settle_ns < 0
  let step_settle_ns = 0
end
if release_settle_ns < 0
  let release_settle_ns = 0
end

let vdda_25ma_v = vdda_25ma
let load_regulation_mv = (vdda_25ma - vdda_30ma)*1000
let droop_mv = (vdda_25ma - step_min)*1000
let overshoot_mv = (step_max - vdda_released)*1000
let ripple_rejection_db = 20*log10(supply_pp/ripple_pp)
foreach name vdda_25ma_v load_regulation_mv droop_mv step_settle_ns overshoot_mv release_settle_ns ripple_rejection_db
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end

* ptat output across temperature, last because it leaves the corner's own
option temp=-40
op
let iptat_ua_m40c = 1e30
let iptat_ua_m40c = i(vptat)*1e6
foreach name iptat_ua_m40c
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end
option temp=27
op
let iptat_ua_27c = 1e30
let iptat_ua_27c = i(vptat)*1e6
foreach name iptat_ua_27c
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end
option temp=125
op
let iptat_ua_125c = 1e30
let iptat_ua_125c = i(vptat)*1e6
foreach name iptat_ua_125c
  let figure = 1e30
  let figure = $name
  if figure > 1e29
    echo "ldo_tb: error, no result for $name"
    set failed
  else
    echo "$name = $&figure"
  end
end

if $?failed
  quit 1
end
quit 0
.endc
.end
