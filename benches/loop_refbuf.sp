NAKAR reference buffer with the reference divider and detector as its load, for the delay that times the ten-cycle run

.include header.spice
.include cells.spice
.include refbuf_params.spice

vvdd vdd_pin 0 {vdd}
rvdd vdd_pin vdd 0.1

* reference through 50 ohm, 50 ps edges, first rising edge at tref
vref ref_src 0 pulse(0 {vdd} {tref - 25p} 50p 50p {0.5/fref - 50p} {1/fref})
rref ref_src ref 50

* the logic's outputs, behind their drive resistance
vhigh high 0 {vdd}
vlow low 0 0
ren high en 1k
rrst high rst_n 1k
rfb low fb 1k

xrbuf ref refb vdd 0 ref_buf
xrdiv refb rst_n clk_ctrl vdd 0 ref_div4
xpfd refb fb en up upb dn dnb vdd 0 pfd

* the top level's wire loads on these nets, and the pump's switch gates
xwire_refb refb 0 cparasitic c=10f
xwire_clk_ctrl clk_ctrl 0 cparasitic c=20f
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f

.options method=trap maxord=2
.tran 1p {tstop} 0 1p

.control
* only the written vectors are stored
save v(refb)
run
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata refbuf_wave.txt v(refb)
quit
.endc
.end
