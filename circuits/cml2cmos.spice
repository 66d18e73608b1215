.subckt cml2cmos inp inn out vdd vss

* input coupling and self bias
* the bias settles within 1.5 ns of power-up, short beside a 25 ns loop run
xcp inp gp cap_cmim w=6.3u l=6.3u ; 60 ff, ten times the gate load
xcn inn gn cap_cmim w=6.3u l=6.3u
xrp gp dp vss rppd w=0.5u l=48u ; 25 kohm, corner far below 2 ghz
xrn gn dn vss rppd w=0.5u l=48u

* first gain stage, biased at its own threshold
xn1p dp gp vss vss sg13_lv_nmos w=0.8u l=0.13u ; gain at 2 ghz for a 150 mv input
xp1p dp gp vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn1n dn gn vss vss sg13_lv_nmos w=0.8u l=0.13u
xp1n dn gn vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* second stage
* the first stage's p to n ratio keeps the threshold on the bias point and the duty cycle near 50 %
xn2p ep dp vss vss sg13_lv_nmos w=0.8u l=0.13u
xp2p ep dp vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn2n en dn vss vss sg13_lv_nmos w=0.8u l=0.13u
xp2n en dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* weak cross-coupled pair keeps both sides complementary
xnkp ep en vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak against the second stage
xpkp ep en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnkn en ep vss vss sg13_lv_nmos w=0.3u l=0.13u
xpkn en ep vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output driver and its matching dummy
xnop out en vss vss sg13_lv_nmos w=1u l=0.13u ; drives the tspc clock input
xpop out en vdd vdd sg13_lv_pmos w=2u l=0.13u
xnon dummy ep vss vss sg13_lv_nmos w=1u l=0.13u ; balances the load on ep
xpon dummy ep vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
xcgp gp vss cparasitic c=2f
xcgn gn vss cparasitic c=2f
xcout out vss cparasitic c=3f
.ends cml2cmos
