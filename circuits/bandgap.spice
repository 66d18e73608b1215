.subckt bandgap vddh vbg ibias iptat vss

* brokaw core, area 1 to 8
* the kit draws 10 % of area mismatch per instance whatever nx, so the one-emitter side is split in four
* to keep the offset that the core amplifies by about 7 down
xq1a c1 core emit1 vss npn13G2 Nx=1 ; low current density, so the emitter resistance's spread hardly moves vbg
xq1b c1 core emit1 vss npn13G2 Nx=1
xq1c c1 core emit1 vss npn13G2 Nx=1
xq1d c1 core emit1 vss npn13G2 Nx=1
xq2a c2 core emit2 vss npn13G2 Nx=4 ; eight emitters for the vbe difference
xq2b c2 core emit2 vss npn13G2 Nx=4
xq2c c2 core emit2 vss npn13G2 Nx=4
xq2d c2 core emit2 vss npn13G2 Nx=4
xq2e c2 core emit2 vss npn13G2 Nx=4
xq2f c2 core emit2 vss npn13G2 Nx=4
xq2g c2 core emit2 vss npn13G2 Nx=4
xq2h c2 core emit2 vss npn13G2 Nx=4
xr1 emit2 emit1 vss rppd w=1u l=10u b=0 ; 2.7 kohm sets 20 ua a branch from vt ln 8
xr2 emit1 vss vss rppd w=1u l=30u b=0 ; sets the ptat share, balanced for the least vbg spread over corners

* collector mirror, diode on the wide side
xm1 col1 col2 vddh vddh sg13_hv_pmos w=12u l=2u ng=2 ; wide enough to stay saturated at 3.135 v and 125 c
xm2 col2 col2 vddh vddh sg13_hv_pmos w=12u l=2u ng=2
xcc col1 vss cap_cmim w=25u l=25u ; dominant pole of the core loop

* collector cascodes, held at the driver's diode voltage to keep both cores near vce 0.5 to 1.2 v
xmca col1 fdrn c1 vss sg13_hv_nmos w=40u l=1u ng=4 ; wide so its vgs stays low at slow
xmcb col2 fdrn c2 vss sg13_hv_nmos w=40u l=1u ng=4

* base driver
* the core sits at its own zero-tc point near 1.03 v, and the tap lifts the output to 1.2 v
xmf fdrn col1 vref vss sg13_hv_nmos w=32u l=1u ng=4 ; wide for a low col1, which is xm1's headroom
xmfd fdrn fdrn vddh vddh sg13_hv_pmos w=12u l=2u ng=3 ; three times the sink copy
xr3a vref core vss rppd w=1u l=15.7u b=0 ; tap ratio lifts the core to 1.2 v
xr3b core vss vss rppd w=1u l=100u b=0 ; 26 kohm, 40 ua of driver current

* start-up
xmpu start vss vddh vddh sg13_hv_pmos w=0.5u l=20u ; weak pull-up, about 2 ua
xmkill start core vss vss sg13_hv_nmos w=2u l=1u ; strong enough to hold start low at 1 v
xmst col2 start vss vss sg13_hv_nmos w=1u l=1u ; small, only has to kick the mirror

* output filter
xrf vref vbg vss rppd w=1u l=76u b=0 ; 20 kohm, so that vbg settles within the start-up budget
xcf vbg vss cap_cmim w=60u l=60u ; 5.4 pf, corner near 1.5 mhz

* bias sink
* a third of the driver current plus a third of the ptat branch, so the sink rises with
* temperature by about as much as rppd does
xmbv bsum fdrn vddh vddh sg13_hv_pmos w=4.07u l=2u ; 13 ua from the driver
xmbp bsum col2 vddh vddh sg13_hv_pmos w=4.11u l=2u ; 7 ua from the ptat branch
xmbn bsum bsum vss vss sg13_hv_nmos w=16u l=2u ng=2 ; wide for 0.3 v compliance of the sink
xmsink ibias bsum vss vss sg13_hv_nmos w=16u l=2u ng=2

* ptat output
xmpt iptat col2 vddh vddh sg13_hv_pmos w=5.75u l=2u ; half the core branch, 10 ua at 27 c

* wiring
xcw1 col1 vss cparasitic c=10f
xcw2 vbg vss cparasitic c=50f
xcw3 ibias vss cparasitic c=20f
xcw4 iptat vss cparasitic c=20f

.ends bandgap
