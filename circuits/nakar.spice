.subckt nakar ref clk_out_p clk_out_n band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1
+ pfd_en rst_n cmp_clk cmp_sample cmp_sel0 cmp_sel1 cmp_out clk_ctrl fb8 vddh vdd vss

* regulator and bias
xbg vddh vbg ibias vss bandgap
xldo vddh vbg vdda vss ldo

* reference path
xrbuf ref refb vdd vss ref_buf
xrdiv refb rst_n clk_ctrl vdd vss ref_div4

* phase detector, pump, filter
xpfd refb fb pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl ibias vdd vss cp
xlf vctrl vss loop_filter
xcmp cmp_clk cmp_sample cmp_sel0 cmp_sel1 vctrl vdda cmp_out vdd vss cmp

* oscillator and buffer
xvco tankp tankn vctrl band0 band1 band2 band3 band4 cs0 cs1 cs2 cs3 cs4 tsel0 tsel1 vdda vdd vss vco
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

* estimated wire loads between blocks
xwire_vctrl vctrl vss cparasitic c=20f
xwire_ibias ibias vss cparasitic c=30f
xwire_vdda vdda vss cparasitic c=200f
xwire_bufp bufp vss cparasitic c=15f
xwire_bufn bufn vss cparasitic c=15f
xwire_refb refb vss cparasitic c=10f
xwire_fb fb vss cparasitic c=10f
xwire_clk2g clk2g vss cparasitic c=5f
.ends nakar
