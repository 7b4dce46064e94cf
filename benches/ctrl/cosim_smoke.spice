ctrl cosim smoke: mgs_ctrl in d_cosim converting four frames against a behavioural comparator
* Run by benches/ctrl/cosim_smoke.sh, which puts this deck beside a copy of
* benches/lib/ctrl_xspice.inc whose MGS_CTRL_SO token names the built library.
* The comparator stand-in compares the DAC trial (the code on b7..b0) with a target code + 1/2
* LSB while cmp_clk is high (a StrongARM: both outputs low while cmp_clk is low, no latch,
* so the controller must read it at the falling edge before its own cmp_clk falls).
* Frames: rst_n rises at 20 ns, c0 of frame 0 is the third rising edge after (34.375 ns),
* frame n starts at 34.375 + 100 n ns.  Targets 90, 195, 23, 255 (the last one overloads).
* Expected: codes 90 195 23 255, dout_valid 0 0 1 1 (frame 0 clears all slots), clr high in
* the chg window of frames 0 and 3, low in frame 1's; nine trim units on (tc_code 9).

.param vdd=1.8
.include ctrl_xspice.inc

* the clock, a digital node (benches/lib/ctrl_xspice.inc): edges at 3.155 ns + k 6.25 ns, falling
* 3.125 ns later, from clk_edges.txt (written by benches/ctrl/cosim_smoke.sh)
aclk [clk] clk_src
.model clk_src d_source(input_file="clk_edges.txt")
vrst rst_n 0 pwl(0 0 20n 0 20.02n {vdd})
vcal cal_start 0 0
vtc3 tc_code3 0 {vdd}
vtc2 tc_code2 0 0
vtc1 tc_code1 0 0
vtc0 tc_code0 0 {vdd}

* target code + 0.5 LSB, changed 1 ns before each frame's c0
vtgt tgt 0 pwl(0 90.5 133.375n 90.5 133.395n 195.5 233.375n 195.5 233.395n 23.5
+ 333.375n 23.5 333.395n 255.5)

* DAC trial in LSB and the comparator stand-in (cmp_p: trial above the target, bit 0)
bdac dac 0 v = (128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))/{vdd}
bcp cmp_p 0 v = {vdd} * u(v(cmp_clk) - {vdd/2}) * u(v(dac) - v(tgt))
bcn cmp_n 0 v = {vdd} * u(v(cmp_clk) - {vdd/2}) * u(v(tgt) - v(dac))

xctrl clk rst_n cal_start cmp_p cmp_n tc_code3 tc_code2 tc_code1 tc_code0
+ smp rst_top cmp_clk b7 b6 b5 b4 b3 b2 b1 b0 cal s3 s2 s1 s0 f1 f0 clr
+ chg2 chg1 chg0 sa2 sa1 sa0 sb2 sb1 sb0 sc2 sc1 sc0 amp_rst amp_en
+ tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid cal_done cal_err
+ mgs_ctrl_xspice

* the output word and the trim lines as numbers
bdout dcode 0 v = (128*v(dout7) + 64*v(dout6) + 32*v(dout5) + 16*v(dout4) + 8*v(dout3)
+ + 4*v(dout2) + 2*v(dout1) + v(dout0))/{vdd}
btc ntc 0 v = (v(tc0) + v(tc1) + v(tc2) + v(tc3) + v(tc4) + v(tc5) + v(tc6) + v(tc7) + v(tc8)
+ + v(tc9) + v(tc10) + v(tc11) + v(tc12) + v(tc13) + v(tc14))/{vdd}
rload dummy 0 1k

.control
set num_threads=1
save dcode ntc dout_valid clr chg0 chg1 chg2 amp_rst rst_top
tran 10p 420n
* 3 ns after posedge c9 of frame n (90.625 + 100 n ns)
meas tran smoke_code_f0 find v(dcode) at=93.625n
meas tran smoke_code_f1 find v(dcode) at=193.625n
meas tran smoke_code_f2 find v(dcode) at=293.625n
meas tran smoke_code_f3 find v(dcode) at=393.625n
meas tran smoke_valid_f0 find v(dout_valid) at=93.625n
meas tran smoke_valid_f1 find v(dout_valid) at=193.625n
meas tran smoke_valid_f2 find v(dout_valid) at=293.625n
meas tran smoke_valid_f3 find v(dout_valid) at=393.625n
* clr at c12 of frames 0, 1 and 3 (109.375 + 100 n ns): high (clear-all), low, high (overload)
meas tran smoke_clr_f0 find v(clr) at=109.375n
meas tran smoke_clr_f1 find v(clr) at=209.375n
meas tran smoke_clr_f3 find v(clr) at=409.375n
* the trim lines load at negedge c15 of frame 0 (131.25 ns): read at c3 of frame 1
meas tran smoke_tc find v(ntc) at=150n
.endc
.end
