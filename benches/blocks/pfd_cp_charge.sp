pfd and charge pump, charge per reference cycle against feedback lag
.include header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist.spice

* fb lags ref by phase (negative: fb leads)
.param phase=0
.param vhold=0.6
* pump code 3, about 370 ua
.param code0=1 code1=1 code2=0

vdd vdd 0 {vdd}
ven en 0 {vdd}
iref ibias 0 20u

* code and hold pins behind the logic's 1 kohm
vc0 c0src 0 {code0*vdd}
vc1 c1src 0 {code1*vdd}
vc2 c2src 0 {code2*vdd}
rc0 c0src icp0 1k
rc1 c1src icp1 1k
rc2 c2src icp2 1k
rhl 0 hold_in 1k

* reference and feedback sources, 500 mhz, 50 ohm, 50 ps edges, each through its own ref_buf and ref_div4 load
vref refsrc 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
rref refsrc refin 50
vfb fbsrc 0 pulse(0 {vdd} {1n+phase} 50p 50p 950p 2n)
rfb fbsrc fbin 50
xrbuf refin ref vdd 0 ref_buf
xfbuf fbin fb vdd 0 ref_buf
xdiv ref vdd clk4 vdd 0 ref_div4
xfbload fb vdd fb4 vdd 0 ref_div4

xpfd ref fb en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 hold_in vdd 0 cp
xlf vctrl 0 loop_filter
xwv vctrl 0 cparasitic c=100f

* vctrl held through 10 ohm, so the source takes the whole pump charge
vh hold 0 {vhold}
rh hold vctrl 10
.ic v(vctrl)={vhold} v(xlf.mid)={vhold}

* static pump currents, switches held
xsu vdd 0 0 vdd vsu ibias2 icp0 icp1 icp2 hold_in vdd 0 cp
isu ibias2 0 20u
vsu hold vsu 0
xsd 0 vdd vdd 0 vsd ibias3 icp0 icp1 icp2 hold_in vdd 0 cp
isd ibias3 0 20u
vsd vsd hold 0

.control
set noaskquit
option method=trap

op
let inom = -(i(vsu)+i(vsd))/2
let ia = inom*1e6
echo icp_ua = $&ia
set icp = $&inom
destroy all

* the fourth cycle is read, after the dummy node has taken up the error's charge
set gains = ( )
foreach ph 0 20p 50p 100p -20p -50p -100p
  alterparam phase = $ph
  reset
  tran 2p 8n 0 2p
  meas tran q integ i(vh) from=6n to=8n
  let qc = q*1e15
  let pps = $ph*1e12
  if $ph = 0
    let h = v(vdd)[0]/2
    meas tran wupb trig v(upb) val=$&h fall=4 targ v(upb) val=$&h rise=4
    meas tran wdn trig v(dn) val=$&h rise=4 targ v(dn) val=$&h fall=4
    let ov = (wupb+wdn)/2*1e12
    echo overlap_ps = $&ov
    set q0 = $&q
    echo phase_ps = 0 charge_fc = $&qc
  else
    let gain = (q-$q0)/($icp*$ph)
    echo phase_ps = $&pps charge_fc = $&qc charge_gain = $&gain
    set gains = ( $gains $&gain )
  end
  destroy all
end

let g = vector(6)
let k = 0
foreach value $gains
  let g[k] = $value
  let k = k + 1
end
let gmin = vecmin(g)
let gmax = vecmax(g)
echo charge_gain_min = $&gmin
echo charge_gain_max = $&gmax
.endc
.end
