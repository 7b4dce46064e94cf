// tb_ctrl: RTL bench of mgs_ctrl under Verilator (--binary --timing, time unit 1 ps).
//
// Drives clk (160 MHz), rst_n, cal_start, tc_code and a comparator model, and checks:
//   1. the frame: a golden level of every output at the middle of every half cycle, every
//      output change at a clock-edge instant, and the named half-cycle orders (chg opens half
//      a cycle before amp_rst closes; rst_top opens half a cycle after amp_rst closes and
//      closes half a cycle after amp_rst opens; sa/sb open before amp_rst opens; no sa/sb/sc
//      high on a slot whose chg is high; smp opens half a cycle after rst_top);
//   2. the SAR result: dout against the code the comparator model implies for random target
//      codes (fixed-seed xorshift), with random unresolved decisions that must read as 0 and
//      be counted by the controller's `unresolved` counter;
//   3. L-2: each slot's 2Cef (sa) and Cef (sb or sc) shared at most once between two writes
//      or clears of that slot, and never before a write or clear;
//   4. the overload clear: codes 0 and 255 assert clr over that frame's chg window, and the
//      conversions after share a zero slot (the bench follows what each slot holds);
//   5. dout_valid low for the first two conversions after reset, cal_start and cal_done, high
//      after; all slots cleared in the first frame after each; cal_done's edges;
//   6. tc equal to thermometer(tc_code) of negedge c15, changing only there (0 after reset).
// Prints free text (no equals signs) and one figure line: failures = N.  Ends with $finish,
// so the process exits 0 whether or not checks fail.
//
// The bench knows the controller's reset synchroniser: c0 of the first frame is the third
// rising edge after rst_n rises.

