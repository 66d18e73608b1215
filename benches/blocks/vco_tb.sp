* vco with vco_buf, loaded by the first divider and the output buffer inputs
.include header.spice
.include netlist.spice

.param band=16 cs=16 tsel=3 vctrl=0.6
.param tsettle=3n tstop=4.5n
.csparam band={band} cs={cs} tsettle={tsettle} tstop={tstop}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* supplies, the oscillator branch metered on its own, and the bandgap for the varactor bias's ptat current
vvddh vddh 0 {vddh}
xbg vddh vbg ibias iptat 0 bandgap
rbias vdd ibias 20k
vvdda vddasrc 0 dc 2.5
rvdda vddasrc vdda 0.2
vmeter vdda vddavco dc 0
vvdd vdd 0 dc {vdd}

* control voltage and codes
vvctrl vctrlsrc 0 dc {vctrl}
rvctrl vctrlsrc vctrl 1k
vband0 b0 0 dc {vdd*bit(band,0)}
vband1 b1 0 dc {vdd*bit(band,1)}
vband2 b2 0 dc {vdd*bit(band,2)}
vband3 b3 0 dc {vdd*bit(band,3)}
vband4 b4 0 dc {vdd*bit(band,4)}
rband0 b0 band0 1k
rband1 b1 band1 1k
rband2 b2 band2 1k
rband3 b3 band3 1k
rband4 b4 band4 1k
vcs0 c0 0 dc {vdd*bit(cs,0)}
vcs1 c1 0 dc {vdd*bit(cs,1)}
vcs2 c2 0 dc {vdd*bit(cs,2)}
vcs3 c3 0 dc {vdd*bit(cs,3)}
vcs4 c4 0 dc {vdd*bit(cs,4)}
rcs0 c0 cs0 1k
rcs1 c1 cs1 1k
rcs2 c2 cs2 1k
rcs3 c3 cs3 1k
rcs4 c4 cs4 1k
vtsel0 t0 0 dc {vdd*bit(tsel,0)}
vtsel1 t1 0 dc {vdd*bit(tsel,1)}
rtsel0 t0 tsel0 1k
rtsel1 t1 tsel1 1k

* oscillator and buffer
xvco tankp tankn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 0 gate_pre iptat vddavco vdd 0 vco
rgate_pre 0 gate_pre 1k
xbuf tankp tankn clkp clkn vdda 0 vco_buf

* divider clock pair, 4 ma
xqdp divn clkp divemit 0 npn13G2 Nx=2
xqdn divp clkn divemit 0 npn13G2 Nx=2
rdp vdda divp 100
rdn vdda divn 100
idiv divemit 0 dc 4m

* output buffer pair, 10 ma
xqop outbn clkp outemit 0 npn13G2 Nx=8
xqon outbp clkn outemit 0 npn13G2 Nx=8
rop vdda outbp 40
ron vdda outbn 40
iout outemit 0 dc 10m

.ic v(tankp)=2.505 v(tankn)=2.495
.options method=trap

.control
tran 1.25p $&tstop 0 1.25p
rusage trantime tranpoints

* frequency over 20 cycles and levels, after start-up
let dout = v(clkp) - v(clkn)
let dtank = v(tankp) - v(tankn)
meas tran tfirst when dout=0 rise=1 td=$&tsettle
meas tran tlast when dout=0 rise=21 td=$&tsettle
let freq_ghz = 20/(tlast - tfirst)/1e9
meas tran tankmax max v(tankp) from=$&tfirst to=$&tlast
meas tran tankmin min v(tankp) from=$&tfirst to=$&tlast
meas tran clkmax max v(clkp) from=$&tfirst to=$&tlast
meas tran clkmin min v(clkp) from=$&tfirst to=$&tlast
meas tran clkavg avg v(clkp) from=$&tfirst to=$&tlast
meas tran emitmax max v(xvco.emit) from=$&tfirst to=$&tlast
meas tran emitmin min v(xvco.emit) from=$&tfirst to=$&tlast
meas tran vcoavg avg i(vmeter) from=$&tfirst to=$&tlast
meas tran vddaavg avg i(vvdda) from=$&tfirst to=$&tlast
let vco_ma = vcoavg*1e3
let vdda_ma = -vddaavg*1e3
let tank_amp = (tankmax - tankmin)/2
let clk_amp = (clkmax - clkmin)/2
let threshold = 1.8*tank_amp
meas tran tstart when dtank=$&threshold rise=1

