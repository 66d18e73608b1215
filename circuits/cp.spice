.subckt cp up upb dn dnb vctrl ibias vdd vss

* bias from the 20 ua reference sink
* the diode is 2.5 % narrower than a finger to centre icp at 400 ua mid window
xpref ibias ibias vdd vdd sg13_lv_pmos w=4.8u l=0.4u
xpnb nb ibias vdd vdd sg13_lv_pmos w=4.8u l=0.4u
xnnb nb nb vss vss sg13_lv_nmos w=1.56u l=0.4u

* up gate: a diode fed by a fixed 20 ua sink, trimmed by the replica amplifier
* the diode is 7 % wider than a source finger, which keeps the trim current small at typical
xpg g g vdd vdd sg13_lv_pmos w=5.15u l=0.4u
xng0 g nb vss vss sg13_lv_nmos w=1.6u l=0.4u
xcg g vdd cparasitic c=20f

* up source, 20 fingers of the diode
xpsrc cu g vdd vdd sg13_lv_pmos w=96u l=0.4u ng=20
* up steering pair
xpsw vctrl upb cu vdd sg13_lv_pmos w=20u l=0.13u ng=20
xpsd dum up cu vdd sg13_lv_pmos w=20u l=0.13u ng=20

* down steering pair
xnsw vctrl dn cd vss sg13_lv_nmos w=8u l=0.13u ng=20
xnsd dum dnb cd vss sg13_lv_nmos w=8u l=0.13u ng=20
* down source, 20 fingers of the bias diode
xnsrc cd nb vss vss sg13_lv_nmos w=32u l=0.4u ng=20

* replica reference, vctrl through a 0.6 us low-pass
* the replica must not follow the filter's ripple or an acquisition transient, because an up current
* that rises with vctrl adds charge as vctrl moves and the loop runs away
xrf vctrl vf vss rppd w=0.5u l=60u b=7 ; 244 kohm, folded in eight
xcf vf vss cap_cmim w=40u l=40u ; 2.4 pf

* replica branch at 1/20, switches held on
xprs cur g vdd vdd sg13_lv_pmos w=4.8u l=0.4u
xprw vrep vss cur vdd sg13_lv_pmos w=1u l=0.13u
xnrw vrep vdd cdr vss sg13_lv_nmos w=0.4u l=0.13u
xnrs cdr nb vss vss sg13_lv_nmos w=1.6u l=0.4u
* dominant pole of the replica loop
xcrep vrep vss cap_cmim w=40u l=40u ; 2.4 pf

* replica amplifier, complementary input pairs for the whole control window
* vrep above vf sources current into g and lowers the up current
* the 5 ua tails bound the trim current into g to half the diode current
* wide input pairs, near weak inversion, give the most gain those tails allow
xrtp rsp ibias vdd vdd sg13_lv_pmos w=1.2u l=0.4u ; 5 ua
xrpa rna vrep rsp rsp sg13_lv_pmos w=12u l=0.3u
xrpb rnb vf rsp rsp sg13_lv_pmos w=12u l=0.3u
xrtn rsn nb vss vss sg13_lv_nmos w=0.4u l=0.4u ; 5 ua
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
xetp esp ibias vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xepa ena vctrl esp esp sg13_lv_pmos w=4u l=0.3u
xepb enb dum esp esp sg13_lv_pmos w=4u l=0.3u
xetn esn nb vss vss sg13_lv_nmos w=0.8u l=0.4u
xena epa vctrl esn vss sg13_lv_nmos w=2u l=0.3u
xenb epb dum esn vss sg13_lv_nmos w=2u l=0.3u
xedpa epa epa vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xedpb epb epb vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xedna ena ena vss vss sg13_lv_nmos w=0.8u l=0.4u
xednb enb enb vss vss sg13_lv_nmos w=0.8u l=0.4u
xemp ena epb vdd vdd sg13_lv_pmos w=2.4u l=0.4u
xemn epa enb vss vss sg13_lv_nmos w=0.8u l=0.4u
xeop dum epa vdd vdd sg13_lv_pmos w=9.6u l=0.4u ng=4
xeon dum ena vss vss sg13_lv_nmos w=3.2u l=0.4u ng=4
* holds dum through the switching edges
xcdum dum vss cap_cmim w=20u l=20u

* wire loads
xwvc vctrl vss cparasitic c=15f
xwcu cu vss cparasitic c=10f
xwcd cd vss cparasitic c=10f
xwdum dum vss cparasitic c=10f

.ends cp
