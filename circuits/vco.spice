.subckt vco outp outn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre iptat vdda vdd vss
xcore outp outn emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre iptat vdda vdd vss vco_core
xcoil outp outn vdda vss coil
xlx tail emit vss tail_inductor
xcx tail vss cap_cmim w=81.6u l=81.6u ; 10 pf, its 0.5 ohm at twice the carrier costs the tail inductor little of its q
.ends vco
