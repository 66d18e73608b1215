.subckt vco_core colp coln emit tail vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 pre gate_pre iptat vdda vdd vss
* cross-coupled pair
xqp colp basep emit vss npn13G2 Nx=2 ; two emitters carry the full 4 ma at the peak
xqn coln basen emit vss npn13G2 Nx=2

* base coupling and bias
* the coupling is kept near 40 ff because a larger base swing drives the pair into class c, and with the 3 pf tail capacitor the envelope then squegs near 1.3 ghz (seen at 220 ff in every band, and at 55 ff in the top bands at the fast corner)
xccp coln basep cap_cmim w=4.5u l=4.5u ; about 33 ff, less than half the collector swing reaches the base, because 40 ff let the top bands squeg at fast with the three varactor groups
xccn colp basen cap_cmim w=4.5u l=4.5u
xrbp basep vbase vss rppd w=1u l=2.3u ; 600 ohm, its loading keeps the top bands at the fast corner within the device limits
xrbn basen vbase vss rppd w=1u l=2.3u
xrbtop vdda vbase vss rppd w=1u l=31u ; with xrbbot sets 1.7 v at 0.1 ma
xrbbot vbase vss vss rppd w=1u l=65u ; lower leg of the base divider
xcbase vbase vss cap_cmim w=20u l=20u ; 600 ff keeps the base bias quiet at the carrier

* varactors
* three groups at staggered gate biases spread the c-v knee over the control window
* each higher bias has a smaller coupling capacitor, so that its gate peak stays under 1.45 v at fast and -40 c
xcvp colp gatep cap_cmim w=6.9u l=6.9u ; about 70 ff
xcvn coln gaten cap_cmim w=6.9u l=6.9u
xvarp vctrl gatep vctrl vss sg13_lv_nmos w=20u l=0.25u ng=20 rfmode=1 ; knee near the bottom of the window
xvarn vctrl gaten vctrl vss sg13_lv_nmos w=20u l=0.25u ng=20 rfmode=1
xrvp gatep vgate vss rppd w=0.5u l=3.6u ; 2 kohm, the gate follows a control step within 1 ns
xrvn gaten vgate vss rppd w=0.5u l=3.6u
xcvbp colp gatebp cap_cmim w=4.9u l=4.9u ; about 37 ff
xcvbn coln gatebn cap_cmim w=4.9u l=4.9u
xvarbp vctrl gatebp vctrl vss sg13_lv_nmos w=27u l=0.25u ng=27 rfmode=1 ; knee near mid window
xvarbn vctrl gatebn vctrl vss sg13_lv_nmos w=27u l=0.25u ng=27 rfmode=1
xrvbp gatebp vgateb vss rppd w=0.5u l=1.69u ; 1 kohm, a faster gate for the smaller coupling capacitor at little cost in q
xrvbn gatebn vgateb vss rppd w=0.5u l=1.69u
xcvcp colp gatecp cap_cmim w=4u l=4u ; about 25 ff
xcvcn coln gatecn cap_cmim w=4u l=4u
xvarcp vctrl gatecp vctrl vss sg13_lv_nmos w=40u l=0.25u ng=40 rfmode=1 ; knee near the top of the window
xvarcn vctrl gatecn vctrl vss sg13_lv_nmos w=40u l=0.25u ng=40 rfmode=1
xrvcp gatecp vgatec vss rppd w=0.5u l=1.69u
xrvcn gatecn vgatec vss rppd w=0.5u l=1.69u

