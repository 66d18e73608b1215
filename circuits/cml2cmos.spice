* ac-coupled cml to cmos converter
.subckt cml2cmos inp inn out vdd vss

* input coupling and self bias
* the bias settles within 1.5 ns of power-up, short beside a 25 ns loop run.
xcp inp gp cap_cmim w=6.3u l=6.3u $ 60 ff, ten times the gate load
xcn inn gn cap_cmim w=6.3u l=6.3u $ 60 ff, ten times the gate load
xrp gp dp vss rppd w=0.5u l=48u $ 25 kohm, corner far below 2 ghz
xrn gn dn vss rppd w=0.5u l=48u $ 25 kohm, corner far below 2 ghz

* first gain stage, biased at its own threshold
xn1p dp gp vss vss sg13_lv_nmos w=0.8u l=0.13u $ gain at 2 ghz for a 150 mv input
xp1p dp gp vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the nmos
xn1n dn gn vss vss sg13_lv_nmos w=0.8u l=0.13u $ gain at 2 ghz for a 150 mv input
xp1n dn gn vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ twice the nmos

* second stage
* same p to n ratio as the first stage, so that its threshold sits on the bias point and the duty cycle stays near 50%.
xn2p ep dp vss vss sg13_lv_nmos w=0.8u l=0.13u $ same as first stage
xp2p ep dp vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ same as first stage
xn2n en dn vss vss sg13_lv_nmos w=0.8u l=0.13u $ same as first stage
xp2n en dn vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ same as first stage

* weak cross-coupled pair keeps both sides complementary
xnkp ep en vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the second stage
xpkp ep en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ weak against the second stage
xnkn en ep vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the second stage
xpkn en ep vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ weak against the second stage

* output driver and its matching dummy
xnop out en vss vss sg13_lv_nmos w=1u l=0.13u $ drives the tspc clock input
xpop out en vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the tspc clock input
xnon dummy ep vss vss sg13_lv_nmos w=1u l=0.13u $ balances the load on ep
xpon dummy ep vdd vdd sg13_lv_pmos w=2u l=0.13u $ balances the load on ep

* wire loads
xcgp gp vss cparasitic c=2f
xcgn gn vss cparasitic c=2f
xcout out vss cparasitic c=3f
.ends cml2cmos
