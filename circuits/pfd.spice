.subckt pfd ref fb en up upb dn dnb vdd vss

xtie high vdd vss sg13g2_tiehi

* phase flip-flops
xffu qu qu_n ref high rst_n vdd vss sg13g2_dfrbp_1
xffd qd qd_n fb high rst_n vdd vss sg13g2_dfrbp_1

* reset when both are high or en is low
* taken from q_n, one stage ahead of q, to keep the overlap short
xboth both qu_n qd_n vdd vss sg13g2_nor2_1
xrst rst_n both en vdd vss sg13g2_nor2b_1

* up drive, pmos switch gates
* the complement goes through a pass gate instead of an inverter, so both sides have the same delay
* the last stage pulls down harder than it pulls up, so the steering pair crosses low and is never both off
xut ut qu vdd vss sg13g2_inv_2
xupa qu vdd upc vss sg13_lv_nmos w=1u l=0.13u
xupb qu vss upc vdd sg13_lv_pmos w=1.4u l=0.13u
xutn up ut vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xutp up ut vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xucn upb upc vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xucp upb upc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* dn drive, nmos switch gates, the last stage pulls up harder
* the weaker pull-down on dn also trims its width against up for zero net charge in lock
xdt dt qd vdd vss sg13g2_inv_2
xdpa qd vdd dpc vss sg13_lv_nmos w=0.5u l=0.13u
xdpb qd vss dpc vdd sg13_lv_pmos w=0.7u l=0.13u
xdtn dn dt vss vss sg13_lv_nmos w=0.6u l=0.13u
xdtp dn dt vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xdcn dnb dpc vss vss sg13_lv_nmos w=1u l=0.13u
xdcp dnb dpc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

.ends pfd