* varactor gate bias
* every tap falls with temperature to cancel the tank's drift, from a copy of the bandgap's ptat current
* the taps sit at 0.8, 1.1 and 1.17 v at -40 c, each from a 10 kohm source for -0.3 mv/k
* the filters must hold the gate noise at 100 khz well under the gate resistors' own, so each is 2 mohm with 100 pf, because the gate leakage through 10 mohm moved the top group by 3 mv
xmptd iptat iptat vss vss sg13_lv_nmos w=2u l=2u ; takes the bandgap's ptat current
xrvtop vdda gatediv vss rppd w=0.5u l=54.35u ; 28 kohm, with xrvbot a 10 kohm source at 0.88 v
xrvbot gatediv vss vss rppd w=0.5u l=29.4u ; 15 kohm
xmptm gatediv iptat vss vss sg13_lv_nmos w=2u l=2u ; pulls the ptat current out of the divider
xrvf gatediv vgate vss rhigh w=0.5u l=676u ; 2 mohm, about 1.5 nv/sqrt(hz) on the filter at 100 khz
xcvgate vgate vss cap_cmim w=256u l=256u ; 100 pf, an 800 hz corner
xrvbtop vdda gatedivb vss rppd w=0.5u l=40.43u ; 20.8 kohm, with xrvbbot a 10 kohm source at 1.18 v
xrvbbot gatedivb vss vss rppd w=0.5u l=36.04u ; 18.5 kohm
xmptmb gatedivb iptat vss vss sg13_lv_nmos w=2u l=2u
xrvbf gatedivb vgateb vss rhigh w=0.5u l=676u
xcvgateb vgateb vss cap_cmim w=256u l=256u
xrvctop vdda gatedivc vss rppd w=0.5u l=39.2u ; 20 kohm, with xrvcbot a 10 kohm source at 1.25 v
xrvcbot gatedivc vss vss rppd w=0.5u l=39.13u ; 20 kohm
xmptmc gatedivc iptat vss vss sg13_lv_nmos w=2u l=2u
xrvcf gatedivc vgatec vss rhigh w=0.5u l=676u
xcvgatec vgatec vss cap_cmim w=256u l=256u

* gate bias precharge
* the filters take milliseconds to settle, so gate_pre connects each one to a follower of its tap in the
* sequencer's bias wait, and the tail's pre never touches them
* the followers stay on at a trickle, so that the open switches see almost no voltage and leak nothing into the filters
xpfref fref fref vdda vdda sg13_hv_pmos w=20u l=1u ; reference for the follower tails
xrftrickle fref vss vss rppd w=0.5u l=1800u ; about 1.5 ua, the followers' idle current
xrfboost fref fboost vss rppd w=0.5u l=12u ; about 0.25 ma while gate_pre is high
xnfboost fboost gate_pre vss vss sg13_hv_nmos w=8u l=0.45u

xpft ftail fref vdda vdda sg13_hv_pmos w=20u l=1u m=2 ; twice the reference, slews 100 pf by 1.2 v in under 1 us
xpfin fmir gatediv ftail vdda sg13_hv_pmos w=100u l=1u ; wide enough to keep the tail saturated at slow
xpfout gatebuf gatebuf ftail vdda sg13_hv_pmos w=100u l=1u
xnfmir fmir fmir vss vss sg13_hv_nmos w=160u l=2u ; holds fmir near the tap, so both halves see one drain voltage and the offset stays under 0.5 mv
xnfout gatebuf fmir vss vss sg13_hv_nmos w=160u l=2u
xgsw gatebuf gateprebar vgate gatebuf sg13_lv_pmos w=10u l=0.13u ; about 300 ohm on

xpftb ftailb fref vdda vdda sg13_hv_pmos w=20u l=1u m=2
xpfinb fmirb gatedivb ftailb vdda sg13_hv_pmos w=100u l=1u
xpfoutb gatebufb gatebufb ftailb vdda sg13_hv_pmos w=100u l=1u
xnfmirb fmirb fmirb vss vss sg13_hv_nmos w=24u l=2u ; narrower for the higher tap
xnfoutb gatebufb fmirb vss vss sg13_hv_nmos w=24u l=2u
xgswb gatebufb gateprebar vgateb gatebufb sg13_lv_pmos w=10u l=0.13u

