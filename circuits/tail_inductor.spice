.subckt tail_inductor a b vss
lx a a1 43p ; with the varactors' conversion, centres the bias-step zero near c_s code 16 at tt
rx a1 b 0.704 tc1=3.8e-3 ; q 11.9 at 32 ghz and 27 c with the substrate loss, aluminium top metal as in the coil

* substrate
xcsuba a suba cparasitic c=3f ; estimate for a small single turn
rsuba suba vss 400
xcsubb b subb cparasitic c=3f
rsubb subb vss 400
.ends tail_inductor
