.subckt tail_inductor a b vss
lx a a1 63.5p ; resonates the 390 ff at the emitter node at 32 ghz with c_s at mid code
rx a1 b 1.16 ; q 11 at 32 ghz

* substrate
xcsuba a vss cparasitic c=3f ; estimate for a small single turn
xcsubb b vss cparasitic c=3f ; as xcsuba
.ends tail_inductor
