.subckt pfd ref fb en up upb dn dnb vdd vss

* reset, rst = !((yu | yd) & en)
* one complex gate straight from the active-low latch outputs, with no delay chain
* the overlap is kept near 150 ps at fast, because a shorter one makes the late pulse a runt and the pulse-width
* difference then grows faster than the phase error
xrpe rst en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrpu rst yu rs vdd sg13_lv_pmos w=3.2u l=0.13u
xrpd rs yd vdd vdd sg13_lv_pmos w=3.2u l=0.13u
xrnu rst yu rn vss sg13_lv_nmos w=0.6u l=0.13u
xrnd rst yd rn vss sg13_lv_nmos w=0.6u l=0.13u
xrne rn en vss vss sg13_lv_nmos w=1.2u l=0.13u

* up latch, true single phase: xu precharges while ref is low, yu = !(xu & ref)
xupr xua rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xupc xu ref xua vdd sg13_lv_pmos w=1u l=0.13u
xunr xu rst vss vss sg13_lv_nmos w=4.5u l=0.13u
* weak keeper, because yu falling couples xu down through the gate of xunx and slows the edge
xukn xuk xu vss vss sg13_lv_nmos w=0.3u l=0.13u
xukp xuk xu vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xuk xu xuk vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xuyc yu ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* strong output and reset devices, so both outputs reach the rails and the early one does not reset later
xuyx yu xu vdd vdd sg13_lv_pmos w=4u l=0.13u
xunx yu xu yua vss sg13_lv_nmos w=3.6u l=0.13u
xunc yua ref vss vss sg13_lv_nmos w=3.6u l=0.13u

* down latch, the same on fb
xdpr xda rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xdpc xd fb xda vdd sg13_lv_pmos w=1u l=0.13u
xdnr xd rst vss vss sg13_lv_nmos w=4.5u l=0.13u
xdkn xdk xd vss vss sg13_lv_nmos w=0.3u l=0.13u
xdkp xdk xd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdk xd xdk vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xdyc yd fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdyx yd xd vdd vdd sg13_lv_pmos w=4u l=0.13u
xdnx yd xd yda vss sg13_lv_nmos w=3.6u l=0.13u
xdnc yda fb vss vss sg13_lv_nmos w=3.6u l=0.13u

* up drive, pmos switch gates
* the complement goes through a pass gate instead of an inverter, so both sides have the same delay
* the last stage pulls down harder than it pulls up, so the steering pair crosses low and is never both off
* the first stage is sized for a fanout near 2, because a slow inner node shortens short pulses more than long ones
xuin ua yu vss vss sg13_lv_nmos w=3u l=0.13u
xuip ua yu vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xupn yu vdd uc vss sg13_lv_nmos w=3u l=0.13u
xupp yu vss uc vdd sg13_lv_pmos w=4u l=0.13u
xubn upb ua vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xubp upb ua vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
xutn up uc vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xutp up uc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4

* down drive, nmos switch gates, the last stage pulls up harder
xdin da yd vss vss sg13_lv_nmos w=3u l=0.13u
xdip da yd vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xdpn yd vdd dc vss sg13_lv_nmos w=3u l=0.13u
xdpp yd vss dc vdd sg13_lv_pmos w=4u l=0.13u
xdbn dnb da vss vss sg13_lv_nmos w=2.2u l=0.13u
xdbp dnb da vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* the pull-down of dn sets when the down pulse ends, and its width trims the net charge in lock
xdtn dn dc vss vss sg13_lv_nmos w=3.1u l=0.13u
xdtp dn dc vdd vdd sg13_lv_pmos w=7.6u l=0.13u ng=4

* wire loads
xwyu yu vss cparasitic c=2f
xwyd yd vss cparasitic c=2f
xwrst rst vss cparasitic c=3f
xwup up vss cparasitic c=8f
xwupb upb vss cparasitic c=8f
xwdn dn vss cparasitic c=8f
xwdnb dnb vss cparasitic c=8f

.ends pfd
