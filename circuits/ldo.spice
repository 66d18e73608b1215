.subckt ldo vddh vbg vdda vss

* bias
xrbias vddh ncas vss rppd w=1u l=50u b=0 $ about 33 uA at 3.3 V
xmcasd ncas ncas nbias vss sg13_hv_nmos w=2u l=2u $ puts the cascode gates near 2.9 V
xmbias nbias nbias vss vss sg13_hv_nmos w=4u l=2u
* hold the cascode gates still, since their ripple reaches the pass gate through the miller capacitor
xcncas ncas vss cap_cmim w=80u l=80u $ 9.6 pF

* error amplifier
xmtail tail nbias vss vss sg13_hv_nmos w=12u l=2u $ 100 uA, three times the bias
xmin1 cas1 fb tail vss sg13_hv_nmos w=20u l=1u
xmin2 cas2 vbg tail vss sg13_hv_nmos w=20u l=1u
xmc1 load ncas cas1 vss sg13_hv_nmos w=20u l=0.5u $ short, low vgs for headroom
xmc2 gate ncas cas2 vss sg13_hv_nmos w=20u l=0.5u
xml1 load load vddh vddh sg13_hv_pmos w=10u l=1u
xml2 gate load vddh vddh sg13_hv_pmos w=10u l=1u

* compensation
* the miller current enters at the cascode source so that the gate is not tied to vdda and
* keeps following vddh, and the gate capacitor to vddh holds the source-gate ripple down at 10 MHz
xcm cas2 vdda cap_cmim w=140u l=140u $ 29 pF, sets the loop crossover
xcg gate vddh cap_cmim w=250u l=250u $ 94 pF

* pass device, long channel for low output conductance
xmpass vdda gate vddh vddh sg13_hv_pmos w=8000u l=1.2u ng=400 $ 30 mA at 0.6 V dropout, slow and 125 C

* feedback divider
xrtop vdda fb vss rppd w=1u l=12.45u b=0 $ 400 uA, also the minimum load
xrbot fb vss vss rppd w=1u l=11.5u b=0

* output decoupling, 375 pF
xco1 vdda vss cap_cmim w=224u l=224u $ 75 pF each
xco2 vdda vss cap_cmim w=224u l=224u
xco3 vdda vss cap_cmim w=224u l=224u
xco4 vdda vss cap_cmim w=224u l=224u
xco5 vdda vss cap_cmim w=224u l=224u

* wiring
xcw1 gate vss cparasitic c=200f
xcw2 vdda vss cparasitic c=1p

.ends ldo