xpftc ftailc fref vdda vdda sg13_hv_pmos w=20u l=1u m=2
xpfinc fmirc gatedivc ftailc vdda sg13_hv_pmos w=100u l=1u
xpfoutc gatebufc gatebufc ftailc vdda sg13_hv_pmos w=100u l=1u
xnfmirc fmirc fmirc vss vss sg13_hv_nmos w=20u l=2u
xnfoutc gatebufc fmirc vss vss sg13_hv_nmos w=20u l=2u
xgswc gatebufc gateprebar vgatec gatebufc sg13_lv_pmos w=10u l=0.13u

xgpinvn gateprebar gate_pre vss vss sg13_lv_nmos w=0.5u l=0.13u
xgpinvp gateprebar gate_pre vdd vdd sg13_lv_pmos w=1u l=0.13u

* fixed tank capacitance
xcfix colp coln cap_cmim w=4.42u l=4.42u ; about 0.5 % lower than band 16 at 16 ghz at typical, so that 15.6 ghz holds inside the re-centring thresholds at fast and 125 c

* switch drain bias
xrbank vdda bankbias vss rppd w=4u l=7u ; 500 ohm
xcbank bankbias vss cap_cmim w=115u l=115u ; 20 pf, with xrbank a 16 mhz corner

* band bank, a bit at 1 adds capacitance
* every bit node carries about 8 ff of its bias divider whatever the bit weight, so the lower bits have larger plates to keep the steps binary
xcbp0 colp bandp0 cap_cmim w=3.14u l=3.14u m=1 ; 1 unit of 15.3 ff, above 13 ff to make up for the divider capacitance
xcbn0 coln bandn0 cap_cmim w=3.14u l=3.14u m=1
xsb0 bandp0 band0 bandn0 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=1 ; q near 25 at 16 ghz when on
xpbp0 bandp0 band0 vss vss sg13_lv_nmos w=4u l=0.13u m=1 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn0 bandn0 band0 vss vss sg13_lv_nmos w=4u l=0.13u m=1
xrbup0 bankbias bandp0 vss rppd w=0.5u l=154u ; 80 kohm, with 28 kohm below it a 21 kohm source at 0.6 v
xrbdp0 bandp0 vss vss rppd w=0.5u l=54u
xrbun0 bankbias bandn0 vss rppd w=0.5u l=154u
xrbdn0 bandn0 vss vss rppd w=0.5u l=54u

xcbp1 colp bandp1 cap_cmim w=3.025u l=3.025u m=2 ; 2 units of 14.2 ff, above 13 ff to make up for the divider capacitance
xcbn1 coln bandn1 cap_cmim w=3.025u l=3.025u m=2
xsb1 bandp1 band1 bandn1 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=2 ; q near 25 at 16 ghz when on
xpbp1 bandp1 band1 vss vss sg13_lv_nmos w=4u l=0.13u m=2 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn1 bandn1 band1 vss vss sg13_lv_nmos w=4u l=0.13u m=2
xrbup1 bankbias bandp1 vss rppd w=0.5u l=154u
xrbdp1 bandp1 vss vss rppd w=0.5u l=54u
xrbun1 bankbias bandn1 vss rppd w=0.5u l=154u
xrbdn1 bandn1 vss vss rppd w=0.5u l=54u

xcbp2 colp bandp2 cap_cmim w=2.955u l=2.955u m=4 ; 4 units of 13.6 ff, above 13 ff to make up for the divider capacitance
xcbn2 coln bandn2 cap_cmim w=2.955u l=2.955u m=4
xsb2 bandp2 band2 bandn2 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=4 ; q near 25 at 16 ghz when on
xpbp2 bandp2 band2 vss vss sg13_lv_nmos w=4u l=0.13u m=4 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn2 bandn2 band2 vss vss sg13_lv_nmos w=4u l=0.13u m=4
xrbup2 bankbias bandp2 vss rppd w=0.5u l=154u
xrbdp2 bandp2 vss vss rppd w=0.5u l=54u
xrbun2 bankbias bandn2 vss rppd w=0.5u l=154u
xrbdn2 bandn2 vss vss rppd w=0.5u l=54u

