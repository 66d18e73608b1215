.subckt vco_core colp coln emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 vdda vdd vss
* cross-coupled pair
xqp colp basep emit vss npn13G2 Nx=2 ; two emitters carry the full 4 ma at the peak
xqn coln basen emit vss npn13G2 Nx=2 ; matches xqp

* base coupling and bias
* the coupling is kept near 40 ff because a larger base swing drives the pair into class c, and with the 3 pf tail capacitor the envelope then squegs near 1.3 ghz (seen at 220 ff in every band, and at 55 ff in the top bands at the fast corner)
xccp coln basep cap_cmim w=5u l=5u ; about 40 ff, half the collector swing reaches the base
xccn colp basen cap_cmim w=5u l=5u ; matches xccp
xrbp basep vbase vss rppd w=1u l=2.3u ; 600 ohm, its loading keeps the top bands at the fast corner within the device limits
xrbn basen vbase vss rppd w=1u l=2.3u ; matches xrbp
xrbtop vdda vbase vss rppd w=1u l=31u ; with xrbbot sets 1.7 v at 0.1 ma
xrbbot vbase vss vss rppd w=1u l=65u ; lower leg of the base divider
xcbase vbase vss cap_cmim w=20u l=20u ; 600 ff keeps the base bias quiet at the carrier

* varactors
xcvp colp gatep cap_cmim w=11.3u l=11.3u ; 190 ff, sets the varactor share of the tank
xcvn coln gaten cap_cmim w=11.3u l=11.3u ; matches xcvp
xvarp vctrl gatep vctrl vss sg13_lv_nmos w=54u l=0.25u ng=54 rfmode=1 ; about 300 mhz over the control window at 16 ghz
xvarn vctrl gaten vctrl vss sg13_lv_nmos w=54u l=0.25u ng=54 rfmode=1 ; matches xvarp
xrvp gatep vgate vss rppd w=0.5u l=40u ; 20 kohm, far above the gate reactance
xrvn gaten vgate vss rppd w=0.5u l=40u ; matches xrvp
* the gate bias sits at 0.8 v, not higher, because the gate peak reaches 1.45 v at the fast corner in band 0
xrvtop vdd vgate vss rppd w=0.5u l=20u ; with xrvbot sets 0.8 v
xrvbot vgate vss vss rppd w=0.5u l=40u ; lower leg of the gate divider
xcvgate vgate vss cap_cmim w=20u l=20u ; 600 ff decoupling

* fixed tank capacitance
xcfix colp coln cap_cmim w=4.8u l=4.8u ; centres band 16 at 16 ghz at typical

* band bank, a bit at 1 adds capacitance
* every bit node carries about 8 ff of its bias divider whatever the bit weight, so the lower bits have larger plates to keep the steps binary
xcbp0 colp bandp0 cap_cmim w=3.14u l=3.14u m=1 ; 1 unit of 15.3 ff, above 13 ff to make up for the divider capacitance
xcbn0 coln bandn0 cap_cmim w=3.14u l=3.14u m=1 ; matches xcbp0
xsb0 bandp0 band0 bandn0 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1 ; q near 25 at 16 ghz when on
xpbp0 bandp0 band0 vss vss sg13_lv_nmos w=4u l=0.13u m=1 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn0 bandn0 band0 vss vss sg13_lv_nmos w=4u l=0.13u m=1 ; matches xpbp0
xrbup0 vdd bandp0 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrbdp0 bandp0 vss vss rppd w=0.5u l=80u ; lower leg
xrbun0 vdd bandn0 vss rppd w=0.5u l=80u ; as xrbup0
xrbdn0 bandn0 vss vss rppd w=0.5u l=80u ; lower leg

xcbp1 colp bandp1 cap_cmim w=3.025u l=3.025u m=2 ; 2 units of 14.2 ff, above 13 ff to make up for the divider capacitance
xcbn1 coln bandn1 cap_cmim w=3.025u l=3.025u m=2 ; matches xcbp1
xsb1 bandp1 band1 bandn1 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=2 ; q near 25 at 16 ghz when on
xpbp1 bandp1 band1 vss vss sg13_lv_nmos w=4u l=0.13u m=2 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn1 bandn1 band1 vss vss sg13_lv_nmos w=4u l=0.13u m=2 ; matches xpbp1
xrbup1 vdd bandp1 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrbdp1 bandp1 vss vss rppd w=0.5u l=80u ; lower leg
xrbun1 vdd bandn1 vss rppd w=0.5u l=80u ; as xrbup1
xrbdn1 bandn1 vss vss rppd w=0.5u l=80u ; lower leg

