pfd, charge pump and loop filter bench
.include header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist.spice

* fb lags ref by phase (negative: fb leads)
.param phase=0
.param vhold=0.6
.param rhold=10
* pump code 4, about 430 ua
.param code0=0 code1=0 code2=1

* separate supplies give each block's current
vdd vdd 0 {vdd}
vdr vdr 0 {vdd}
vdv vdv 0 {vdd}
vdp vdp 0 {vdd}
vdc vdc 0 {vdd}
ven en 0 {vdd}
iref ibias 0 20u

* code and hold pins behind the logic's 1 kohm
vc0 c0src 0 {code0*vdd}
vc1 c1src 0 {code1*vdd}
vc2 c2src 0 {code2*vdd}
rc0 c0src icp0 1k
rc1 c1src icp1 1k
rc2 c2src icp2 1k
vhl hlsrc 0 0
rhl hlsrc hold_in 1k

* reference and feedback sources, 500 mhz, 50 ohm, 50 ps edges
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refsrc refin 50
vfb fbsrc 0 pulse(0 {vdd} {1n+phase} 50p 50p 950p 2n)
rfb fbsrc fbin 50

* the feedback goes through a second ref_buf to keep both paths alike
xrbuf refin ref vdr 0 ref_buf
xfbuf fbin fb vdd 0 ref_buf
xdiv ref vdd clk4 vdv 0 ref_div4
* the same load on fb, so that the bench adds no skew of its own
xfbload fb vdd fb4 vdd 0 ref_div4
xclkload clk4b clk4 vdd 0 sg13g2_inv_4

xpfd ref fb en up upb dn dnb vdp 0 pfd
xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 hold_in vdc 0 cp
xlf vctrl 0 loop_filter
* varactor and comparator load on vctrl
xwv vctrl 0 cparasitic c=100f

* vctrl held by a dc source behind rhold, or free with rhold large
vh hold 0 {vhold}
rh hold vctrl {rhold}
.ic v(vctrl)={vhold} v(xlf.mid)={vhold}

* static pump currents, switches held
vs vs 0 0.6
xsu vdd 0 0 vdd vsu ibias2 icp0 icp1 icp2 hold_in vdd 0 cp
isu ibias2 0 20u
vsu vs vsu 0
xsd 0 vdd vdd 0 vsd ibias3 icp0 icp1 icp2 hold_in vdd 0 cp
isd ibias3 0 20u
vsd vsd vs 0

.control
set noaskquit
option method=trap

* pump currents against vctrl, switches held
dc vs 0.35 0.85 0.05
let iup = i(vsu)
let idn = i(vsd)
let mis = (iup-idn)/idn
let off = (v(xsu.vrep)-v(vs))*1e3
let k = 0
while k < length(iup)
  let vc = v(vs)[k]
  let a = -iup[k]*1e6
  let b = -idn[k]*1e6
  let m = mis[k]*100
  let r = off[k]
  echo vctrl = $&vc iup_ua = $&a idn_ua = $&b mismatch_pct = $&m replica_offset_mv = $&r
  let k = k + 1
end
let worst = vecmax(abs(mis))*100
echo mismatch_max_pct = $&worst
let inom = -(iup[5]+idn[5])/2
set icp_nominal = $&inom
let supply = v(vdd)[0]
set supply = $&supply
destroy all

* current per code at 0.6 v, mean of up and down
let code = 0
while code < 8
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  let a0 = b0*$supply
  let a1 = b1*$supply
  let a2 = b2*$supply
  alter vc0 = $&a0
  alter vc1 = $&a1
  alter vc2 = $&a2
  op
  let icode = -(i(vsu)+i(vsd))/2*1e6
  echo code = $&code icp_ua = $&icode
  destroy all
  let code = code + 1
end
alter vc0 = 0
alter vc1 = 0
alter vc2 = $supply

* replica trim range, vctrl swept past both ends of the window
* the up gate must stay within a few tens of mV wherever the replica cannot balance
dc vs 0 1.2 0.1
let iup = -i(vsu)*1e6
let vg = v(xsu.g)
let k = 0
while k < length(vg)
  let vc = v(vs)[k]
  let a = iup[k]
  let b = vg[k]
  echo vctrl = $&vc iup_ua = $&a up_gate_v = $&b
  let k = k + 1
end
let span = (vecmax(vg)-vecmin(vg))*1e3
echo up_gate_span_mv = $&span
destroy all

* charge into vctrl per cycle, held vctrl, positive is up
foreach vc 0.35 0.6 0.85
  alterparam vhold = $vc
  if $vc = 0.6
    set phases = ( -200p -50p -10p 0 10p 50p 200p )
  else
    set phases = ( -10p 0 10p )
  end
  foreach ph $phases
    alterparam phase = $ph
    reset
    tran 2p 14n 0 2p
    meas tran q integ i(vh) from=10n to=14n
    let qc = q/2*1e15
    echo vctrl = $vc phase = $ph charge_fc = $&qc
    if $ph = 0
      let h = v(vdd)[0]/2
      meas tran wup trig v(up) val=$&h rise=5 targ v(up) val=$&h fall=5
      meas tran wdn trig v(dn) val=$&h rise=5 targ v(dn) val=$&h fall=5
      meas tran wupb trig v(upb) val=$&h fall=5 targ v(upb) val=$&h rise=5
      meas tran skew trig v(upb) val=$&h fall=5 targ v(dn) val=$&h rise=5
      meas tran iref avg i(vdr) from=10n to=14n
      meas tran idiv avg i(vdv) from=10n to=14n
      meas tran ipfd avg i(vdp) from=10n to=14n
      meas tran icp avg i(vdc) from=10n to=14n
      let a1 = -iref*1e6
      let a2 = -idiv*1e6
      let a3 = -ipfd*1e6
      let a4 = -icp*1e6
      echo vctrl = $vc iref_buf_ua = $&a1 iref_div4_ua = $&a2 ipfd_ua = $&a3 icp_ua = $&a4
      let ov = (wupb+wdn)/2*1e12
      let sk = skew*1e12
      let tstat = q/2/$icp_nominal*1e12
      echo vctrl = $vc overlap_ps = $&ov skew_ps = $&sk static_error_ps = $&tstat
    end
    destroy all
  end
end

* free run from the preset vctrl, fb lagging by 100 ps, so vctrl must rise
* read at the same point of the cycle, after the pump pulses, on vctrl and on c1
alterparam rhold = 1e9
alterparam vhold = 0.6
alterparam phase = 100p
reset
tran 2p 20n 0 2p
meas tran v0 find v(vctrl) at=4n
meas tran v1 find v(vctrl) at=20n
meas tran m0 find v(xlf.mid) at=4n
meas tran m1 find v(xlf.mid) at=20n
let dv = (v1-v0)*1e3
let dm = (m1-m0)*1e3
echo free_run_dvctrl_mv = $&dv free_run_dc1_mv = $&dm
let h = v(vdd)[0]/2
meas tran tdiv trig v(clk4) val=$&h rise=1 targ v(clk4) val=$&h rise=2
let td = tdiv*1e9
echo ref_div4_period_ns = $&td
destroy all

* hold from 0.4 v with the detector disabled
alter ven = 0
alter vhl = $supply
alterparam vhold = 0.4
reset
tran 50p 2u 0 50p
meas tran vh find v(vctrl) at=2u
meas tran th when v(vctrl)=0.59 rise=1
let tsettle = th*1e6
echo hold_vctrl_v = $&vh hold_settle_us = $&tsettle
.endc
.end
