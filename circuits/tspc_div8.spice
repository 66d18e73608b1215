.subckt tspc_div8 clk out vdd vss

* three toggle stages, clocked pmos at the supply as in tspc_div4
xp11 pstack1 clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ; small, 500 mhz or slower clock
xp12 a1 q1 pstack1 vdd sg13_lv_pmos w=0.84u l=0.13u
xn11 a1 q1 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp13 b1 clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn12 b1 a1 nstack1 vss sg13_lv_nmos w=0.42u l=0.13u
xn13 nstack1 clk vss vss sg13_lv_nmos w=0.42u l=0.13u
xp14 q1 b1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn14 q1 clk ostack1 vss sg13_lv_nmos w=0.42u l=0.13u
xn15 ostack1 b1 vss vss sg13_lv_nmos w=0.42u l=0.13u

xp21 pstack2 q1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xp22 a2 q2 pstack2 vdd sg13_lv_pmos w=0.84u l=0.13u
xn21 a2 q2 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp23 b2 q1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn22 b2 a2 nstack2 vss sg13_lv_nmos w=0.42u l=0.13u
xn23 nstack2 q1 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp24 q2 b2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn24 q2 q1 ostack2 vss sg13_lv_nmos w=0.42u l=0.13u
xn25 ostack2 b2 vss vss sg13_lv_nmos w=0.42u l=0.13u

xp31 pstack3 q2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xp32 a3 q3 pstack3 vdd sg13_lv_pmos w=0.84u l=0.13u
xn31 a3 q3 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp33 b3 q2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn32 b3 a3 nstack3 vss sg13_lv_nmos w=0.42u l=0.13u
xn33 nstack3 q2 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp34 q3 b3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn34 q3 q2 ostack3 vss sg13_lv_nmos w=0.42u l=0.13u
xn35 ostack3 b3 vss vss sg13_lv_nmos w=0.42u l=0.13u

* output buffer
xbuf out q3 vdd vss sg13g2_buf_1 ; drives the logic input

* wire loads
xcq1 q1 vss cparasitic c=2f
xcq2 q2 vss cparasitic c=2f
xcq3 q3 vss cparasitic c=2f
xcout out vss cparasitic c=4f
.ends tspc_div8
