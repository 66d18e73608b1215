.subckt vco outp outn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd vss
xcore outp outn emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd vss vco_core
xcoil outp outn vdda vss coil
xlx tail emit vss tail_inductor
xcx tail vss cap_cmim w=28.3u l=28.3u ; 1.2 pf, because with 3 pf and the emitter node's 1.8 pf the envelope squegged in the top bands at fast
.ends vco