module tb_ctrl;

  localparam int HALF   = 3125;  // ps, half of the 6.25 ns cycle
  localparam int NFRAME = 430;   // frames in the run (all resets included)
  localparam int ZERO   = -1;    // slot content tag: cleared (vcm)
  localparam int NPRINT = 40;    // failures printed in full

  // ------------------------------------------------------------------ DUT
  logic        clk = 1'b0, rst_n = 1'b1, cal_start = 1'b0, cmp_p = 1'b0, cmp_n = 1'b0;
  logic [3:0]  tc_code = 4'd0;
  logic        smp, rst_top, cmp_clk, cal, clr, amp_rst, amp_en, dout_valid, cal_done, cal_err;
  logic [7:0]  b, dout;
  logic [3:0]  s;
  logic [1:0]  f;
  logic [2:0]  chg, sa, sb, sc;
  logic [14:0] tc;

  mgs_ctrl dut (.*);

  // ------------------------------------------------------------------ bookkeeping
  int failures = 0;
  int nchecks  = 0;

  task automatic check(input bit ok, input string what);
    nchecks++;
    if (!ok) begin
      failures++;
      if (failures <= NPRINT) $display("FAIL %0t ps frame %0d c%0d: %s", $time, fn, kk, what);
    end
  endtask

  int unsigned rng = 32'h2545_f491;  // fixed seed
  function automatic int unsigned rnd();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction

  function automatic logic [14:0] thermo(input logic [3:0] code);
    for (int i = 0; i < 15; i++) thermo[i] = (code > 4'(i));
  endfunction

  function automatic logic [2:0] hot(input int k);
    return 3'(1 << k);
  endfunction

  // Bench view of the frame (never read from the DUT).
  bit          framed = 0;         // a frame is running (c0 seen since the last reset)
  bit          in_reset = 0;
  bit          powerup = 1;        // before the first reset has settled (flops unknown)
  int          rel_pos = 0;        // rising edges since rst_n rose
  int          fn = -1;            // frame number since reset
  int          gf = -1;            // global frame number (never reset)
  int          kk = 0;             // cycle K
  bit          ph = 0;             // 0: after the rising edge, 1: after the falling edge
  longint      t_edge = 0;         // time of the last clock edge
  bit          cal_pend = 0;       // cal_start sampled since the last c0

  // Per global frame.
  bit          ca[NFRAME+8], ca_cal[NFRAME+8], ovl[NFRAME+8], vld[NFRAME+8];
  logic [7:0]  code[NFRAME+8];

  // This frame.
  logic [7:0]  target, unres_mask;
  bit          unres_both1;
  logic [7:0]  bseq[9];            // b after negedge cK (bseq[0]: after negedge c0)
  logic [7:0]  b_before, dout_before;
  bit          valid_before;
  logic [14:0] exp_tc = 15'd0;
  bit          exp_cal_done = 0;
  int          unres_cnt = 0;      // unresolved decisions since reset
  int          nconv = 0, novl = 0, nca = 0, nunres = 0, nshare = 0, nsat = 0;

  // ------------------------------------------------------------------ frame start
  task automatic start_frame();
    logic [7:0] prefix;
    bit         d;
    gf++;
    fn = framed ? fn + 1 : 0;
    framed = 1;
    kk = 0;
    ca[gf]     = (fn == 0) || cal_pend || ca_cal[gf-1];
    ca_cal[gf] = cal_pend;
    cal_pend   = 0;
    if (ca[gf]) nca++;

    // target code and unresolved decisions
    target      = 8'(rnd());
    unres_mask  = 8'h00;
    for (int i = 0; i < 8; i++) if (rnd() % 8 == 0) unres_mask[i] = 1'b1;
    unres_both1 = rnd() % 2 == 1;
    if (fn % 17 == 5) target = 8'h00;
    if (fn % 19 == 7 || fn == 100 || fn == 101) begin target = 8'hff; unres_mask = 8'h00; end

    // the code the comparator model implies (SAR, unresolved read as 0)
    prefix  = 8'h00;
    bseq[0] = 8'h80;
    for (int k = 1; k <= 8; k++) begin
      int i = 8 - k;
      logic [7:0] trial = prefix | 8'(1 << i);
      d = unres_mask[i] ? 1'b0 : (trial <= target);
      if (d) prefix[i] = 1'b1;
      bseq[k] = prefix | ((i > 0) ? 8'(1 << (i - 1)) : 8'h00);
    end
    code[gf] = prefix;
    ovl[gf]  = (prefix == 8'h00) || (prefix == 8'hff);
    vld[gf]  = !(ca[gf] || (fn == 0) || ca[gf-1]);
    unres_cnt += $countones(unres_mask);
    nunres    += $countones(unres_mask);
    nconv++;
    if (ovl[gf]) novl++;

    b_before     = (fn == 0) ? 8'h80 : code[gf-1];
    dout_before  = (fn == 0) ? 8'h00 : code[gf-1];
    valid_before = (fn == 0) ? 1'b0  : vld[gf-1];
  endtask

  // ------------------------------------------------------------------ edges
  task automatic edge_update(input bit rising);
    t_edge = $time;
    if (rising) begin
      ph = 0;
      if (in_reset) return;
      if (framed || rel_pos == 2) if (cal_start) cal_pend = 1;
      if (!framed) begin
        rel_pos++;
        if (rel_pos == 3) start_frame();
      end else if (kk == 15) begin
        start_frame();
      end else begin
        kk++;
      end
    end else begin
      ph = 1;
      if (framed && ca_cal[gf] && kk == 0)  exp_cal_done = 0;
      if (framed && ca_cal[gf] && kk == 15) exp_cal_done = 1;
      if (framed && !in_reset && kk == 15) exp_tc = thermo(tc_code);
    end
  endtask

  // ------------------------------------------------------------------ golden levels
  task automatic check_reset_levels();
    check(rst_top && smp && amp_rst && !amp_en && !cmp_clk, "reset levels of rst_top smp amp_rst amp_en cmp_clk");
    check(chg == 3'b111 && clr, "reset holds all slots at vcm");
    check(sa == 0 && sb == 0 && sc == 0, "reset shares no slot");
    check(b == 8'h80 && dout == 8'h00 && !dout_valid, "reset values of b dout dout_valid");
    check(tc == 15'd0 && !cal_done && !cal && s == 0 && f == 0 && !cal_err, "reset values of tc cal_done and the search outputs");
  endtask

  task automatic check_levels();
    int          h;
    bit          first;
    int          w, a, bs, kb;
    logic [2:0]  e_chg, e_sa, e_sb;
    bit          e_clr;
    h = 2 * kk + int'(ph);
    if (in_reset || !framed) begin
      if (!powerup) check_reset_levels();
      return;
    end
    first = (fn == 0);
    w  = fn % 3;
    a  = (fn + 2) % 3;
    bs = (fn + 1) % 3;

    check(rst_top == (kk >= 10), "rst_top level");
    check(smp == !(h >= 1 && h <= 19), "smp level");
    check(cmp_clk == (kk >= 1 && kk <= 8 && ph == 0), "cmp_clk level");
    e_sa = (!first && h >= 1 && h <= 17) ? hot(a) : 3'b000;
    e_sb = (!first && h >= 1 && h <= 17) ? hot(bs) : 3'b000;
    check(sa == e_sa, "sa level");
    check(sb == e_sb, "sb level");
    check(sc == 3'b000, "sc stays 0 until the search exists");
    check(amp_en == (h >= 18 && h <= 30), "amp_en level");
    check(amp_rst == !(h >= 19 && h <= 30), "amp_rst level");
    if (first) e_chg = (h <= 29) ? 3'b111 : 3'b000;
    else       e_chg = (h >= 20 && h <= 29) ? (ca[gf] ? 3'b111 : hot(w)) : 3'b000;
    check(chg == e_chg, "chg level");
    if (first) e_clr = (h <= 30);
    else       e_clr = (h >= 18 && h <= 30) && (ovl[gf] || ca[gf]);
    check(clr == e_clr, "clr level");
    kb = (h - 1) / 2;
    if (kb > 8) kb = 8;
    check(b == ((h == 0) ? b_before : bseq[kb]), "b (SAR register) level");
    if (h >= 18) begin
      check(dout == code[gf], "dout is the code the comparator implies");
      check(dout_valid == vld[gf], "dout_valid after reset or cal_start or cal_done");
    end else begin
      check(dout == dout_before, "dout holds the previous code");
      check(dout_valid == valid_before, "dout_valid holds");
    end
    if (h == 18) begin
      check(dut.unresolved == 8'((unres_cnt > 255) ? 255 : unres_cnt), "unresolved decisions counted");
      if (unres_cnt > 255) nsat++;
    end
    check(tc == exp_tc, "tc is thermometer(tc_code) of negedge c15");
    check(cal_done == exp_cal_done, "cal_done level");
    check(!cal && s == 0 && f == 0 && !cal_err, "search outputs stay 0");
  endtask

  // ------------------------------------------------------------------ comparator model
  // Fires on the cmp_clk rise: cmp_p when the DAC trial b is above the target (the trial is
  // too high, bit 0), cmp_n when not; an unresolved decision gives both 0 or both 1.  The
  // outputs hold until the next firing (the comparator's SR latch).
  always @(posedge cmp_clk) begin
    automatic logic [7:0] trial = b;
    automatic int         k     = kk;
    #800;
    if (framed && k >= 1 && k <= 8) begin
      if (unres_mask[8 - k]) begin
        cmp_p = unres_both1;
        cmp_n = unres_both1;
      end else begin
        cmp_p = (trial > target);
        cmp_n = !(trial > target);
      end
    end
  end

  // ------------------------------------------------------------------ change monitor
  // Slot state as seen on the DUT's outputs.
  int         content[3];          // ZERO, or the global frame whose residue the slot holds
  bit         fresh[3], used_a[3], used_c[3];
  bit         amp_rst_rose = 0;
  longint     t_chg_fall = -1, t_amp_rst_rise = -1, t_amp_rst_fall = -1, t_rst_top_fall = -1;
  longint     t_sab_fall = -1;

  task automatic clear_slots();
    for (int k = 0; k < 3; k++) begin
      content[k] = ZERO;
      fresh[k]   = 1;
      used_a[k]  = 0;
      used_c[k]  = 0;
    end
  endtask

  function automatic int tag_a();  // what slot (n-1) mod 3 should hold in frame n
    if (fn < 1) return ZERO;
    return (ca[gf-1] || ovl[gf-1]) ? ZERO : gf - 1;
  endfunction

  function automatic int tag_b();  // what slot (n-2) mod 3 should hold in frame n
    if (fn < 2) return ZERO;
    return (ca[gf-1] || ca[gf-2] || ovl[gf-2]) ? ZERO : gf - 2;
  endfunction

  logic [58:0] mon;
  assign mon = {smp, rst_top, cmp_clk, b, cal, s, f, clr, chg, sa, sb, sc,
                amp_rst, amp_en, tc, dout, dout_valid, cal_done, cal_err};

  logic       smp_q, rst_top_q, clr_q, amp_rst_q;
  logic [2:0] chg_q, sa_q, sb_q, sc_q;

  always @(mon) begin
    if (!in_reset && !powerup) begin
      check($time == t_edge, "output changed between clock edges");
      check(((sa | sb | sc) & chg) == 3'b000, "slot shared while its chg is closed");
      // chg
      for (int k = 0; k < 3; k++) begin
        if (chg[k] && !chg_q[k]) begin
          check(clr == (ovl[gf] || ca[gf]), "clr over the chg window is overload or clear-all");
          check(!(ca[gf] && chg != 3'b111), "clear-all frame closes all three chg");
        end
        if (!chg[k] && chg_q[k]) begin
          content[k] = clr ? ZERO : gf;
          fresh[k]   = 1;
          used_a[k]  = 0;
          used_c[k]  = 0;
          t_chg_fall = $time;
        end
      end
      if (clr != clr_q) check(chg == 3'b000 && chg_q == 3'b000, "clr changed while a slot was connected");
      // sharing (L-2 and what the shared slot holds)
      for (int k = 0; k < 3; k++) begin
        if (sa[k] && !sa_q[k]) begin
          nshare++;
          check(fresh[k], "2Cef shared before its slot was written or cleared");
          check(!used_a[k], "2Cef shared twice between two writes of its slot");
          check(content[k] == tag_a(), "2Cef holds the previous conversion (zero after overload or clear)");
          used_a[k] = 1;
        end
        if ((sb[k] && !sb_q[k]) || (sc[k] && !sc_q[k])) begin
          nshare++;
          check(fresh[k], "Cef shared before its slot was written or cleared");
          check(!used_c[k], "Cef shared twice between two writes of its slot");
          if (sb[k] && !sb_q[k]) check(content[k] == tag_b(), "Cef holds the conversion before last (zero after overload or clear)");
          used_c[k] = 1;
        end
      end
      if ((sa_q & ~sa) != 0 || (sb_q & ~sb) != 0) t_sab_fall = $time;
      // amplifier reset against chg, rst_top and the shared caps
      if (amp_rst && !amp_rst_q) begin
        check($time - t_chg_fall == longint'(HALF), "chg opens half a cycle before amp_rst closes");
        t_amp_rst_rise = $time;
        amp_rst_rose   = 1;
      end
      if (!amp_rst && amp_rst_q) begin
        check(sa == 0 && sb == 0 && t_sab_fall < longint'($time), "sa and sb open before amp_rst opens");
        t_amp_rst_fall = $time;
      end
      if (!rst_top && rst_top_q) begin
        if (amp_rst_rose) check($time - t_amp_rst_rise == longint'(HALF), "rst_top opens half a cycle after amp_rst closes");
        t_rst_top_fall = $time;
      end
      if (rst_top && !rst_top_q)
        check($time - t_amp_rst_fall == longint'(HALF), "rst_top closes half a cycle after amp_rst opens");
      if (!smp && smp_q)
        check($time - t_rst_top_fall == longint'(HALF), "smp opens half a cycle after rst_top");
    end
    smp_q     = smp;
    rst_top_q = rst_top;
    clr_q     = clr;
    amp_rst_q = amp_rst;
    chg_q     = chg;
    sa_q      = sa;
    sb_q      = sb;
    sc_q      = sc;
  end

  // ------------------------------------------------------------------ stimulus
  // Called 700 ps after every edge: rst_n, cal_start and tc_code change only here.
  int rst_release_at = -1;   // half-cycle count at which rst_n rises
  int hcount = 0;            // half cycles since the start
  int cal_drop_at = -1;
  bit second_reset_done = 0;

  task automatic assert_reset();
    rst_n        = 1'b0;
    in_reset     = 1;
    framed       = 0;
    rel_pos      = 0;
    cal_pend     = 0;
    exp_cal_done = 0;
    exp_tc       = 15'd0;
    unres_cnt    = 0;
    amp_rst_rose = 0;
    clear_slots();
  endtask

  task automatic pulse_cal();
    cal_start   = 1'b1;
    cal_drop_at = hcount + 2;   // one full cycle: sampled by exactly one rising edge
  endtask

  task automatic stimulus();
    if (hcount == rst_release_at) begin
      rst_n    = 1'b1;
      in_reset = 0;
      powerup  = 0;
    end
    if (hcount == cal_drop_at) cal_start = 1'b0;
    if (rnd() % 12 == 0) tc_code = 4'(rnd());
    if (!framed || in_reset) return;
    // cal_start pulses, raised after a falling edge (sampled at the next rising edge)
    if (ph == 1 && gf == fnum_to_gf(50)  && kk == 6)  pulse_cal();
    if (ph == 1 && gf == fnum_to_gf(51)  && kk == 3)  pulse_cal();   // inside the clear-all frame
    if (ph == 1 && gf == fnum_to_gf(120) && kk == 15) pulse_cal();   // sampled at posedge c0
    if (ph == 1 && gf == fnum_to_gf(200) && kk == 0)  pulse_cal();
    if (ph == 1 && second_reset_done && fn == 30 && kk == 9) pulse_cal();
    // a reset in the middle of a frame, then a release between edges
    if (!second_reset_done && gf == 300 && kk == 4 && ph == 0) begin
      assert_reset();
      rst_release_at    = hcount + 11;
      second_reset_done = 1;
    end
  endtask

  function automatic int fnum_to_gf(input int n);  // frames before the second reset
    return second_reset_done ? -100 : n;
  endfunction

  // ------------------------------------------------------------------ clock and run
  initial begin
    clear_slots();
    ca[0] = 1; ca_cal[0] = 0;      // global frames start at 1: frame 0 stands for "before"
    gf = 0;
    #100;
    assert_reset();                 // rst_n falls at 100 ps
    rst_release_at = 9;             // rises 700 ps after the fifth falling edge
    #(HALF - 100);                  // first rising edge at 3125 ps
    while (gf < NFRAME) begin
      clk = ~clk;
      edge_update(clk);
      #700;
      stimulus();
      #900;
      check_levels();
      #(HALF - 1600);
      hcount++;
    end
    $display("ctrl bench: %0d conversions, %0d overloads, %0d clear-all frames, %0d unresolved decisions, %0d slot shares, %0d checks",
             nconv, novl, nca, nunres, nshare, nchecks);
    $display("ctrl bench: %0d conversions checked with the unresolved counter saturated", nsat);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
