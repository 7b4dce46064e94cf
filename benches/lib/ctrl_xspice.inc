* mgs_ctrl_xspice: the conversion controller rtl/mgs_ctrl.sv in ngspice, run by Verilator
* inside the XSPICE d_cosim model through the packed top rtl/mgs_ctrl_cosim.sv.
*
* MGS_CTRL_SO is a token, not a path: the deck that includes this file replaces it with the
* path of the shared library that `bash benches/ctrl/build_cosim.sh OUTDIR` builds
* (OUTDIR/mgs_ctrl_cosim.so), e.g. sed "s#MGS_CTRL_SO#$PWD/build/ctrl/cosim/mgs_ctrl_cosim.so#".
*
* clk is a digital node: the bench drives it with a digital clock (benches/lib/mgs.py,
* clock_source), so that the analog solver does not stop at clock edges that move no output.
* The other inputs are analog nodes read against {vdd}/2; outputs are analog nodes driven to 0 or {vdd}
* (the netlist parameter vdd, so the levels follow the corner's supply) by ideal sources
* referred to ground: no vdd/vss ports are needed.
*
* Timing: XSPICE bridges and d_cosim default to 1 ns of delay, a third of the 3.125 ns half
* cycle.  Here each bridge and the d_cosim output take 20 ps and the outputs switch in 20 ps,
* so an output settles about 60 to 80 ps after the clock crosses {vdd}/2, far inside the half
* cycle, and the order of the frame's edges is kept.  The controller reads cmp_p/cmp_n as they
* are when the falling clock edge reaches it, before its own cmp_clk falls.
*
* Port order: the inputs, then the outputs in the order of the architecture (section 4).
* The d_cosim lists follow rtl/mgs_ctrl_cosim.sv: d_in is din[8:0], d_out is dq_a[30:0] then
* dq_b[27:0], most significant bit first (build_cosim.sh checks that order in the build).

.subckt mgs_ctrl_xspice clk rst_n cal_start cmp_p cmp_n tc_code3 tc_code2 tc_code1 tc_code0
+ smp rst_top cmp_clk b7 b6 b5 b4 b3 b2 b1 b0 cal s3 s2 s1 s0 f1 f0 clr
+ chg2 chg1 chg0 sa2 sa1 sa0 sb2 sb1 sb0 sc2 sc1 sc0 amp_rst amp_en
+ tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid cal_done cal_err

* analog inputs to digital, threshold at half the supply
ain [rst_n cal_start cmp_p cmp_n tc_code3 tc_code2 tc_code1 tc_code0]
+ [d_rst_n d_cal_start d_cmp_p d_cmp_n d_tc_code3 d_tc_code2 d_tc_code1 d_tc_code0]
+ mgs_ctrl_in
.model mgs_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* the controller (Verilator), 20 ps from an input event to its output events
actrl [clk d_rst_n d_cal_start d_cmp_p d_cmp_n d_tc_code3 d_tc_code2 d_tc_code1 d_tc_code0]
+ [d_smp d_rst_top d_cmp_clk d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cal d_s3 d_s2 d_s1 d_s0
+  d_f1 d_f0 d_clr d_chg2 d_chg1 d_chg0 d_sa2 d_sa1 d_sa0 d_sb2 d_sb1 d_sb0 d_sc2 d_sc1 d_sc0
+  d_amp_rst d_amp_en d_tc14 d_tc13 d_tc12 d_tc11 d_tc10 d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4
+  d_tc3 d_tc2 d_tc1 d_tc0 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_dout_valid d_cal_done d_cal_err]
+ mgs_ctrl_vl
.model mgs_ctrl_vl d_cosim simulation="MGS_CTRL_SO" delay=20p

* digital outputs to analog, 0 .. vdd
aout [d_smp d_rst_top d_cmp_clk d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_cal d_s3 d_s2 d_s1 d_s0
+  d_f1 d_f0 d_clr d_chg2 d_chg1 d_chg0 d_sa2 d_sa1 d_sa0 d_sb2 d_sb1 d_sb0 d_sc2 d_sc1 d_sc0
+  d_amp_rst d_amp_en d_tc14 d_tc13 d_tc12 d_tc11 d_tc10 d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4
+  d_tc3 d_tc2 d_tc1 d_tc0 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_dout_valid d_cal_done d_cal_err]
+ [smp rst_top cmp_clk b7 b6 b5 b4 b3 b2 b1 b0 cal s3 s2 s1 s0 f1 f0 clr
+  chg2 chg1 chg0 sa2 sa1 sa0 sb2 sb1 sb0 sc2 sc1 sc0 amp_rst amp_en
+  tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+  dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid cal_done cal_err]
+ mgs_ctrl_out
.model mgs_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.ends mgs_ctrl_xspice
