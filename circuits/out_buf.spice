.subckt out_buf inp inn outp outn vdda vss

* switching pair, about 1.2 ma an emitter at full switch
xqa colp inp tail vss npn13G2 Nx=8 ; near peak ft at full current
xqb coln inn tail vss npn13G2 Nx=8

* collector loads, about 90 ohm
xrla vdda colp vss rppd w=18u l=6u b=0 ; about 0.8 v of swing at 9.5 ma
xrlb vdda coln vss rppd w=18u l=6u b=0

* tail, thin oxide because its drain stays below 1.3 v
xmtail tail nref vss vss sg13_lv_nmos w=105u l=0.5u ng=20 ; 9.5 ma, 0.2 v of saturation margin
xmref nref nref vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; 1 to 21 mirror
xrref vdda nref vss rppd w=2u l=29u b=0 ; 0.45 ma reference

* ac coupling, about 12 times the load
xcca colp outn cap_cmim w=20u l=20u ; 600 ff
xccb coln outp cap_cmim w=20u l=20u

* wiring
xcw1 colp vss cparasitic c=10f
xcw2 coln vss cparasitic c=10f
xcw3 outp vss cparasitic c=8f
xcw4 outn vss cparasitic c=8f
xcw5 tail vss cparasitic c=10f

.ends out_buf
