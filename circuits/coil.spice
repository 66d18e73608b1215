.subckt coil p n ct vss
* halves
lp p p1 0.2n ; 0.4 nh across the coil
rp p1 ct 1.83 ; q 11 at 16 ghz
ln n n1 0.2n ; as lp
rn n1 ct 1.83 ; as rp

* substrate
xcsubp p vss cparasitic c=8f ; estimate for a 0.4 nh octagon
xcsubn n vss cparasitic c=8f ; as xcsubp
.ends coil
