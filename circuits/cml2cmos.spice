.subckt cml2cmos inp inn out vdd vss

* bias current, about 75 ua a branch at tt
xpref pbias pbias vdd vdd sg13_lv_pmos w=3u l=0.5u
xrref pbias vss vss rppd w=0.5u l=10u ; 5.2 kohm

* input coupling and self bias
xcp inp gp cap_cmim w=6.3u l=6.3u ; 60 ff, beside about 10 ff of gate
xcn inn gn cap_cmim w=6.3u l=6.3u
xrp gp dp vss rppd w=0.5u l=96u ; 50 kohm, corner near 50 mhz
xrn gn dn vss rppd w=0.5u l=96u

* first stage, nmos on a current source, biased at its own gate voltage
* a self-biased inverter sits near threshold at ss, -40 c and 1.14 v and gives no gain at 2 ghz there
xn1p dp gp vss vss sg13_lv_nmos w=4u l=0.13u ; wide, so that the bias point sits low near 0.55 v
xp1p dp pbias vdd vdd sg13_lv_pmos w=3u l=0.5u
xn1n dn gn vss vss sg13_lv_nmos w=4u l=0.13u
xp1n dn pbias vdd vdd sg13_lv_pmos w=3u l=0.5u

* second stage
xn2p ep dp vss vss sg13_lv_nmos w=1.2u l=0.13u ; threshold near the first stage's 0.5 v at slow, for a clock near 50 %
xp2p ep dp vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn2n en dn vss vss sg13_lv_nmos w=1.2u l=0.13u
xp2n en dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* weak cross-coupled pair keeps both sides complementary
xnkp ep en vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak against the second stage
xpkp ep en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnkn en ep vss vss sg13_lv_nmos w=0.3u l=0.13u
xpkn en ep vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output driver and its matching dummy
xnop out en vss vss sg13_lv_nmos w=1u l=0.13u
xpop out en vdd vdd sg13_lv_pmos w=2u l=0.13u
xnon dummy ep vss vss sg13_lv_nmos w=1u l=0.13u ; balances the load on ep
xpon dummy ep vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
xcgp gp vss cparasitic c=2f
xcgn gn vss cparasitic c=2f
xcout out vss cparasitic c=3f
.ends cml2cmos
