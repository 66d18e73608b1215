.subckt tspc_div4 clk out vdd vss

* first toggle stage, 2 ghz clock
* each stage is an inverting tspc flip-flop with its output fed back to its input
* the clocked pmos sits at the supply, because next to a1 its falling gate pulled a1 to -0.3 v
xp11 pstack1 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; pmos twice the nmos for the stack
xp12 a1 q1 pstack1 vdd sg13_lv_pmos w=1.2u l=0.13u
xn11 a1 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ; toggles at 2 ghz at the slow corner
xp13 b1 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn12 b1 a1 nstack1 vss sg13_lv_nmos w=0.6u l=0.13u
xn13 nstack1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xp14 q1 b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn14 q1 clk ostack1 vss sg13_lv_nmos w=0.6u l=0.13u
xn15 ostack1 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u

* second toggle stage
xp21 pstack2 q1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xp22 a2 q2 pstack2 vdd sg13_lv_pmos w=0.84u l=0.13u
xn21 a2 q2 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp23 b2 q1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn22 b2 a2 nstack2 vss sg13_lv_nmos w=0.42u l=0.13u
xn23 nstack2 q1 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp24 q2 b2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn24 q2 q1 ostack2 vss sg13_lv_nmos w=0.42u l=0.13u
xn25 ostack2 b2 vss vss sg13_lv_nmos w=0.42u l=0.13u

* output buffer for the pfd clock pin and the divide-by-8
xbuf out q2 vdd vss sg13g2_buf_2

* wire loads
xcq1 q1 vss cparasitic c=2f
xcq2 q2 vss cparasitic c=2f
xcout out vss cparasitic c=6f
.ends tspc_div4