xcbp3 colp bandp3 cap_cmim w=2.92u l=2.92u m=8 ; 8 units of 13.3 ff, above 13 ff to make up for the divider capacitance
xcbn3 coln bandn3 cap_cmim w=2.92u l=2.92u m=8
xsb3 bandp3 band3 bandn3 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=8 ; q near 25 at 16 ghz when on
xpbp3 bandp3 band3 vss vss sg13_lv_nmos w=4u l=0.13u m=8 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn3 bandn3 band3 vss vss sg13_lv_nmos w=4u l=0.13u m=8
xrbup3 bankbias bandp3 vss rppd w=0.5u l=154u
xrbdp3 bandp3 vss vss rppd w=0.5u l=54u
xrbun3 bankbias bandn3 vss rppd w=0.5u l=154u
xrbdn3 bandn3 vss vss rppd w=0.5u l=54u

xcbp4 colp bandp4 cap_cmim w=2.88u l=2.88u m=16 ; 16 units of 12.9 ff, a third of a step short, because after a carry into this bit the lower bits read low for some nanoseconds while their nodes recover
xcbn4 coln bandn4 cap_cmim w=2.88u l=2.88u m=16
xsb4 bandp4 band4 bandn4 vss sg13_lv_nmos w=12u l=0.13u ng=2 m=16 ; q near 25 at 16 ghz when on
xpbp4 bandp4 band4 vss vss sg13_lv_nmos w=4u l=0.13u m=16 ; pulls the on node to ground, adds off capacitance to hold the off swing within 0.1 to 1.1 v
xpbn4 bandn4 band4 vss vss sg13_lv_nmos w=4u l=0.13u m=16
xrbup4 bankbias bandp4 vss rppd w=0.5u l=154u
xrbdp4 bandp4 vss vss rppd w=0.5u l=54u
xrbun4 bankbias bandn4 vss rppd w=0.5u l=154u
xrbdn4 bandn4 vss vss rppd w=0.5u l=54u

* tail trim bank at the emitter node
* 32 ghz lies on code 4 at slow, 11 at tt and 22 at fast, and 32.8 ghz at slow and 31.2 ghz at fast sit on the end codes, because the corners move the resonance by 6.5 %
xcs0 emit trim0 cap_cmim w=7.38u l=7.38u m=1 ; 83 ff a unit, 31 ff more when on than off
xst0 trim0 cs0 vss vss sg13_lv_nmos w=240u l=0.13u ng=96 m=1 ; 2.7 ohm on for q 22 at 32 ghz and 15 at ss and 125 c, 144 ff off
xrtu0 bankbias trim0 vss rppd w=0.5u l=154u ; as the band switch bias
xrtd0 trim0 vss vss rppd w=0.5u l=54u
xcs1 emit trim1 cap_cmim w=7.38u l=7.38u m=2
xst1 trim1 cs1 vss vss sg13_lv_nmos w=240u l=0.13u ng=96 m=2
xrtu1 bankbias trim1 vss rppd w=0.5u l=154u
xrtd1 trim1 vss vss rppd w=0.5u l=54u
xcs2 emit trim2 cap_cmim w=7.38u l=7.38u m=4
xst2 trim2 cs2 vss vss sg13_lv_nmos w=240u l=0.13u ng=96 m=4
xrtu2 bankbias trim2 vss rppd w=0.5u l=154u
xrtd2 trim2 vss vss rppd w=0.5u l=54u
xcs3 emit trim3 cap_cmim w=7.38u l=7.38u m=8
xst3 trim3 cs3 vss vss sg13_lv_nmos w=240u l=0.13u ng=96 m=8
xrtu3 bankbias trim3 vss rppd w=0.5u l=154u
xrtd3 trim3 vss vss rppd w=0.5u l=54u
xcs4 emit trim4 cap_cmim w=7.38u l=7.38u m=16
xst4 trim4 cs4 vss vss sg13_lv_nmos w=240u l=0.13u ng=96 m=16 ; an off drain returns to 0.6 v through the 21 kohm bias in about 50 ns
xrtu4 bankbias trim4 vss rppd w=0.5u l=154u
xrtd4 trim4 vss vss rppd w=0.5u l=54u

