.subckt ref_buf in out vdd vss

* small first stage keeps the input load light
xin mid in vdd vss sg13g2_inv_1
* drives the detector and ref_div4
xout out mid vdd vss sg13g2_inv_2

* wire load
xwmid mid vss cparasitic c=2f

.ends ref_buf
