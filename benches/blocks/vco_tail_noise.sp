tail noise current into the emitter node of the oscillator, at its operating point with the tail at I3
.include header.spice
.include netlist.spice

vvddh vddh 0 dc {vddh}
vvdda vdda 0 dc 2.5
vvdd vdd 0 dc {vdd}

* bias currents from the bandgap
xbg vddh vbg ibias iptat 0 bandgap
rbias vdd ibias 20k

* band 16, c_s code 16, tail at I3, precharge off
vctrl vctrl 0 dc 0.6 ac 1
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
rt0 high tsel0 1k
rt1 high tsel1 1k
rpre 0 pre 1k
rgate_pre 0 gate_pre 1k

* the oscillator opened at the emitter node to sense the tail current
xcore colp coln emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd 0 vco_core
xcoil colp coln vdda 0 coil
xlx tail sense 0 tail_inductor
xcx tail 0 cap_cmim w=44.7u l=44.7u
vsense sense emit dc 0
hsense tailnoise 0 vsense 1

* klu gives wrong noise figures, so the sparse solver is kept
.options sparse

.control
op
let itail_ma = -i(vsense)*1e3
echo "tail_ma = $&itail_ma"
noise v(tailnoise) vctrl dec 10 1k 10meg
setplot noise1
let k = 0
let found = 0
while k < length(frequency)
  if abs(frequency[k]/1e5 - 1) < 1e-3
    let found = onoise_spectrum[k]*1e9
  end
  let k = k + 1
end
if found = 0
  echo "vco_tail_noise: no point at 100 khz"
  quit 1
end
echo "tail_noise_100k_na = $&found"
quit
.endc
.end
