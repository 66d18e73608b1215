.subckt coil p n ct vss
* halves
* k of 0.4 is a typical figure for the two halves of a single-turn symmetric octagon, so the differential
* inductance is 2*0.143*(1+0.4) = 0.4 nh and the common-mode inductance at twice the carrier is about 43 ph
* the series resistance carries the 3800 ppm/k of the aluminium top metal (TopMetal2, SG13G2 process specification, resistance parameters)
lp p p1 0.143n
rp p1 ct 1.57 tc1=3.8e-3 ; q 11.9 at 16 ghz and 27 c with the substrate loss, 8.8 at 125 c
ln n1 n 0.143n ; wound so that the differential current adds to the flux of lp
rn ct n1 1.57 tc1=3.8e-3
kpn lp ln 0.4

* substrate
xcsubp p subp cparasitic c=8f ; estimate for a 0.4 nh octagon
rsubp subp vss 400 ; substrate spreading resistance under the turn
xcsubn n subn cparasitic c=8f
rsubn subn vss 400
.ends coil
