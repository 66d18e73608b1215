.subckt tail_inductor a b vss
lx a a1 30.9p ; with the 1.2 pf c_x puts 32 ghz near c_s code 4 at slow and 23 at fast
rx a1 b 0.506 tc1=3.8e-3 ; q 11.9 at 32 ghz and 27 c with the substrate loss, aluminium top metal as in the coil

* substrate
xcsuba a suba cparasitic c=3f ; estimate for a small single turn
rsuba suba vss 400
xcsubb b subb cparasitic c=3f
rsubb subb vss 400
.ends tail_inductor
