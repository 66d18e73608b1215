.subckt cp up upb dn dnb vctrl ibias icp0 icp1 icp2 hold vdd vss

* current is set in units of 28.6 ua: 7 fixed and 2, 4, 8 by icp0..2, so 200 to 600 ua
* every unit has its own source switch, the fixed, replica and bias units too, so all carry the same drop
* units are long (6.4/1.6 n, 13.6/0.8 p) because the one-unit replica sets the up-down match

* code inverters for the pmos source switches
xi0n icp0_n icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi0p icp0_n icp0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xi1n icp1_n icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p icp1_n icp1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xi2n icp2_n icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p icp2_n icp2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* bias, 20 ua reference sink mirrored 10:7 into one down unit
xpref ibias ibias vdd vdd sg13_lv_pmos w=4.8u l=0.4u
xpnb nb ibias vdd vdd sg13_lv_pmos w=6.73u l=0.4u
xnnb nb nb nbs vss sg13_lv_nmos w=6.4u l=1.6u
xnnbs nbs vdd vss vss sg13_lv_nmos w=3u l=0.13u

* up gate, a diode fed by one down unit and trimmed by the replica amplifier
* the diode is 7 % wider than an up unit, which keeps the trim current small at typical
xpg g g pgs vdd sg13_lv_pmos w=14.55u l=0.8u
xpgs pgs vss vdd vdd sg13_lv_pmos w=8u l=0.13u
xng0 g nb ng0s vss sg13_lv_nmos w=6.4u l=1.6u
xng0s ng0s vdd vss vss sg13_lv_nmos w=3u l=0.13u
xcg g vdd cap_cmim w=4u l=4u

* up sources: 7 fixed units, then 2, 4 and 8 by code
xpsf cu g psf vdd sg13_lv_pmos w=95.2u l=0.8u ng=7
xpsfs psf vss vdd vdd sg13_lv_pmos w=56u l=0.13u ng=7
xps0 cu g ps0 vdd sg13_lv_pmos w=27.2u l=0.8u ng=2
xps0s ps0 icp0_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
xps1 cu g ps1 vdd sg13_lv_pmos w=54.4u l=0.8u ng=4
xps1s ps1 icp1_n vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4
xps2 cu g ps2 vdd sg13_lv_pmos w=108.8u l=0.8u ng=8
xps2s ps2 icp2_n vdd vdd sg13_lv_pmos w=64u l=0.13u ng=8

* up steering pair
xpsw vctrl upb cu vdd sg13_lv_pmos w=40u l=0.13u ng=20
xpsd dum up cu vdd sg13_lv_pmos w=40u l=0.13u ng=20

* down steering pair
xnsw vctrl dn cd vss sg13_lv_nmos w=16u l=0.13u ng=20
xnsd dum dnb cd vss sg13_lv_nmos w=16u l=0.13u ng=20

* down sources, the same split
xnsf cd nb nsf vss sg13_lv_nmos w=44.8u l=1.6u ng=7
xnsfs nsf vdd vss vss sg13_lv_nmos w=21u l=0.13u ng=7
xns0 cd nb ns0 vss sg13_lv_nmos w=12.8u l=1.6u ng=2
xns0s ns0 icp0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xns1 cd nb ns1 vss sg13_lv_nmos w=25.6u l=1.6u ng=4
xns1s ns1 icp1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xns2 cd nb ns2 vss sg13_lv_nmos w=51.2u l=1.6u ng=8
xns2s ns2 icp2 vss vss sg13_lv_nmos w=24u l=0.13u ng=8

* replica reference, vctrl through a 0.6 us low-pass
* the replica must not follow the filter's ripple or an acquisition transient, because an up current
* that rises with vctrl adds charge as vctrl moves and the loop runs away
xrf vctrl vf vss rppd w=0.5u l=60u b=7 ; 244 kohm, folded in eight
xcf vf vss cap_cmim w=40u l=40u ; 2.4 pf

