// mgs_ctrl: conversion controller of managedgainsar (10 MS/s 2nd-order EF noise-shaping SAR).
//
// What this version does
// ----------------------
// Runs the conversion frame, the SAR register, the rotation of the three error-feedback
// slots, the overload clear, the clear-all frames and dout_valid.  THE TRIM SEARCH OF THE
// ARCHITECTURE'S SECTION 5 IS NOT BUILT YET; it is to come.  Until it is:
//   - the trim code comes from the 4-bit input tc_code, decoded to the 15 thermometer lines
//     tc[i] = (tc_code > i), i = 0..14, loaded only at negedge c15 (the amplifier goes into
//     reset on that edge and the top plates are still held at vcm, so a trim change never
//     moves charge on a floating top plate; the first frame after reset runs with tc = 0 and
//     writes nothing);
//   - cal_start (a synchronous pulse, sampled on the rising clk edge) clears all slots like
//     reset does: the first frame that starts (posedge c0) after the pulse is a clear-all
//     frame, and dout_valid is low for it and the next conversion;
//   - cal_done falls at negedge c0 of that frame and rises (and is held) at negedge c15, the
//     end of that clear-all frame; the frame after it is again a clear-all frame followed
//     by the dout_valid rule;
//   - cal, s[3:0], f[1:0], sc[2:0] and cal_err stay 0.
// A cal_start pulse leaves the frame in progress as it is: that conversion completes and its
// dout_valid follows the rule as before.
// Rules the search must keep (second plan review):
//   - the step S moves a half of the step array from one reference to the other (s1n -> s1p
//     for +S, s1p -> s1n for -S: 20 LSB), not from vcm (10 LSB), so that the fine unit f2
//     stays under a trim step (case 1);
//   - {b, f1, f2} is one 10-bit count (f1 = 1/2 LSB, f2 = 1/4 LSB); the fifth, rounding
//     decision lowers the restored zero-find baseline by one count, whatever f2 holds
//     (case 4);
//   - k is judged with residues of the conversion's size; the step S's own gain change is
//     measured by the calib bench (case 3).
// The search will be added beside the blocks below: the SAR register, the frame counter, the
// slot pointer and the events (reset, cal_start, cal_done) each sit in an always block of
// their own.
//
// Frame (CLK 160 MHz, 6.25 ns; 16 cycles c0..c15 = 100 ns).  "posedge cK" is the rising
// edge that starts cycle K, "negedge cK" the falling edge half a cycle later.  Frame n
// writes slot w = n mod 3, shares slot a = (n-1) mod 3's 2Cef straight (sa[a]) and slot
// bs = (n-2) mod 3's Cef crossed (sb[bs]).
//   posedge c0      rst_top <= 0 (sampling instant)
//   negedge c0      smp <= 0; b <= 8'h80; sa[a] <= 1; sb[bs] <= 1
//   posedge c1..c8  cmp_clk <= 1
//   negedge c1..c8  cmp_clk <= 0; bit under trial (b7 at c1 .. b0 at c8) <= decision,
//                   next lower bit <= 1 (c1..c7)
//   posedge c9      sa <= 0; sb <= 0; amp_en <= 1; dout <= b; dout_valid;
//                   clr <= (b == 0 || b == 255 || clear-all frame)
//   negedge c9      amp_rst <= 0
//   posedge c10     rst_top <= 1; smp <= 1; chg[w] <= 1 (clear-all frame: chg <= 3'b111)
//   posedge c15     chg <= 0 (slot holds G*r, half a cycle before the amplifier reset)
//   negedge c15     amp_rst <= 1; amp_en <= 0; clr <= 0; tc <= thermometer(tc_code)
// Decision at negedge cK: cmp_n & ~cmp_p -> 1; cmp_p & ~cmp_n -> 0 (cmp_p high: the DAC trial
// is too high); both equal (unresolved) -> 0, and the saturating 8-bit counter `unresolved`
// (internal, read by the RTL bench) counts it.
//
// Reset: rst_n asserts asynchronously and is released through a two-flop synchroniser on the
// rising edge, so c0 of the first frame is the third rising clk edge after rst_n rises.  In
// reset: rst_top = smp = amp_rst = 1, amp_en = cmp_clk = 0, chg = 3'b111 and clr = 1 (all
// slots held at vcm), sa = sb = sc = 0, b = 8'h80, dout = 0, dout_valid = 0, tc = 0, frame
// counter before c0, slot pointer 0.  The first frame after reset is a clear-all frame in
// which chg and clr keep their reset value (3'b111, 1) until posedge c15 / negedge c15, so it
// shares no slot (a slot whose chg is closed is never shared).  In simulation (Verilator,
// d_cosim) the flops start at 0 and d_cosim starts every output at 0, so the reset values
// appear at the first rising and falling clk edges with rst_n low: hold rst_n low for at
// least two clock cycles.
//
// Outputs that change on both clock edges (smp, cmp_clk, sa, sb, amp_en, clr) are the XOR of
// a rising-edge flop and a falling-edge flop: each flop toggles on its own edge, the two never
// change together, so the output changes once, on the edge of the table.

