.subckt ref_div4 clk rst_n out vdd vss

* two-stage johnson counter, 50 % duty at clk/4
xff1 q1 q1_n clk q2_n rst_n vdd vss sg13g2_dfrbp_1
xff2 q2 q2_n clk q1 rst_n vdd vss sg13g2_dfrbp_1

* logic clock driver
xout out q2 vdd vss sg13g2_buf_2

.ends ref_div4