xcbp2 colp bandp2 cap_cmim w=2.955u l=2.955u m=4 ; 4 units of 13.6 ff, above 13 ff to make up for the divider capacitance
xcbn2 coln bandn2 cap_cmim w=2.955u l=2.955u m=4 ; matches xcbp2
xsb2 bandp2 band2 bandn2 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=4 ; q near 25 at 16 ghz when on
xpbp2 bandp2 band2 vss vss sg13_lv_nmos w=4u l=0.13u m=4 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn2 bandn2 band2 vss vss sg13_lv_nmos w=4u l=0.13u m=4 ; matches xpbp2
xrbup2 vdd bandp2 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrbdp2 bandp2 vss vss rppd w=0.5u l=80u ; lower leg
xrbun2 vdd bandn2 vss rppd w=0.5u l=80u ; as xrbup2
xrbdn2 bandn2 vss vss rppd w=0.5u l=80u ; lower leg

xcbp3 colp bandp3 cap_cmim w=2.92u l=2.92u m=8 ; 8 units of 13.3 ff, above 13 ff to make up for the divider capacitance
xcbn3 coln bandn3 cap_cmim w=2.92u l=2.92u m=8 ; matches xcbp3
xsb3 bandp3 band3 bandn3 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=8 ; q near 25 at 16 ghz when on
xpbp3 bandp3 band3 vss vss sg13_lv_nmos w=4u l=0.13u m=8 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn3 bandn3 band3 vss vss sg13_lv_nmos w=4u l=0.13u m=8 ; matches xpbp3
xrbup3 vdd bandp3 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrbdp3 bandp3 vss vss rppd w=0.5u l=80u ; lower leg
xrbun3 vdd bandn3 vss rppd w=0.5u l=80u ; as xrbup3
xrbdn3 bandn3 vss vss rppd w=0.5u l=80u ; lower leg

xcbp4 colp bandp4 cap_cmim w=2.88u l=2.88u m=16 ; 16 units of 12.9 ff, a third of a step short, because after a carry into this bit the lower bits read low for some nanoseconds while their nodes recover
xcbn4 coln bandn4 cap_cmim w=2.88u l=2.88u m=16 ; matches xcbp4
xsb4 bandp4 band4 bandn4 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=16 ; q near 25 at 16 ghz when on
xpbp4 bandp4 band4 vss vss sg13_lv_nmos w=4u l=0.13u m=16 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn4 bandn4 band4 vss vss sg13_lv_nmos w=4u l=0.13u m=16 ; matches xpbp4
xrbup4 vdd bandp4 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrbdp4 bandp4 vss vss rppd w=0.5u l=80u ; lower leg
xrbun4 vdd bandn4 vss rppd w=0.5u l=80u ; as xrbup4
xrbdn4 bandn4 vss vss rppd w=0.5u l=80u ; lower leg