module mgs_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        cmp_p,
    input  logic        cmp_n,
    input  logic [3:0]  tc_code,
    output logic        smp,
    output logic        rst_top,
    output logic        cmp_clk,
    output logic [7:0]  b,
    output logic        cal,
    output logic [3:0]  s,
    output logic [1:0]  f,
    output logic        clr,
    output logic [2:0]  chg,
    output logic [2:0]  sa,
    output logic [2:0]  sb,
    output logic [2:0]  sc,
    output logic        amp_rst,
    output logic        amp_en,
    output logic [14:0] tc,
    output logic [7:0]  dout,
    output logic        dout_valid,
    output logic        cal_done,
    output logic        cal_err
);

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] rsync;
  logic       arst_n;  // asynchronous assert, released just after a rising edge

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};

  assign arst_n = rsync[1];

  // ---------------------------------------------------------------- frame counter
  // cyc = K during cycle cK.  Rising-edge logic decodes nxt (the cycle the edge starts),
  // falling-edge logic decodes cyc (the cycle whose middle the edge is).
  logic [3:0] cyc;
  logic [3:0] nxt;

  assign nxt = cyc + 4'd1;  // 15 wraps to 0

  // run: a frame has started since reset.  Before it, cyc = 15 is not a frame's c15, so the
  // falling-edge logic (which decodes cyc) waits for it.
  logic run;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      cyc <= 4'd15;  // the first rising edge after release starts c0
      run <= 1'b0;
    end else begin
      cyc <= nxt;
      run <= 1'b1;
    end

  // ---------------------------------------------------------------- slot pointer
  // w = n mod 3 from posedge c15 of frame n-1 to posedge c15 of frame n.
  logic [1:0] w;   // slot this frame writes
  logic [1:0] sla; // slot (n-1) mod 3: its 2Cef is shared straight
  logic [1:0] slb; // slot (n-2) mod 3: its Cef is shared crossed

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)            w <= 2'd0;
    else if (nxt == 4'd15)  w <= (w == 2'd2) ? 2'd0 : w + 2'd1;

  assign sla = (w == 2'd0) ? 2'd2 : w - 2'd1;
  assign slb = (w == 2'd2) ? 2'd0 : w + 2'd1;

  // ---------------------------------------------------------------- events
  // first : the frame after reset (chg/clr held from reset, nothing shared)
  // ca    : this frame clears all three slots (after reset, cal_start or cal_done)
  // ca_cal: this clear-all frame follows cal_start; cal_done rises at its end
  logic first, ca, ca_cal, cal_pend;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      first    <= 1'b1;
      ca       <= 1'b1;
      ca_cal   <= 1'b0;
      cal_pend <= 1'b0;
    end else if (nxt == 4'd0) begin
      // ca_cal of the frame that ends here raised cal_done: this frame clears again
      ca       <= first | cal_pend | cal_start | ca_cal;
      ca_cal   <= cal_pend | cal_start;
      cal_pend <= 1'b0;
    end else begin
      cal_pend <= cal_pend | cal_start;
      if (nxt == 4'd15) first <= 1'b0;
    end

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n)                            cal_done <= 1'b0;
    else if (run && ca_cal && cyc == 4'd0)  cal_done <= 1'b0;
    else if (run && ca_cal && cyc == 4'd15) cal_done <= 1'b1;

  // ---------------------------------------------------------------- SAR register
  logic [7:0] trial;       // one-hot: the bit under trial at negedge c1..c8
  logic       dec, unres;
  logic [7:0] unresolved;  // saturating count of unresolved decisions (read by the bench)

  assign trial = 8'h80 >> (cyc - 4'd1);
  assign dec   = cmp_n & ~cmp_p;
  assign unres = ~(cmp_n ^ cmp_p);

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) begin
      b          <= 8'h80;
      unresolved <= 8'd0;
    end else if (run && cyc == 4'd0) begin
      b <= 8'h80;  // MSB trial
    end else if (run && cyc >= 4'd1 && cyc <= 4'd8) begin
      b <= (b & ~trial) | (dec ? trial : 8'h00) | (trial >> 1);
      if (unres && unresolved != 8'hff) unresolved <= unresolved + 8'd1;
    end

  // ---------------------------------------------------------------- rising-edge outputs
  logic [2:0] w_hot;
  logic       ovl;      // finished code at a rail
  logic       vgap;     // the previous conversion was a clear-all frame's

  assign w_hot = 3'b001 << w;
  assign ovl   = (b == 8'h00) || (b == 8'hff);

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      rst_top <= 1'b1;
      chg     <= 3'b111;
    end else begin
      if (nxt == 4'd0) rst_top <= 1'b0;  // sampling instant
      if (nxt == 4'd10) begin
        rst_top <= 1'b1;
        chg     <= ca ? 3'b111 : w_hot;
      end
      if (nxt == 4'd15) chg <= 3'b000;  // opens at c15 rise, before amp_rst closes
    end

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      dout       <= 8'd0;
      dout_valid <= 1'b0;
      vgap       <= 1'b1;
    end else if (nxt == 4'd9) begin
      dout       <= b;
      dout_valid <= ~ca & ~vgap;
      vgap       <= ca;
    end

  // ---------------------------------------------------------------- falling-edge outputs
  // the trim lines change with the amplifier reset, while the top plates are held at vcm
  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) tc <= 15'd0;
    else if (run && cyc == 4'd15)
      for (int i = 0; i < 15; i++) tc[i] <= (tc_code > 4'(i));

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n)                    amp_rst <= 1'b1;
    else if (run && cyc == 4'd9)    amp_rst <= 1'b0;
    else if (run && cyc == 4'd15)   amp_rst <= 1'b1;

  // ---------------------------------------------------------------- both-edge outputs
  // x = x_p ^ x_n; the rising-edge flop sets x_p <= v ^ x_n, the falling-edge one x_n <= v ^ x_p.
  logic       smp_p, smp_n, ck_p, ck_n, en_p, en_n, clr_p, clr_n;
  logic [2:0] sa_p, sa_n, sb_p, sb_n;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      smp_p <= 1'b1;
      ck_p  <= 1'b0;
      en_p  <= 1'b0;
      clr_p <= 1'b1;
      sa_p  <= 3'b000;
      sb_p  <= 3'b000;
    end else begin
      if (nxt >= 4'd1 && nxt <= 4'd8) ck_p <= ~ck_n;  // cmp_clk <= 1
      if (nxt == 4'd9) begin
        sa_p  <= sa_n;                                // sa <= 0
        sb_p  <= sb_n;                                // sb <= 0
        en_p  <= ~en_n;                               // amp_en <= 1
        clr_p <= (ovl | ca) ^ clr_n;                  // overload or clear-all frame
      end
      if (nxt == 4'd10) smp_p <= ~smp_n;              // smp <= 1
    end

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) begin
      smp_n <= 1'b0;
      ck_n  <= 1'b0;
      en_n  <= 1'b0;
      clr_n <= 1'b0;
      sa_n  <= 3'b000;
      sb_n  <= 3'b000;
    end else if (run) begin
      if (cyc == 4'd0) begin
        smp_n <= smp_p;                               // smp <= 0
        if (!first) begin
          sa_n <= sa_p ^ (3'b001 << sla);             // sa[a] <= 1
          sb_n <= sb_p ^ (3'b001 << slb);             // sb[bs] <= 1
        end
      end
      if (cyc >= 4'd1 && cyc <= 4'd8) ck_n <= ck_p;   // cmp_clk <= 0
      if (cyc == 4'd15) begin
        en_n  <= en_p;                                // amp_en <= 0
        clr_n <= clr_p;                               // clr <= 0
      end
    end

  assign smp     = smp_p ^ smp_n;
  assign cmp_clk = ck_p ^ ck_n;
  assign amp_en  = en_p ^ en_n;
  assign clr     = clr_p ^ clr_n;
  assign sa      = sa_p ^ sa_n;
  assign sb      = sb_p ^ sb_n;

  // ---------------------------------------------------------------- not built yet (search)
  assign cal     = 1'b0;
  assign s       = 4'd0;
  assign f       = 2'd0;
  assign sc      = 3'd0;
  assign cal_err = 1'b0;

endmodule
