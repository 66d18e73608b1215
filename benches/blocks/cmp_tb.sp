clocked comparator bench, window and trim modes
.include header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist.spice

vdd vdd 0 {vdd}
* regulated rail for the thresholds
vvdda vddasrc 0 2.5
rvdda vddasrc vdda 1

* 125 mhz logic clock, 100 ps edges, 50 ohm
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 3.9n 8n)
rclk clksrc clk 50

* mode controls from the logic, behind 200 ohm
vsel0 s0src 0 pwl(0n {0*vdd} 2n {0*vdd} 2.5n {1*vdd} 130n {1*vdd} 130.5n {0*vdd} 258n {0*vdd} 258.5n {0*vdd})
rsel0 s0src sel0 200
vsel1 s1src 0 pwl(0n {0*vdd} 2n {0*vdd} 2.5n {0*vdd} 130n {0*vdd} 130.5n {1*vdd} 258n {1*vdd} 258.5n {0*vdd})
rsel1 s1src sel1 200
vsmp smsrc 0 pwl(0n {0*vdd} 258n {0*vdd} 258.5n {1*vdd} 282n {1*vdd} 282.5n {0*vdd} 322n {0*vdd} 322.5n {1*vdd} 346n {1*vdd} 346.5n {0*vdd} 386n {0*vdd} 386.5n {1*vdd} 410n {1*vdd} 410.5n {0*vdd} 450n {0*vdd} 450.5n {1*vdd} 474n {1*vdd} 474.5n {0*vdd})
rsmp smsrc sample 200

* vctrl steps of 1 and 10 mv either way, behind 100 ohm, with c2
* in trim mode the step comes 20 ns after sample falls
vvc vcsrc 0 pwl(0n 0.4500 2n 0.4500 2.5n 0.4510 34n 0.4510 34.5n 0.4490 66n 0.4490 66.5n 0.4600 98n 0.4600 98.5n 0.4400 130n 0.4400 130.5n 0.7510 162n 0.7510 162.5n 0.7490 194n 0.7490 194.5n 0.7600 226n 0.7600 226.5n 0.7400 258n 0.7400 258.5n 0.6000 302n 0.6000 302.5n 0.6010 322n 0.6010 322.5n 0.6000 366n 0.6000 366.5n 0.5990 386n 0.5990 386.5n 0.6000 430n 0.6000 430.5n 0.6100 450n 0.6100 450.5n 0.6000 494n 0.6000 494.5n 0.5900)
rvc vcsrc vctrl 100
xc2 vctrl 0 cap_cmim w=30.7u l=30.7u

xcmp clk sample sel0 sel1 vctrl vdda out vdd 0 cmp
* logic input load
xload outb out vdd 0 sg13g2_inv_1

.control
set noaskquit
option method=trap
tran 5p 514n 0 20p
meas tran w45_p1 find v(out) at=33.5n
meas tran w45_m1 find v(out) at=65.5n
meas tran w45_p10 find v(out) at=97.5n
meas tran w45_m10 find v(out) at=129.5n
meas tran w75_p1 find v(out) at=161.5n
meas tran w75_m1 find v(out) at=193.5n
meas tran w75_p10 find v(out) at=225.5n
meas tran w75_m10 find v(out) at=257.5n
meas tran trim_p1 find v(out) at=321.5n
meas tran trim_m1 find v(out) at=385.5n
meas tran trim_p10 find v(out) at=449.5n
meas tran trim_m10 find v(out) at=513.5n
meas tran vddm avg v(vdd) from=2n to=10n
let ok = 0
echo w45_p1 = $&w45_p1 expected 1
if abs(w45_p1/vddm - 1) < 0.2
  let ok = ok + 1
end
echo w45_m1 = $&w45_m1 expected 0
if abs(w45_m1/vddm - 0) < 0.2
  let ok = ok + 1
end
echo w45_p10 = $&w45_p10 expected 1
if abs(w45_p10/vddm - 1) < 0.2
  let ok = ok + 1
end
echo w45_m10 = $&w45_m10 expected 0
if abs(w45_m10/vddm - 0) < 0.2
  let ok = ok + 1
end
echo w75_p1 = $&w75_p1 expected 1
if abs(w75_p1/vddm - 1) < 0.2
  let ok = ok + 1
end
echo w75_m1 = $&w75_m1 expected 0
if abs(w75_m1/vddm - 0) < 0.2
  let ok = ok + 1
end
echo w75_p10 = $&w75_p10 expected 1
if abs(w75_p10/vddm - 1) < 0.2
  let ok = ok + 1
end
echo w75_m10 = $&w75_m10 expected 0
if abs(w75_m10/vddm - 0) < 0.2
  let ok = ok + 1
end
echo trim_p1 = $&trim_p1 expected 1
if abs(trim_p1/vddm - 1) < 0.2
  let ok = ok + 1
end
echo trim_m1 = $&trim_m1 expected 0
if abs(trim_m1/vddm - 0) < 0.2
  let ok = ok + 1
end
echo trim_p10 = $&trim_p10 expected 1
if abs(trim_p10/vddm - 1) < 0.2
  let ok = ok + 1
end
echo trim_m10 = $&trim_m10 expected 0
if abs(trim_m10/vddm - 0) < 0.2
  let ok = ok + 1
end
echo cmp_pass_count = $&ok of 12
meas tran ivdd avg i(vdd) from=2n to=514n
meas tran ivbg avg i(vvdda) from=2n to=514n
let idd = -ivdd*1e6
let ibg = -ivbg*1e6
echo cmp_idd_ua = $&idd
echo cmp_ivdda_ua = $&ibg
.endc
.end
