* output buffer testbench
.include header.spice
.include netlist.spice

.param fclk=16g vcm=1.6 vamp=0.2
.options method=trap

* supply
vsup sup 0 dc 2.5
rsup sup vdda 0.2
vsupm vdda vdda_buf 0

* oscillator buffer stand-in, 50 ohm a side
vdrp drp 0 dc {vcm} sin({vcm} {vamp} {fclk} 0 0 0)
vdrn drn 0 dc {vcm} sin({vcm} {vamp} {fclk} 0 0 180)
rdrp drp inp 50
rdrn drn inn 50

xbuf inp inn outp outn vdda_buf 0 out_buf

* serializer clock load, 50 fF a side biased at 0.6 V
vlb lbias 0 dc 0.6
xclp outp 0 cap_cmim w=5.77u l=5.77u
xcln outn 0 cap_cmim w=5.77u l=5.77u
xrbp outp lbias 0 rppd w=0.5u l=19u b=0
xrbn outn lbias 0 rppd w=0.5u l=19u b=0

.control
op
let ibuf_ma = i(vsupm)*1000
echo "ibuf_ma = $&ibuf_ma"
echo "vout_dc = $&v(outp)"
tran 0.5p 4n 0 0.5p
let vod = v(outp) - v(outn)
meas tran outp_max max v(outp) from=3n to=4n
meas tran outp_min min v(outp) from=3n to=4n
meas tran outn_max max v(outn) from=3n to=4n
meas tran outn_min min v(outn) from=3n to=4n
let amp_mv = 250*(outp_max - outp_min + outn_max - outn_min)
echo "amplitude_mv = $&amp_mv"
let lo = outp_min + 0.2*(outp_max - outp_min)
let hi = outp_min + 0.8*(outp_max - outp_min)
meas tran t_r1 when v(outp)=lo rise=last from=3n to=4n
meas tran t_r2 when v(outp)=hi rise=last from=3n to=4n
meas tran t_f1 when v(outp)=hi fall=last from=3n to=4n
meas tran t_f2 when v(outp)=lo fall=last from=3n to=4n
meas tran t_up1 when vod=0 rise=1 from=3n to=4n
meas tran t_dn1 when vod=0 fall=1 from=t_up1 to=4n
meas tran t_up2 when vod=0 rise=2 from=3n to=4n
let trise_ps = abs(t_r2 - t_r1)*1e12
let tfall_ps = abs(t_f2 - t_f1)*1e12
let duty_pct = 100*(t_dn1 - t_up1)/(t_up2 - t_up1)
let period_ps = (t_up2 - t_up1)*1e12
echo "rise_20_80_ps = $&trise_ps"
echo "fall_80_20_ps = $&tfall_ps"
echo "duty_pct = $&duty_pct"
echo "period_ps = $&period_ps"

* device limits
let vce = v(xbuf.colp) - v(xbuf.tail)
let vbc = v(inp) - v(xbuf.colp)
let vbe = v(inp) - v(xbuf.tail)
meas tran vce_max max vce from=1n to=4n
meas tran vbc_max max vbc from=1n to=4n
meas tran vbe_min min vbe from=1n to=4n
meas tran vds_tail_max max v(xbuf.tail) from=1n to=4n
meas tran vds_tail_min min v(xbuf.tail) from=1n to=4n
.endc
.end
