.subckt vco outp outn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre iptat vdda vdd vss
xcore outp outn emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre iptat vdda vdd vss vco_core
xcoil outp outn vdda vss coil
xlx tail emit vss tail_inductor
xcx tail vss cap_cmim w=44.7u l=44.7u ; 3 pf, a short at twice the carrier, never larger because 10 pf with the emitter node's 1.8 pf made the envelope squeg
.ends vco
