// mgs_ctrl_cosim: mgs_ctrl with its ports packed into vectors, the top that ngspice's d_cosim
// loads (built by `ngspice vlnggen`, see benches/ctrl/build_cosim.sh).
//
// Why vectors: vlnggen lists a Verilated top's ports in the order of the model header, which
// groups them by C type (8-, 16-, 32-, 64-bit), not by declaration.  One
// input vector, and outputs that all fall in one group, keep a fixed order.  The outputs need
// 59 lines, and the vlnggen shim addresses a vector's bits as (1 << bit) in an int, which is
// wrong past bit 31, so they are split into two vectors of 31 and 28 bits, both 32-bit words
// in the header, which keeps them in declaration order (build_cosim.sh checks the header).
//
// d_cosim maps bit index 0 of its port list to the MSB of the first vector, so the lists are:
//
//   d_in  (9):  din[8] .. din[0]
//               clk rst_n cal_start cmp_p cmp_n tc_code3 tc_code2 tc_code1 tc_code0
//
//   d_out (59): dq_a[30] .. dq_a[0], then dq_b[27] .. dq_b[0]
//     dq_a: smp rst_top cmp_clk b7 b6 b5 b4 b3 b2 b1 b0 cal s3 s2 s1 s0 f1 f0 clr
//           chg2 chg1 chg0 sa2 sa1 sa0 sb2 sb1 sb0 sc2 sc1 sc0
//     dq_b: amp_rst amp_en tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
//           dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid cal_done cal_err
//
// which is the architecture's port order of mgs_ctrl (section 4).
//
// STARTUP_FRAMES passes to mgs_ctrl: a transistor bench that holds rst_n low for the stated
// start-up time itself builds the library with -GSTARTUP_FRAMES=0 (benches/ctrl/build_cosim.sh
// OUTDIR -GSTARTUP_FRAMES=0), so the search starts at once after reset; the hold is the RTL
// bench's to check.  S_LSB and ZF_SHIFT pass to mgs_ctrl the same way, for trial runs of the
// search's step and baseline shift on transistors (the product keeps mgs_ctrl's defaults).

module mgs_ctrl_cosim #(
    parameter int STARTUP_FRAMES = 20,
    parameter int S_LSB          = 20,  // the search's step and baseline shift, as mgs_ctrl's
    parameter int ZF_SHIFT       = 1
) (
    input  logic [8:0]  din,
    output logic [30:0] dq_a,
    output logic [27:0] dq_b
);

  logic        smp, rst_top, cmp_clk, cal, clr, amp_rst, amp_en, dout_valid, cal_done, cal_err;
  logic [7:0]  b, dout;
  logic [3:0]  s;
  logic [1:0]  f;
  logic [2:0]  chg, sa, sb, sc;
  logic [14:0] tc;

  mgs_ctrl #(.STARTUP_FRAMES(STARTUP_FRAMES), .S_LSB(S_LSB), .ZF_SHIFT(ZF_SHIFT)) u_ctrl (
      .clk       (din[8]),
      .rst_n     (din[7]),
      .cal_start (din[6]),
      .cmp_p     (din[5]),
      .cmp_n     (din[4]),
      .tc_code   (din[3:0]),
      .smp, .rst_top, .cmp_clk, .b, .cal, .s, .f, .clr, .chg, .sa, .sb, .sc,
      .amp_rst, .amp_en, .tc, .dout, .dout_valid, .cal_done, .cal_err
  );

  assign dq_a = {smp, rst_top, cmp_clk, b, cal, s, f, clr, chg, sa, sb, sc};
  assign dq_b = {amp_rst, amp_en, tc, dout, dout_valid, cal_done, cal_err};

endmodule
