.subckt tail_inductor a b vss
lx a a1 63.5p ; resonates the 390 ff at the emitter node at 32 ghz with c_s at mid code
rx a1 b 1.04 tc1=3.8e-3 ; q 11.9 at 32 ghz and 27 c with the substrate loss, aluminium top metal as in the coil

* substrate
xcsuba a suba cparasitic c=3f ; estimate for a small single turn
rsuba suba vss 400
xcsubb b subb cparasitic c=3f
rsubb subb vss 400
.ends tail_inductor
