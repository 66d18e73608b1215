.subckt tail_inductor a b vss
lx a a1 20.8p ; puts 32 ghz near c_s code 13 at tt, kept small because the pair's emitter conductance caps the node's q near 1 / (g wl)
rx a1 b 0.3406 tc1=3.8e-3 ; q 11.9 at 32 ghz and 27 c with the substrate loss, aluminium top metal as in the coil

* substrate
xcsuba a suba cparasitic c=3f ; estimate for a small single turn
rsuba suba vss 400
xcsubb b subb cparasitic c=3f
rsubb subb vss 400
.ends tail_inductor
