tail current after steps of the tail setting, with the reference precharged for 0.1 us after each step
.include header.spice
.include netlist.spice

.param precharge=1

vvddh vddh 0 dc {vddh}
vvdda vdda 0 dc 2.5
vvdd vdd 0 dc {vdd}

* bias currents from the bandgap
xbg vddh vbg ibias iptat 0 bandgap
rbias vdd ibias 20k

* band 16, c_s code 16, tail from I3 to I1, I2 and I1 again at 1, 3 and 5 us
vctrl vctrl 0 dc 0.6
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
vt0 t0 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
vt1 t1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)
vp p 0 pwl(0 0 1u 0 1.001u {vdd*precharge} 1.1u {vdd*precharge} 1.101u 0 3u 0 3.001u {vdd*precharge}
+ 3.1u {vdd*precharge} 3.101u 0 5u 0 5.001u {vdd*precharge} 5.1u {vdd*precharge} 5.101u 0)
rt0 t0 tsel0 1k
rt1 t1 tsel1 1k
rpre p pre 1k
rgate_pre 0 gate_pre 1k

* the oscillator at rest, its tail current sensed at the emitter node
* with no start-up kick the noiseless tank stays at its operating point, and the tail reference sees the same leg
* switching as when it runs
xcore colp coln emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd 0 vco_core
xcoil colp coln vdda 0 coil
xlx tail sense 0 tail_inductor
xcx tail 0 cap_cmim w=44.7u l=44.7u
vsense sense emit dc 0

.options method=trap
.tran 2n 7u 0 2n

.control
run
let itail = -i(vsense)
meas tran i_early1 find itail at=1.5u
meas tran i_late1 find itail at=2.6u
let ma1 = i_late1*1e3
let drift1 = (i_late1 - i_early1)*1e6
echo "step1_tail_ma = $&ma1"
echo "step1_drift_ua = $&drift1"
meas tran i_early2 find itail at=3.5u
meas tran i_late2 find itail at=4.6u
let ma2 = i_late2*1e3
let drift2 = (i_late2 - i_early2)*1e6
echo "step2_tail_ma = $&ma2"
echo "step2_drift_ua = $&drift2"
meas tran i_early3 find itail at=5.5u
meas tran i_late3 find itail at=6.6u
let ma3 = i_late3*1e3
let drift3 = (i_late3 - i_early3)*1e6
echo "step3_tail_ma = $&ma3"
echo "step3_drift_ua = $&drift3"
quit
.endc
.end