* device stress after the initial step
let vbc = max(v(xvco.xcore.basep) - v(tankp), v(xvco.xcore.basen) - v(tankn))
let vce = max(v(tankp) - v(xvco.emit), v(tankn) - v(xvco.emit))
let vbe = max(v(xvco.xcore.basep) - v(xvco.emit), v(xvco.xcore.basen) - v(xvco.emit))
let vbe_rev = min(v(xvco.xcore.basep) - v(xvco.emit), v(xvco.xcore.basen) - v(xvco.emit))
let vgate = max(v(xvco.xcore.gatep), v(xvco.xcore.gaten))
let vgate_min = min(v(xvco.xcore.gatep), v(xvco.xcore.gaten))
let vfollow = max(v(vdda) - v(xbuf.followp), v(vdda) - v(xbuf.follown))
meas tran vbc_max max vbc from=0.2n
meas tran vce_max max vce from=0.2n
meas tran vbe_max max vbe from=0.2n
meas tran vbe_min min vbe_rev from=0.2n
meas tran var_gate_max max vgate from=0.2n
meas tran var_gate_min min vgate_min from=0.2n
meas tran tail_max max v(xvco.tail) from=0.2n
meas tran tail_min min v(xvco.tail) from=0.2n
meas tran follow_vce_max max vfollow from=0.2n

* off switch drains of both banks
let off_max = 0
let off_min = 2
let on_min = 2
let k = 0
while k < 5
  let bit = floor(band/2^k) - 2*floor(band/2^(k+1))
  meas tran hip max v(xvco.xcore.bandp$&k) from=0.2n
  meas tran lop min v(xvco.xcore.bandp$&k) from=0.2n
  meas tran hin max v(xvco.xcore.bandn$&k) from=0.2n
  meas tran lon min v(xvco.xcore.bandn$&k) from=0.2n
  if bit = 0
    let off_max = max(off_max, max(hip, hin))
    let off_min = min(off_min, min(lop, lon))
  else
    let on_min = min(on_min, min(lop, lon))
  end
  let bit = floor(cs/2^k) - 2*floor(cs/2^(k+1))
  meas tran hit max v(xvco.xcore.trim$&k) from=0.2n
  meas tran lot min v(xvco.xcore.trim$&k) from=0.2n
  if bit = 0
    let off_max = max(off_max, hit)
    let off_min = min(off_min, lot)
  else
    let on_min = min(on_min, lot)
  end
  let k = k + 1
end

echo "freq_ghz = $&freq_ghz"
echo "tank_amp = $&tank_amp"
echo "clk_amp = $&clk_amp"
echo "clk_cm = $&clkavg"
echo "startup_ns = $&tstart"
echo "vco_vdda_ma = $&vco_ma"
echo "vdda_ma = $&vdda_ma"
echo "emit_max = $&emitmax"
echo "emit_min = $&emitmin"
echo "vbc_max = $&vbc_max"
echo "vce_max = $&vce_max"
echo "vbe_max = $&vbe_max"
echo "vbe_min = $&vbe_min"
echo "var_gate_max = $&var_gate_max"
echo "var_gate_min = $&var_gate_min"
echo "tail_node_max = $&tail_max"
echo "tail_node_min = $&tail_min"
echo "follow_vce_max = $&follow_vce_max"
echo "off_drain_max = $&off_max"
echo "off_drain_min = $&off_min"
echo "on_drain_min = $&on_min"
.endc
.end