* tail reference
* the reference current is vdda less one vbe across rppd, so that the vbe and the sheet resistance move it in opposite directions over the corners
xrref vdda refbase vss rppd w=2u l=51u ; 6.6 kohm for 0.25 ma
xqref refbase refbase vss vss npn13G2 Nx=1 ; reference diode
xqmirror refgate refbase vss vss npn13G2 Nx=1 ; copies xqref
xpref refgate refgate vdda vdda sg13_hv_pmos w=20u l=1u ng=4 ; long channel for matching with 1.5 v across the mirror
xpmirror tailref refgate vdda vdda sg13_hv_pmos w=20u l=1u ng=4
xmref tailref tailref refleg vss sg13_hv_nmos w=40u l=0.9u ng=8 ; one tail leg
xdref refleg refsource vss rppd w=2u l=3.6u ; as a leg's degeneration
xsref refsource vdd vss vss sg13_lv_nmos w=8u l=0.13u ; copies the drop of a leg switch

* reference filter and precharge
* the filter holds a leg's gate for tens of microseconds after a kick, so pre shorts its resistor while the tail setting changes
xrtf tailref tailgate vss rppd w=0.5u l=3846u ; 2 mohm, its noise sets the floor at 100 khz
xctf tailgate vss cap_cmim w=162u l=162u ; 40 pf, a 2 khz corner
xpsw tailref prebar tailgate tailref sg13_lv_pmos w=10u l=0.13u ; about 300 ohm on, its well on the reference because the gate sits above vdd at slow
xpinvn prebar pre vss vss sg13_lv_nmos w=0.5u l=0.13u
xpinvp prebar pre vdd vdd sg13_lv_pmos w=1u l=0.13u

* tail legs, a leg is 0.25 ma
* tsel 01 selects I1 (8 legs), 10 selects I2 (14 legs) and 11 selects all 16 legs for I3
* the low group is on with either select, so I2 is the low and high groups together
* a group is resized by changing m on all of its devices together
xmlow tail tailgate lowleg vss sg13_hv_nmos w=40u l=0.9u ng=8 m=8 ; 8 legs, 2 ma, the least that keeps the slow corner oscillating near 0.3 v
xdlow lowleg lowsource vss rppd w=2u l=3.6u m=8 ; 500 ohm a leg, halves the gain from gate noise to tail current
xslow0 lowsource tsel0 vss vss sg13_lv_nmos w=8u l=0.13u m=8 ; about 20 mv drop a leg
xslow1 lowsource tsel1 vss vss sg13_lv_nmos w=8u l=0.13u m=8
xmhigh tail tailgate highleg vss sg13_hv_nmos w=40u l=0.9u ng=8 m=6 ; 6 legs, on with tsel1, a step large enough for 2 mv of vctrl per c_s code
xdhigh highleg highsource vss rppd w=2u l=3.6u m=6
xshigh highsource tsel1 vss vss sg13_lv_nmos w=8u l=0.13u m=6
xmrest tail tailgate restleg vss sg13_hv_nmos w=40u l=0.9u ng=8 m=2 ; the remaining 2 legs, on only with both selects
xdrest restleg restsource vss rppd w=2u l=3.6u m=2
xsrest0 restsource tsel0 restmid vss sg13_lv_nmos w=16u l=0.13u m=2 ; doubled for two in series
xsrest1 restmid tsel1 vss vss sg13_lv_nmos w=16u l=0.13u m=2

* wiring
xwp colp vss cparasitic c=10f
xwn coln vss cparasitic c=10f
xwe emit vss cparasitic c=20f ; estimate for the wider bank
.ends vco_core