* replica branch, one unit a side, switches held on and sized for the top code
xprs cur g prs vdd sg13_lv_pmos w=13.6u l=0.8u
xprss prs vss vdd vdd sg13_lv_pmos w=8u l=0.13u
xprw vrep vss cur vdd sg13_lv_pmos w=1.9u l=0.13u
xnrw vrep vdd cdr vss sg13_lv_nmos w=0.76u l=0.13u
xnrs cdr nb nrs vss sg13_lv_nmos w=6.4u l=1.6u
xnrss nrs vdd vss vss sg13_lv_nmos w=3u l=0.13u
* dominant pole of the replica loop
xcrep vrep vss cap_cmim w=40u l=40u ; 2.4 pf

* replica amplifier, complementary input pairs for the whole control window
* vrep above vf sources current into g and lowers the up current
* the 5 ua tails bound the trim current into g to a third of the diode current
* wide input pairs, near weak inversion, give the most gain those tails allow
xrtp rsp ibias vdd vdd sg13_lv_pmos w=1.2u l=0.4u ; 5 ua
xrpa rna vrep rsp rsp sg13_lv_pmos w=12u l=0.3u
xrpb rnb vf rsp rsp sg13_lv_pmos w=12u l=0.3u
xrtn rsn nb vss vss sg13_lv_nmos w=1.12u l=1.6u ; 5 ua
xrna rpa vrep rsn vss sg13_lv_nmos w=6u l=0.3u
xrnb rpb vf rsn vss sg13_lv_nmos w=6u l=0.3u
xrdpa rpa rpa vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xrdpb rpb rpb vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xrdna rna rna vss vss sg13_lv_nmos w=0.8u l=0.4u
xrdnb rnb rnb vss vss sg13_lv_nmos w=0.8u l=0.4u
xrmp rna rpb vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xrmn rpa rnb vss vss sg13_lv_nmos w=0.8u l=0.4u
xrop g rpa vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xron g rna vss vss sg13_lv_nmos w=0.8u l=0.4u

* equaliser, a complementary-input follower from vctrl to dum
* large input pairs and mirrors, because its offset moves dum off vctrl and the switches then share charge
xetp esp ibias vdd vdd sg13_lv_pmos w=4.8u l=0.4u
xepa ena vctrl esp esp sg13_lv_pmos w=16u l=0.6u
xepb enb dum esp esp sg13_lv_pmos w=16u l=0.6u
xetn esn nb vss vss sg13_lv_nmos w=4.48u l=1.6u
xena epa vctrl esn vss sg13_lv_nmos w=8u l=0.6u
xenb epb dum esn vss sg13_lv_nmos w=8u l=0.6u
xedpa epa epa vdd vdd sg13_lv_pmos w=9.6u l=1.6u
xedpb epb epb vdd vdd sg13_lv_pmos w=9.6u l=1.6u
xedna ena ena vss vss sg13_lv_nmos w=3.2u l=1.6u
xednb enb enb vss vss sg13_lv_nmos w=3.2u l=1.6u
xemp ena epb vdd vdd sg13_lv_pmos w=9.6u l=1.6u
xemn epa enb vss vss sg13_lv_nmos w=3.2u l=1.6u
xeop dum epa vdd vdd sg13_lv_pmos w=57.6u l=1.6u ng=6
xeon dum ena vss vss sg13_lv_nmos w=19.2u l=1.6u ng=6
* holds dum through the switching edges
xcdum dum vss cap_cmim w=40u l=40u

* hold, vctrl forced to vdd/2 through a pass gate
* equal resistors keep the level at half of vdd over the resistor corners, 10 kohm seen from the tap
xhr1 vdd hmid vss rppd w=0.5u l=38u
xhr2 hmid vss vss rppd w=0.5u l=38u
xhin hold_n hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xhip hold_n hold vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xhn hmid hold vctrl vss sg13_lv_nmos w=2u l=0.13u
xhp hmid hold_n vctrl vdd sg13_lv_pmos w=4u l=0.13u

* wire loads
xwvc vctrl vss cparasitic c=15f
xwcu cu vss cparasitic c=20f
xwcd cd vss cparasitic c=20f
xwdum dum vss cparasitic c=10f
xwg g vss cparasitic c=5f
xwnb nb vss cparasitic c=5f

.ends cp