* tail trim bank at the emitter node
xcs0 emit trim0 cap_cmim w=3.2u l=3.2u m=1 ; 1 units of 16 ff, about 9 ff of swing each, for a 12% move of the tail resonance
xst0 trim0 cs0 vss vss sg13_lv_nmos w=7u l=0.13u m=1 ; on to off ratio against q, q near 5 at 32 ghz
xrtu0 vdd trim0 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrtd0 trim0 vss vss rppd w=0.5u l=80u ; lower leg
xcs1 emit trim1 cap_cmim w=3.2u l=3.2u m=2 ; 2 units of 16 ff, about 9 ff of swing each, for a 12% move of the tail resonance
xst1 trim1 cs1 vss vss sg13_lv_nmos w=7u l=0.13u m=2 ; on to off ratio against q, q near 5 at 32 ghz
xrtu1 vdd trim1 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrtd1 trim1 vss vss rppd w=0.5u l=80u ; lower leg
xcs2 emit trim2 cap_cmim w=3.2u l=3.2u m=4 ; 4 units of 16 ff, about 9 ff of swing each, for a 12% move of the tail resonance
xst2 trim2 cs2 vss vss sg13_lv_nmos w=7u l=0.13u m=4 ; on to off ratio against q, q near 5 at 32 ghz
xrtu2 vdd trim2 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrtd2 trim2 vss vss rppd w=0.5u l=80u ; lower leg
xcs3 emit trim3 cap_cmim w=3.2u l=3.2u m=8 ; 8 units of 16 ff, about 9 ff of swing each, for a 12% move of the tail resonance
xst3 trim3 cs3 vss vss sg13_lv_nmos w=7u l=0.13u m=8 ; on to off ratio against q, q near 5 at 32 ghz
xrtu3 vdd trim3 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrtd3 trim3 vss vss rppd w=0.5u l=80u ; lower leg
xcs4 emit trim4 cap_cmim w=3.2u l=3.2u m=16 ; 16 units of 16 ff, about 9 ff of swing each, for a 12% move of the tail resonance
xst4 trim4 cs4 vss vss sg13_lv_nmos w=7u l=0.13u m=16 ; on to off ratio against q, q near 5 at 32 ghz
xrtu4 vdd trim4 vss rppd w=0.5u l=80u ; 42 kohm pair gives 0.6 v through 21 kohm, short to keep its capacitance off the node
xrtd4 trim4 vss vss rppd w=0.5u l=80u ; lower leg

* tail reference
* the reference current is vdda less one vbe across rppd, so that the vbe and the sheet resistance move it in opposite directions over the corners
xrref vdda refbase vss rppd w=2u l=51u ; 6.6 kohm for 0.25 ma
xqref refbase refbase vss vss npn13G2 Nx=1 ; reference diode
xqmirror refgate refbase vss vss npn13G2 Nx=1 ; copies xqref
xpref refgate refgate vdda vdda sg13_hv_pmos w=20u l=1u ng=4 ; long channel for matching with 1.5 v across the mirror
xpmirror tailref refgate vdda vdda sg13_hv_pmos w=20u l=1u ng=4 ; matches xpref
xmref tailref tailref refsource vss sg13_hv_nmos w=40u l=0.9u ng=8 ; one tail leg
xsref refsource vdd vss vss sg13_lv_nmos w=8u l=0.13u ; copies the drop of a leg switch
xrtf tailref tailgate vss rppd w=0.5u l=40u ; 20 kohm with xctf filters the reference noise below 10 mhz
xctf tailgate vss cap_cmim w=25u l=25u ; about 0.95 pf

* tail legs, a leg is 0.25 ma
* tsel 01 selects I1 (5 legs), 10 selects I2 (6 legs) and 11 selects all 16 legs for I3, as the f(I) sweep chose
* I1 and I2 are changed by moving legs between the three groups, keeping 16 in all
xmlow tail tailgate lowsource vss sg13_hv_nmos w=40u l=0.9u ng=8 m=5 ; 5 legs, 1.25 ma, the least that settles within 0.25 mhz after a code change
xslow lowsource tsel0 vss vss sg13_lv_nmos w=8u l=0.13u m=5 ; about 20 mv drop a leg
xmhigh tail tailgate highsource vss sg13_hv_nmos w=40u l=0.9u ng=8 m=6 ; 6 legs, 1.5 ma
xshigh highsource tsel1 vss vss sg13_lv_nmos w=8u l=0.13u m=6 ; as xslow
xmrest tail tailgate restsource vss sg13_hv_nmos w=40u l=0.9u ng=8 m=5 ; the remaining 5 legs, on only with both selects
xsrest0 restsource tsel0 restmid vss sg13_lv_nmos w=16u l=0.13u m=5 ; doubled for two in series
xsrest1 restmid tsel1 vss vss sg13_lv_nmos w=16u l=0.13u m=5 ; as xsrest0

* wiring
xwp colp vss cparasitic c=10f
xwn coln vss cparasitic c=10f
xwe emit vss cparasitic c=5f
.ends vco_core
