NAKAR regulator start-up from a 2 us vddh ramp, with the oscillator's load on vdda

.include header.spice
.include cells.spice
.options method=trap

* supplies, vddh ramped from zero through the package's 0.2 ohm
vsup sup0 0 dc 0 pwl(0 0 2u {vddh})
rsup sup0 vddh 0.2
vvdd vdd 0 {vdd}

xbg vddh vbg ibias iptat 0 bandgap
xldo vddh vbg vdda 0 ldo

* about the oscillator, buffers and dividers, the pump's bias and the ptat input
rload vdda 0 100
rbias vdd ibias 20k
xriptat iptat 0 0 rppd w=1u l=230u b=0

.control
tran 2n 6u 0 2n
rusage trantime tranpoints

* final value from the last microsecond, then the last sample outside 2 % of it
meas tran vdda_final avg v(vdda) from=5u to=6u
meas tran vdda_peak max v(vdda) from=0 to=6u
if vdda_final < 2.4 or vdda_final > 2.6
  echo "ldo_start: error, vdda ends at $&vdda_final V"
  quit 1
end
let outside = abs(v(vdda) - vdda_final) gt 0.02*vdda_final
let last_outside = vecmax(outside*time)
if last_outside > 5u
  echo "ldo_start: error, vdda is still outside 2 % after 5 us"
  quit 1
end

* the next sample is at most 2 ns later, which keeps the figure on the safe side
let ldo_start_us = (last_outside + 2n)*1e6
echo "ldo_start_us = $&ldo_start_us"
echo "ldo_start_peak_v = $&vdda_peak"
quit 0
.endc
.end
