.subckt cmp clk sample sel0 sel1 vctrl vdda out vdd vss

* thresholds, 0.30 and 0.18 of the regulated 2.5 v, 10 ua from vdda
* taken from vdda rather than the bandgap, whose 50 kohm output filter cannot carry a divider
xrtop vdda t75 vss rppd w=0.5u l=49.48u b=6 ; 35 units of 10 um in seven folds, each bend adds about 0.73 um
xrmid t75 t45 vss rppd w=0.5u l=60u ; 6 units
xrbot t45 vss vss rppd w=0.5u l=90u ; 9 units

* mode decode, 00 trim, 01 and 10 window, 11 idle
xs0b sel0_n sel0 vdd vss sg13g2_inv_1
xs1b sel1_n sel1 vdd vss sg13g2_inv_1
xwin win sel0 sel1 vdd vss sg13g2_xor2_1
xidle idle sel0 sel1 vdd vss sg13g2_and2_1

* threshold select
xs45 s45 sel0_n sel1 vdd vss sg13g2_nor2_1
xs75 s75 sel1_n sel0 vdd vss sg13g2_nor2_1
xs45b s45_n s45 vdd vss sg13g2_inv_1
xs75b s75_n s75 vdd vss sg13g2_inv_1
xt45n t45 s45 vth vss sg13_lv_nmos w=0.3u l=0.13u
xt45p t45 s45_n vth vdd sg13_lv_pmos w=0.3u l=0.13u
xt75n t75 s75 vth vss sg13_lv_nmos w=0.3u l=0.13u
xt75p t75 s75_n vth vdd sg13_lv_pmos w=0.3u l=0.13u

* phases
* auto-zero follows sample in trim mode and the delayed clock in window mode
* the delay lets the output flip-flop take its data before auto-zero starts
* idle holds both stages in auto-zero with the left plate on vctrl, so nothing switches on vctrl
xclkd clkd clk vdd vss sg13g2_buf_1
xazm azm sample clkd win vdd vss sg13g2_mux2_1
xaz az azm idle vdd vss sg13g2_or2_1
* the second stage opens after the first so that it stores the first's charge injection
* in trim mode it opens at the falling clk edge after sample falls, which gives the first stage 3 ns to
* settle and still comes before the tail step that the logic makes at the next rising edge
xazd1 azd1 az vdd vss sg13g2_buf_1
xclkb clk_n clk vdd vss sg13g2_inv_1
xs1 smp smp_n clk_n sample high vdd vss sg13g2_dfrbp_1
xazx azx smp azd1 win vdd vss sg13g2_mux2_1
xaz2 az2 az azx vdd vss sg13g2_or2_1
* the left plate moves to vctrl only after both stages have opened
xazd2 azd2 azd1 vdd vss sg13g2_buf_1
xazl azl az azd2 vdd vss sg13g2_or2_1
xpl pl win azl vdd vss sg13g2_and2_1
xplb pl_n pl vdd vss sg13g2_inv_1
xaz1b az_n az vdd vss sg13g2_inv_1
xaz2b az2_n az2 vdd vss sg13g2_inv_1

* left plate, vth during auto-zero in window mode, vctrl otherwise
* at ss, -40 c and vdd 1.14 v a pass gate near 0.6 v conducts about 70 kohm um, so these are 2 um
xlvn vctrl pl_n lp vss sg13_lv_nmos w=2u l=0.13u ; 35 kohm with xc1 settles within 4 ns at ss_cold
xlvp vctrl pl lp vdd sg13_lv_pmos w=2u l=0.13u
xltn vth pl lp vss sg13_lv_nmos w=2u l=0.13u
xltp vth pl_n lp vdd sg13_lv_pmos w=2u l=0.13u

* sampling capacitor, about 0.1 pf
xc1 lp x1 cap_cmim w=8u l=8u

* hold capacitor of the trim, about 0.2 pf more, on vctrl in trim mode only
* it floats in the window modes, so the window's kick on vctrl stays that of xc1 alone, and in idle,
* because 0.2 pf more on vctrl in lock took a degree off the loop's phase margin
xwinb win_n win vdd vss sg13g2_inv_1
xtrim trim sel0 sel1 vdd vss sg13g2_nor2_1
xtrimb trim_n trim vdd vss sg13g2_inv_1
xlbn vctrl trim lpb vss sg13_lv_nmos w=2u l=0.13u ; on through the whole trim, so it injects nothing
xlbp vctrl trim_n lpb vdd sg13_lv_pmos w=2u l=0.13u
xc1b lpb x1 cap_cmim w=11.3u l=11.3u

* first auto-zeroed inverter, channels of 0.5 um for gain
xi1p y1 x1 vdd vdd sg13_lv_pmos w=2.4u l=0.5u
xi1n y1 x1 vss vss sg13_lv_nmos w=1.2u l=0.5u
xa1n x1 az y1 vss sg13_lv_nmos w=0.15u l=0.13u ; small, its charge is the window's offset
xa1p x1 az_n y1 vdd sg13_lv_pmos w=0.15u l=0.13u
* outside the window modes a wider switch joins it, so that the hold capacitor settles in the 32 ns of sample
xazt azt az win_n vdd vss sg13g2_and2_1
xaztb azt_n azt vdd vss sg13g2_inv_1
xa1tn x1 azt y1 vss sg13_lv_nmos w=1.5u l=0.13u ; about 45 kohm with 0.3 pf at ss_cold
xa1tp x1 azt_n y1 vdd sg13_lv_pmos w=1.8u l=0.13u ; wider than xa1tn so that their charges nearly cancel at ss

* second stage
xc2 y1 x2 cap_cmim w=5u l=5u
xi2p y2 x2 vdd vdd sg13_lv_pmos w=1.2u l=0.5u
xi2n y2 x2 vss vss sg13_lv_nmos w=0.6u l=0.5u
xa2n x2 az2 y2 vss sg13_lv_nmos w=0.15u l=0.13u
xa2p x2 az2_n y2 vdd sg13_lv_pmos w=0.15u l=0.13u

* third stage, not auto-zeroed, small so that its idle current stays low
xi3p y3 y2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xi3n y3 y2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xi4 d y3 vdd vss sg13g2_inv_1

* decision on the rising clock edge
xtie high vdd vss sg13g2_tiehi
xff out out_n clk d high vdd vss sg13g2_dfrbp_1

* wire loads
xwlp lp vss cparasitic c=5f
xwx1 x1 vss cparasitic c=2f

.ends cmp
