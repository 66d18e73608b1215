.subckt nakar ref clk_out_p clk_out_n band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1
+ icp0 icp1 icp2 hold tail_pre gate_pre pfd_en rst_n cmp_sample cmp_sel0 cmp_sel1 cmp_out clk_ctrl fb8 vddh vdd vss

* regulator and bias
xbg vddh vbg ibias iptat vss bandgap
xldo vddh vbg vdda vss ldo

* reference path
xrbuf ref refb vdd vss ref_buf
xrdiv refb rst_n clk_ctrl vdd vss ref_div4

* phase detector, pump, filter
xpfd refb fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 hold vdd vss cp
xlf vctrl vss loop_filter
xcmp clk_ctrl cmp_sample cmp_sel0 cmp_sel1 vctrl vdda cmp_out vdd vss cmp

* oscillator and buffer
xvco tankp tankn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 tail_pre gate_pre iptat vdda vdd vss vco
xbuf tankp tankn bufp bufn vdda vss vco_buf

* feedback divider, 32 in all
xdiv1 bufp bufn div1p div1n vdda vss cml_div2 itail=4m
xdiv2 div1p div1n div2p div2n vdda vss cml_div2 itail=2.5m
xdiv3 div2p div2n div3p div3n vdda vss cml_div2 itail=2m
xconv div3p div3n clk2g vdd vss cml2cmos
xtspc4 clk2g fb vdd vss tspc_div4
xtspc8 fb fb8 vdd vss tspc_div8

* output
xout bufp bufn clk_out_p clk_out_n vdda vss out_buf

* estimated wire loads between blocks, about 0.1 ff per um of route
xwire_vbg vbg vss cparasitic c=15f
xwire_ibias ibias vss cparasitic c=30f
xwire_iptat iptat vss cparasitic c=30f
xwire_vdda vdda vss cparasitic c=200f
xwire_refb refb vss cparasitic c=10f
xwire_clk_ctrl clk_ctrl vss cparasitic c=20f
xwire_up up vss cparasitic c=3f
xwire_upb upb vss cparasitic c=3f
xwire_dn dn vss cparasitic c=3f
xwire_dnb dnb vss cparasitic c=3f
xwire_vctrl vctrl vss cparasitic c=20f
xwire_tankp tankp vss cparasitic c=3f
xwire_tankn tankn vss cparasitic c=3f
xwire_bufp bufp vss cparasitic c=15f
xwire_bufn bufn vss cparasitic c=15f
xwire_div1p div1p vss cparasitic c=5f
xwire_div1n div1n vss cparasitic c=5f
xwire_div2p div2p vss cparasitic c=5f
xwire_div2n div2n vss cparasitic c=5f
xwire_div3p div3p vss cparasitic c=5f
xwire_div3n div3n vss cparasitic c=5f
xwire_clk2g clk2g vss cparasitic c=5f
xwire_fb fb vss cparasitic c=10f
xwire_fb8 fb8 vss cparasitic c=10f
xwire_cmp_out cmp_out vss cparasitic c=10f
xwire_clk_out_p clk_out_p vss cparasitic c=5f
xwire_clk_out_n clk_out_n vss cparasitic c=5f
.ends nakar
