.subckt ldo vddh vbg vdda vss

* bias
xrbias vddh ncas vss rppd w=1u l=50u b=0 ; about 33 ua at 3.3 v
xmcasd ncas ncas nbias vss sg13_hv_nmos w=2u l=2u ; puts the cascode gates near 2.9 v
xmbias nbias nbias vss vss sg13_hv_nmos w=4u l=2u
xcncas ncas vss cap_cmim w=80u l=80u ; 9.6 pf, sets the share of supply ripple on the cascode gates
xmpbn pbias nbias vss vss sg13_hv_nmos w=4u l=2u
xmpb pbias pbias vddh vddh sg13_hv_pmos w=4u l=2u

* error amplifier
xmtail tail nbias vss vss sg13_hv_nmos w=36u l=2u ng=4 ; 300 ua, for the cascode gm that the miller path needs in a load step
xmin1 cas1 fb tail vss sg13_hv_nmos w=60u l=1u ng=6
xmin2 cas2 vbg tail vss sg13_hv_nmos w=60u l=1u ng=6
xmc1 load ncas cas1 vss sg13_hv_nmos w=60u l=0.5u ng=6 ; short, low vgs for headroom
xmc2 gate ncas cas2 vss sg13_hv_nmos w=60u l=0.5u ng=6
xml1 load load vddh vddh sg13_hv_pmos w=30u l=1u ng=4
xml2 gate load vddh vddh sg13_hv_pmos w=30u l=1u ng=4

* compensation
* the miller current enters at the cascode source so that the gate is not tied to vdda and
* follows vddh through the pass device's own gate-source capacitance, and a gate capacitor to vddh
* is left out because its charge slows the response to a load step
xcm cas2 vdda cap_cmim w=240u l=240u ; 86 pf, sets the loop crossover
* a little supply ripple into the cascode source lifts the gate slightly more than vddh, which
* offsets the ripple that the pass device's output conductance lets through
xcff cas2 vddh cap_cmim w=65u l=65u ; 6.3 pf, sized for the best worst corner at 10 mhz

* start-up
* the pass device's gate capacitance drags its gate up with a rising vddh, and the amplifier alone
* is slow to pull it back, so this branch adds about 800 ua to the amplifier's output side until
* vdda passes 94 % of its final value, and the miller capacitor then limits the slew
xmst stail pbias vddh vddh sg13_hv_pmos w=1.2u l=2u ; 10 ua, speed does not matter here
xms1 sout fbhi stail vddh sg13_hv_pmos w=10u l=1u
xms2 smir vbg stail vddh sg13_hv_pmos w=10u l=1u
xms3 smir smir vss vss sg13_hv_nmos w=2u l=1u
xms4 sout smir vss vss sg13_hv_nmos w=2u l=1u
xmsw cas2 sout slim vss sg13_hv_nmos w=4u l=0.5u
xmsl slim nbias vss vss sg13_hv_nmos w=96u l=2u ng=10

* pass device
* the gate charge that a load step needs grows with the square of the channel length, so the
* channel is the kit's shortest, for 30 ma at 0.6 v dropout at slow and 125 c
xmpass vdda gate vddh vddh sg13_hv_pmos w=680u l=0.4u ng=68 m=4

* feedback divider, with a tap for the start-up release
* the ratio puts vdda at 2.5 v in the middle of the bandgap's spread over corners, and top and
* bottom have nearly equal lengths so that their contact resistance drops out of the ratio
xrtop vdda fbhi vss rppd w=1u l=31.34u b=0 ; 150 ua, also the minimum load
xrtap fbhi fb vss rppd w=1u l=1.705u b=0 ; release at 94 %
xrbot fb vss vss rppd w=1u l=30.69u b=0

* output decoupling, 375 pf
xco1 vdda vss cap_cmim w=224u l=224u ; 75 pf each
xco2 vdda vss cap_cmim w=224u l=224u
xco3 vdda vss cap_cmim w=224u l=224u
xco4 vdda vss cap_cmim w=224u l=224u
xco5 vdda vss cap_cmim w=224u l=224u

* output damping
* a little of vdda on the pass gate damps the resonance of the loop's inductive output with the
* output capacitors at 30 to 60 mhz, and more costs rejection at 10 mhz at slow
xcx vdda gate cap_cmim w=32u l=32u ; 1.5 pf

* wiring
xcw1 gate vss cparasitic c=200f
xcw2 vdda vss cparasitic c=1p
xcw3 cas2 vss cparasitic c=50f
xcw4 fbhi vss cparasitic c=5f
xcw5 sout vss cparasitic c=5f

.ends ldo
