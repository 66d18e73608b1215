NAKAR regulator operating point, for the initial conditions of the larger decks

.include header.spice
.include cells.spice

vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
xbg vddh vbg ibias iptat 0 bandgap
xldo vddh vbg vdda 0 ldo
* about the oscillator, buffers and dividers
rload vdda 0 100
rbias vdd ibias 20k
xriptat iptat 0 0 rppd w=1u l=230u b=0

.control
op
echo "bias_core = $&v(xbg.core)"
echo "bias_vbg = $&v(vbg)"
echo "bias_vdda = $&v(vdda)"
quit
.endc
.end
