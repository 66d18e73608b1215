.subckt ref_buf in out vdd vss

* small first stage keeps the input load light
xin mid in vdd vss sg13g2_inv_1
* drives the pfd flip-flop and ref_div4
xout out mid vdd vss sg13g2_inv_2

.ends ref_buf
