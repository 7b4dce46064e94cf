// mgs_ctrl: conversion controller of managedgainsar (10 MS/s 2nd-order EF noise-shaping SAR).
//
// What it does
// ------------
// Runs the conversion frame, the SAR register, the rotation of the three error-feedback slots,
// the overload clear, the clear-all frames, dout_valid, and the foreground trim search of the
// architecture's section 5 (as revised in its section 10 and by the second plan review).
//
// Conversion (no search running): the frame table below, unchanged from the first cut; the trim
// lines tc[i] = (code > i), i = 0..14, load only at negedge c15 (the amplifier goes into reset on
// that edge and the top plates are still held at vcm, so a trim change never moves charge on a
// floating top plate; the first frame after reset runs with tc = 0 and writes nothing).  The
// code is the input tc_code until a search has ended, then the searched code (until reset): a
// bench forces a code by never pulsing cal_start.
//
// Start-up hold (design review F-8): the residue amplifier reaches its running state 2 us after
// power-up (the stated start-up time, the resamp_startup row).  A search starts no earlier than
// frame STARTUP_FRAMES = 20 after reset (frame 0 is the first after reset); a cal_start pulse
// during the hold is kept and served at frame 20.  A cal_start pulse while a search runs (its
// clear-all frame F0 to its last frame) is ignored.
//
// The search, frame by frame (F0 is the first frame that starts, at posedge c0, after an
// accepted cal_start; every frame keeps the conversion frame's timing of rst_top, cmp_clk, the
// share lines, chg, amp_rst, amp_en and tc):
//   F0       a conversion whose chg window clears all three slots (the cal_start clear [L-4]);
//            cal_done and cal_err fall at its negedge c0; dout_valid low.
//   F1  Z1   zero-find: a SAR conversion of the zero input (smp held low, the CDAC's drivers at
//            mid code while the top plates are reset, so the comparator compares the DAC's
//            trial against its own threshold); the code is kept.
//   F2  Z2   zero-find: the Z1 code restored at negedge c0 with the fine trial f1 = 1/2 LSB; f1 is
//            decided by the majority of the firings at c1..c3, then f2 = 1/4 LSB by c4..c6 (c7,
//            c8 fire, unused).  {code, f1, f2} is one 10-bit count NZ (four counts an LSB): the
//            largest count the comparator does not read as too high [L-1, B-2].
//   then five decisions of four votes, each vote three frames with fresh slot charges [L-2]:
//   A-       half 1 of the step array moves s1p -> s1n at negedge c0 (-S, reference to
//            reference, second plan review case 1); the amplifier writes slot Z = 1.
//   A+       half 1 moves s1n -> s1p (+S); the amplifier writes slot X = 0.
//   B        the baseline count (NZ + ZF_SHIFT; the rounding decision one count lower, second
//            plan review case 4) is restored on {b, f1, f2} at negedge c0, both halves move
//            s?p -> s?n (-2S), and slot X's Cef straight (sc0), slot Z's Cef crossed (sb1) and
//            slot Y's cleared Cef straight (sc2) are shared: the comparator sees
//            q + 2(k - 1)S, with the comparator's and the amplifier's offsets and Cs's own value
//            cancelled.  It fires at c1..c8; a firing reads "gain high" unless it is a clean
//            cmp_n (an unresolved firing reads high, as it reads 0 in the SAR); the vote is
//            "gain high" with 4 or more high firings of 8.  B writes nothing: its chg window
//            clears all three slots (the slot not in use, Y, and X and Z for the next vote).
//   Every search frame shares three cleared Cef units during c0..c9, so the top plates carry
//   3 Cef and all of Cs as in conversion, and Ctot and k are the conversion's: Z1, Z2 share
//   slot Y's three units (sa2, sc2), A- slot Z's (sa1, sc1) before Z is written, A+ slot X's
//   (sa0, sc0) before X is written.  A frames hold b at the mid code: r+ - r- is what B
//   compares, so the baseline's level would cancel there; at mid code the amplifier swings +-S
//   about its own offset, and no line of the CDAC changes while the amplifier reads into a slot.
//   The order A-, A+, B leaves half 1 where the next frame's top reset needs it; the lines of
//   the CDAC move to the next frame's reset state only at posedge c10 of a frame that writes no
//   slot (F0, Z1, Z2, B), the edge at which rst_top closes (in conversion smp closes there too
//   and hands the bottom plates to the input).
//   Decision: the majority of four votes, a tie reading "gain high".  Decisions 1..4 binary-search
//   the largest code c whose gain is not high (test code c | 8>>d on tc during the decision's
//   frames); the fifth tests c + 1 with the baseline one count lower and rounds to c + 1 when it
//   is not high [R-1]; when c = 15 it tests 15 with the baseline one count higher (is code 15
//   within half a step below the target?).  cal_err: the final code is 0 with the last decision
//   "gain high", or 15 with it "not high" (the best code lies outside the range) [L-5].
//   The searched code drives tc from negedge c15 of the last B, where cal_done rises; the frame
//   after it clears all slots and dout_valid stays low for it and the next conversion [L-4].
//   Conversions: F0 + 2 zero-find + 5 x 4 x 3 votes + the cal_done clear-all frame = 64.
//
// The step S (parameter S_LSB): 20 (default) is one half of the step array moved from one
// reference to the other, 20 LSB (the second plan review, case 1: never from vcm, so neither vcm
// nor the halves' ratio to the CDAC enters).  Any other value 1..40 makes S from the CDAC's own
// bits instead (A-: b = 128 - S, A+: back to 128, B: the baseline less 2S), which also move
// between references and also supply both the injection and the level; it exists so the
// swing of the votes can be chosen: k at S differs from k at 1 LSB (case 3, the trim_swing row:
// -0.4% at tt, -1.5..+0.8% over the corners), and a smaller swing moves less with it, while the
// rounding's one count (1/4 LSB) is 1/(8 S) of gain, more than a trim step for S < 14.
// ZF_SHIFT (default 1) adds counts to NZ to form the restored baseline: NZ is the largest count
// not read high, so the baseline's residue q lies in (-1/4, 0] LSB and biases every decision
// towards "not high" by up to 1/(8 S); one count moves q to (0, 1/4] so that the rounding
// decision, one count lower, lands on (-1/4, 0] and centres the final gain.  The choice of S and
// ZF_SHIFT is the lead's; the RTL bench's behavioural loop prints the code error for each.
//
// Rules kept (second plan review): S moves a half of Cs between the references (case 1);
// {b, f1, f2} is one 10-bit count and the rounding decision lowers the restored baseline by one
// count, whatever f2 holds (case 4); k is judged with the conversion's residues by calib, and
// the step's own gain change is its row (case 3).
//
// Frame (CLK 160 MHz, 6.25 ns; 16 cycles c0..c15 = 100 ns).  "posedge cK" is the rising
// edge that starts cycle K, "negedge cK" the falling edge half a cycle later.  Conversion frame
// n writes slot w = n mod 3, shares slot a = (n-1) mod 3's 2Cef straight (sa[a]) and slot
// bs = (n-2) mod 3's Cef crossed (sb[bs]).
//   posedge c0      rst_top <= 0 (sampling instant)
//   negedge c0      smp <= 0; b <= 8'h80; sa[a] <= 1; sb[bs] <= 1  (search frames: their trial
//                   state of b, f, s and their shares, above)
//   posedge c1..c8  cmp_clk <= 1  (not in the search's A frames, which read no decision)
//   negedge c1..c8  cmp_clk <= 0; bit under trial (b7 at c1 .. b0 at c8) <= decision,
//                   next lower bit <= 1 (c1..c7)  (conversion and Z1 only)
//   posedge c9      sa <= 0; sb <= 0; sc <= 0; amp_en <= 1; dout <= b; dout_valid;
//                   clr <= (b == 0 || b == 255 || clear-all frame)  (search frames: Z1, Z2, B)
//   negedge c9      amp_rst <= 0
//   posedge c10     rst_top <= 1; smp <= 1 unless the next frame is a search frame (then the
//                   CDAC's lines take that frame's reset state); chg[w] <= 1 (clear-all frame:
//                   chg <= 3'b111; A-: chg[1], A+: chg[0], Z1, Z2, B: 3'b111)
//   posedge c15     chg <= 0 (slot holds G*r, half a cycle before the amplifier reset)
//   negedge c15     amp_rst <= 1; amp_en <= 0; clr <= 0; tc <= thermometer(code)
// Decision at negedge cK: cmp_n & ~cmp_p -> 1; cmp_p & ~cmp_n -> 0 (cmp_p high: the DAC trial
// is too high); both equal (unresolved) -> 0, and the saturating 8-bit counter `unresolved`
// (internal, read by the RTL bench) counts it (every frame's c1..c8).
// Lines: s[0] = s1p, s[1] = s1n, s[2] = s2p, s[3] = s2n; f[1] = f1 (1/2 LSB), f[0] = f2 (1/4 LSB)
// (benches/adc.py wires them so).  cal is high from posedge c10 of F0 to posedge c10 of the last
// B (while smp is held low by the search); the CDAC has no cal port.
//
// Reset: rst_n asserts asynchronously and is released through a two-flop synchroniser on the
// rising edge, so c0 of the first frame is the third rising clk edge after rst_n rises.  In
// reset: rst_top = smp = amp_rst = 1, amp_en = cmp_clk = 0, chg = 3'b111 and clr = 1 (all
// slots held at vcm), sa = sb = sc = 0, b = 8'h80, s = f = 0, cal = 0, dout = 0,
// dout_valid = 0, tc = 0, cal_done = cal_err = 0, frame counter before c0, slot pointer 0, no
// search, no searched code.  The first frame after reset is a clear-all frame in which chg and
// clr keep their reset value (3'b111, 1) until posedge c15 / negedge c15, so it shares no slot
// (a slot whose chg is closed is never shared).  In simulation (Verilator, d_cosim) the flops
// start at 0 and d_cosim starts every output at 0, so the reset values appear at the first
// rising and falling clk edges with rst_n low: hold rst_n low for at least two clock cycles.
//
// Structure (for timing at 160 MHz on both edges, and for power)
// ---------------------------------------------------------------
// Outputs that change on both clock edges (smp, sa, sb, sc, amp_en, clr, b, f, s) are the XOR
// of two flops that toggle on different edges and never change together, so the output
// changes once, on the edge of the table: b = xb ^ b_c and f = f_p ^ f_c, where xb (held as
// b_p = xb ^ 8'h80, a reset flop) and f_p take a search frame's reset state at posedge c10 and
// the decision flops b_c, f_c take the trial state at negedge c0 and the decisions at negedge
// c1..c8.
//
// cmp_clk is the decision flops' gated clock dclk AND an enable from a falling-edge flop (it
// changes only while clk is low, so cmp_clk cannot glitch, and reset clears it at once), on
// for the high phases of c1..c8; the first cut made it the XOR of two flops, 1.7 ns after the
// clock at the slow corner, the second clk AND the enable, which left the port with its own
// chain of hold buffers in front of the comparator loop.  Taken from dclk's tree, the
// comparator's rise and the decision flops' capture share every clock buffer up to the AND,
// and the flops see their edge a fixed part of the tree later (flow/post_cts.tcl places it).
// The decision flops (b_c, f_c, the overload flag, the vote, and dq/uq: the decision and the
// unresolved flag of the last firing) sit on their own gated clock dclk, on for c0..c8, taken
// as the rising edge of its inverse dclk_n, and take the comparator through one selection:
// both possible next values of every one are formed beforehand from registered state (the
// one-hot trial bit tr, shifted on the rising edge, and the trial state ld_* registered at
// posedge c0), and the decision dec = cmp_n & ~cmp_p only picks one.  The ports b and f have
// XORs of their own that drive the port alone; each decision flop drives that XOR and one
// inverter, behind which the logic inside reads it (bq, fq: b and f as read inside; dout and
// fz take them at posedge c9, zc and zf take dout and fz at posedge c10 of Z1 and Z2, a cycle
// later).  The counts (the Z2 majority, the B vote) run a firing behind on dclk from dq;
// the vote's last firing is taken with the decision itself, the vote is read at posedge c9 and
// decided at posedge c10 of B.  The baseline count of B is formed in two frames (its sum at
// posedge c10 of A-, its clamp at posedge c10 of A+), each within a cycle.
//
// Registers that change once a frame sit behind clock gates, each enabled for one high phase:
// gate c0 (posedge c0: the frame's kind and events, the trial state ld_*; negedge c0: s_n,
// smp_n, the shares' falling-edge flops), gate c9 (posedge c9: dout, the shares', amp_en's
// and clr's rising-edge flops), gate c10 (posedge c10: b_p, f_p, s_p, smp_p, cal), gate c15
// (posedge c15: the slot pointer and the trim code's sample; negedge c15: tc, amp_en's and
// clr's falling-edge flops), the search gate (the search's registers, on from F0 to the frame
// after the last B) and the unresolved counter's gate (on after an unresolved firing).  The
// trim code is sampled at posedge c15 (tc_code from the host, or the search's code) and its
// thermometer loaded at negedge c15, so tc changes on the same edge as before, from a register
// of the rising edge: a tc_code that changes in the high phase of c15 is taken one frame later
// than before, when it was read at negedge c15.  (The unresolved counter feeds no output:
// synthesis removes it with its gate.)
//
// Each clock gate is a latch open while clk is low and an AND (g_ckgate below), and each
// decision flop's selection a conditional (g_dsel below).  With MGS_SKY130HD defined (the flow
// defines it, flow/config.mk) the gate is the flow's integrated clock-gating cell
// OPENROAD_CLKGATE, which the flow maps to the kit's, and the cells on the comparator's path
// are the kit's, which synthesis would otherwise fold into deeper logic: the comparator's AND
// (and2_4), dclk's inverter (clkinv_2), ndec = ~dec three times at the ports (nand2b_4, five
// muxes each) and each selection the inverting 2:1 mux of the inverted next values on ndec
// (mux2i_1), the ports' XORs (xor2_4) and the decision flops' inverters (inv_1).  The
// comparator reaches each decision flop through two gates, 0.65 ns at the slow corner (the
// 4:1 mux with cmp_p and cmp_n on its selects took 1.3 ns with their thirteen loads, and the
// 2:1 mux on one dec gate through a fanout buffer 1.3 ns).

module mgs_ctrl #(
    parameter int S_LSB          = 20,  // the votes' step S in LSB: 20 = a half of Cs (above)
    parameter int ZF_SHIFT       = 1,   // counts added to the zero-find count NZ (above)
    parameter int STARTUP_FRAMES = 20   // 2.0 us at 100 ns a frame (review F-8)
) (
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

  localparam bit S_CS = (S_LSB == 20);  // S from the step array (else from the CDAC's bits)

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] rsync;
  logic       arst_n;  // asynchronous assert, released just after a rising edge

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};

  assign arst_n = rsync[1];

  // ---------------------------------------------------------------- frame counter
  // cyc = K during cycle cK: rising-edge logic acting at posedge c(K+1) and falling-edge logic
  // acting at negedge cK both read cyc == K.
  logic [3:0] cyc;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) cyc <= 4'd15;         // the first rising edge after release starts c0
    else         cyc <= cyc + 4'd1;    // 15 wraps to 0

  logic at0, at1, at2, at5, at8, at9, at14, at15;
  assign at0  = (cyc == 4'd0);
  assign at1  = (cyc == 4'd1);
  assign at2  = (cyc == 4'd2);
  assign at5  = (cyc == 4'd5);
  assign at8  = (cyc == 4'd8);
  assign at9  = (cyc == 4'd9);
  assign at14 = (cyc == 4'd14);
  assign at15 = (cyc == 4'd15);

  // The same cycles registered for the falling-edge logic (no decode in its half cycle):
  // st0 is high during c0, st3 during c3, ...; st07 during c0..c7.  Low until the first frame.
  logic st0, st3, st6, st9, st15, st07;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      {st0, st3, st6, st9, st15, st07} <= 6'b0;
    end else begin
      st0  <= at15;
      st3  <= (cyc == 4'd2);
      st6  <= at5;
      st9  <= at8;
      st15 <= at14;
      st07 <= at15 || (cyc <= 4'd6);
    end

  // ---------------------------------------------------------------- clock gates
  // A gate enabled while cyc = K passes the high phase of c(K+1): its rising edge is posedge
  // c(K+1), its falling edge negedge c(K+1).
  logic ck_en, dclk, sact, uq;
  logic [7:0] unresolved;  // saturating count of unresolved decisions (read by the RTL bench)
  logic gck0, gck9, gck10, gck15, gcks, gcku;

  // the comparator's clock: the decision clock dclk (below) AND an enable from a falling-edge
  // flop (it changes only while clk is low, so the AND cannot glitch), high from negedge c0 to
  // negedge c8: the high phases of c1..c8, all of which dclk passes.  Reset clears the enable
  // at once, so cmp_clk is low in reset.  Taken from dclk, the comparator's clock and the clock
  // of the flops that read its decision share every buffer up to the AND (the loop below).
  // The A frames of the search read no decision: the comparator stays idle in them (no
  // firing, no kickback on the top plates while the step is set up, and its power saved).
  logic cmp_on;  // this frame reads the comparator (set below, with the frame kinds)
  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) ck_en <= 1'b0;
    else         ck_en <= st07 & cmp_on;    // on from negedge c0 to negedge c8

  // The other gates: a latch open while clk is low and an AND (or the kit's cell, below).  The
  // enables, in the order of the gates' outputs; each is also on while the first synchroniser
  // flop is low (in reset and the cycle after it), so that a simulator whose flops start at 0
  // (Verilator, d_cosim) sees their reset values at gated edges too; none passes the high phase
  // in which reset is released (rsync[0] is high then, and cyc = 15).  The last gate is the
  // decision flops' clock dclk, its high phases c0..c8: its falling edges are negedge c0..c8.
  logic [6:0] gen, gck;
  logic       rs0;
  assign rs0 = ~rsync[0];
  assign gen = {at15 | (cyc <= 4'd7),  // decisions: negedge c0..c8
                (uq & (cyc >= 4'd1) & (cyc <= 4'd8) & (unresolved != 8'hff)) | rs0,
                // the unresolved counter: an unresolved firing of c1..c8, counted at posedge
                // c2..c9 unless the count is full
                sact | rs0,       // the search: posedge c1 of F0 to posedge c0 after the last B
                at14 | rs0,       // c15
                at9 | rs0,        // c10
                at8 | rs0,        // c9
                (at15 & arst_n) | rs0};  // c0, not the high phase in which reset is released

  for (genvar g = 0; g < 7; g++) begin : g_ckgate
`ifdef MGS_SKY130HD
    OPENROAD_CLKGATE u_icg (.CK(clk), .E(gen[g]), .GCK(gck[g]));
`else
    logic en_l;  // the enable, latched while clk is low
    always_latch
      if (!clk) en_l = gen[g];
    assign gck[g] = clk & en_l;
`endif
  end

  assign gck0  = gck[0];
  assign gck9  = gck[1];
  assign gck10 = gck[2];
  assign gck15 = gck[3];
  assign gcks  = gck[4];
  assign gcku  = gck[5];
  assign dclk  = gck[6];

`ifdef MGS_SKY130HD
  sky130_fd_sc_hd__and2_4 u_cmp_ck (.X(cmp_clk), .A(dclk), .B(ck_en));
`else
  assign cmp_clk = dclk & ck_en;
`endif

  // The decision flops take dclk's falling edges as the rising edges of its inverse: at the
  // slow corner the kit's rising-edge flop with reset (sky130_fd_sc_hd__dfrtp) needs its data
  // from 0.29 ns before the edge to 0.09 ns before it, its falling-edge flop (dfrtn) from
  // 0.38 ns before to 0.13 ns after, and the comparator's decision is there only from its
  // decision time until just after cmp_clk falls.
  logic dclk_n;
`ifdef MGS_SKY130HD
  sky130_fd_sc_hd__clkinv_2 u_dclk_n (.Y(dclk_n), .A(dclk));
`else
  assign dclk_n = ~dclk;
`endif

  // ---------------------------------------------------------------- comparator decisions
  // dec: a clean cmp_n (the trial is below the input: bit = 1); unresolved (cmp_p = cmp_n)
  // reads 0 and is counted.
  // ndec = ~dec, formed three times at the ports (each gate drives five of the decision flops'
  // 13 muxes; an inverter on cmp_p before a NAND was no faster, as cmp_n's load grew)
  logic [2:0] ndec;
  logic       unres, dq;
`ifdef MGS_SKY130HD
  for (genvar i = 0; i < 3; i++) begin : g_ndec
    sky130_fd_sc_hd__nand2b_4 u_n (.Y(ndec[i]), .A_N(cmp_p), .B(cmp_n));
  end
`else
  assign ndec  = {3{~(cmp_n & ~cmp_p)}};
`endif
  assign unres = ~(cmp_n ^ cmp_p);

  always_ff @(posedge dclk_n or negedge arst_n)  // negedge c0..c8 (c0's is never read)
    if (!arst_n) uq <= 1'b0;
    else         uq <= unres;

  always_ff @(posedge gcku or negedge arst_n)
    if (!arst_n) unresolved <= 8'd0;
    else         unresolved <= unresolved + 8'd1;

  // ---------------------------------------------------------------- slot pointer
  // w = n mod 3 from posedge c15 of frame n-1 to posedge c15 of frame n.
  logic [1:0] w;   // slot this frame writes
  logic [1:0] sla; // slot (n-1) mod 3: its 2Cef is shared straight
  logic [1:0] slb; // slot (n-2) mod 3: its Cef is shared crossed

  always_ff @(posedge gck15 or negedge arst_n)
    if (!arst_n) w <= 2'd0;
    else         w <= (w == 2'd2) ? 2'd0 : w + 2'd1;

  assign sla = (w == 2'd0) ? 2'd2 : w - 2'd1;
  assign slb = (w == 2'd2) ? 2'd0 : w + 2'd1;

  // ---------------------------------------------------------------- frame kinds
  typedef enum logic [2:0] {
    K_CONV = 3'd0,  // a conversion (F0 of a search too)
    K_Z1   = 3'd1,  // zero-find, SAR of the zero input
    K_Z2   = 3'd2,  // zero-find, fine units
    K_AM   = 3'd3,  // vote, -S into slot Z
    K_AP   = 3'd4,  // vote, +S into slot X
    K_B    = 3'd5   // vote, the comparison
  } kind_t;

  kind_t kind;   // this frame's kind, from posedge c0
  assign cmp_on = (kind != K_AM) && (kind != K_AP);
  kind_t knext;  // the next frame's kind (read at posedge c10 and posedge c0)
  logic  fin;    // the fifth decision is made (from posedge c10 of the last B)
  logic  last;   // the fifth decision is made, or is being made (at posedge c10 of the last B)

  // ---------------------------------------------------------------- events
  // first : the frame after reset (chg/clr held from reset, nothing shared)
  // ca    : this frame clears all three slots (after reset, F0 of a search, after cal_done)
  // ca_cal: this frame is F0 of a search (cal_done and cal_err fall at its negedge c0)
  // nfr   : frames started since reset, up to STARTUP_FRAMES (the start-up hold)
  logic       first, ca, ca_cal, cal_pend, acc, ready;
  logic [4:0] nfr;

  assign ready = (nfr == 5'(STARTUP_FRAMES));
  assign acc   = (cal_pend | cal_start) & ready & ~sact;  // read at posedge c0 only

  always_ff @(posedge gck0 or negedge arst_n)
    if (!arst_n) begin
      ca     <= 1'b1;
      ca_cal <= 1'b0;
      nfr    <= 5'd0;
      kind   <= K_CONV;
      sact   <= 1'b0;
    end else begin
      // the frame after the last B (cal_done rose at its end) clears again
      ca     <= first | acc | (kind == K_B && fin);
      ca_cal <= acc;
      if (!ready) nfr <= nfr + 5'd1;
      if (acc) sact <= 1'b1;
      else if (kind == K_B && fin) sact <= 1'b0;
      kind   <= knext;
    end

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      first    <= 1'b1;
      cal_pend <= 1'b0;
    end else begin
      if (at15) cal_pend <= (cal_pend | cal_start) & ~acc & ~sact;  // kept through the hold
      else      cal_pend <= (cal_pend | cal_start) & ~sact;         // (not during a search)
      if (at14) first <= 1'b0;
    end

  always_comb
    case (kind)
      K_CONV:  if (sact) knext = K_Z1;         // sact in a conversion frame: F0
               else      knext = K_CONV;
      K_Z1:    knext = K_Z2;
      K_Z2:    knext = K_AM;
      K_AM:    knext = K_AP;
      K_AP:    knext = K_B;
      K_B:     if (last) knext = K_CONV;       // the last B
               else      knext = K_AM;
      default: knext = K_CONV;
    endcase

  logic calnext;  // the next frame is a search frame (its top reset runs with smp low)
  assign calnext = (knext != K_CONV);

  // ---------------------------------------------------------------- search registers
  // Rising edge, behind the search gate.  The decisions are counted from dq one rising edge
  // after each firing; the vote and the decision are made at posedge c10 of B.
  logic [7:0] bq;        // b as the logic inside reads it (with the CDAC lines, below)
  logic [1:0] fq;        // f likewise
  logic [1:0] fz;        // f at posedge c9, beside dout (zf takes it a cycle later)
  logic [7:0] zc;        // Z1's code (posedge c10 of Z1)
  logic [1:0] zf;        // Z2's fine units {f1, f2} (posedge c10 of Z2)
  logic       mcnt;      // Z2: the firing before the last read "not too high" (dclk)
  logic [3:0] hcnt;      // B: firings c1 up to the one before the last read "gain high" (dclk)
  logic [2:0] vhi;       // votes read "gain high" in the current decision
  logic [1:0] vote;      // vote of the decision (0..3)
  logic [2:0] dnum;      // decision (0..4)
  logic [3:0] trim;      // code found by the binary decisions
  logic [3:0] tcode;     // code on tc during a search (test code), then the searched code
  logic       trimmed;   // a search has ended since reset: tc follows tcode, not tc_code
  logic       err;       // the search ends at an end pointing outward (cal_err at cal_done)

  assign last = fin || (kind == K_B && at9 && vote == 2'd3 && dnum == 3'd4);  // at posedge c10

  // the baseline count of B: {b, f1, f2}, in two steps (each within a cycle at the slow
  // corner): the sum at posedge c10 of A-, its clamp at posedge c10 of A+ (dnum and trim are
  // final from posedge c10 of the B before)
  logic signed [11:0] base_s, bz;
  logic        [9:0]  base, base_n;

  logic signed [11:0] zk;  // added to NZ: ZF_SHIFT, the rounding decision's count, less 8S
  always_comb begin
    zk = 12'(ZF_SHIFT);
    if (dnum == 3'd4) zk = (trim == 4'd15) ? zk + 12'sd1 : zk - 12'sd1;
    if (!S_CS) zk = zk - 12'(8 * S_LSB);
  end
  assign base_s = $signed({2'b00, zc, zf}) + zk;  // one adder, the constants chosen before it

  always_comb
    if (bz < 12'sd0)          base_n = 10'd0;
    else if (bz > 12'sd1023)  base_n = 10'd1023;
    else                      base_n = bz[9:0];

  logic       vote_hi, dhigh;
  logic [2:0] vhn;
  logic [3:0] tnext;  // code under test after this decision
  logic       vq, vq_d;  // the vote: 4 or more of its 8 firings read "gain high" (vq_d at
                         // negedge c8 with c8's firing, dclk; vq at posedge c9)
  assign vote_hi = vq;
  assign vhn     = vhi + {2'b00, vote_hi};
  assign dhigh   = (vhn >= 3'd2);  // a tie reads "gain high"

  always_comb begin
    logic [3:0] t;
    t = dhigh ? trim : tcode;  // tcode is trim | (8 >> dnum) for decisions 0..3
    if (dnum < 3'd3)       tnext = t | (4'd4 >> dnum);
    else                   tnext = (t == 4'd15) ? 4'd15 : t + 4'd1;
  end

  always_ff @(posedge gcks or negedge arst_n)
    if (!arst_n) begin
      zc      <= 8'h80;
      zf      <= 2'b00;
      bz      <= 12'sd0;
      base    <= 10'd0;
      vhi     <= 3'd0;
      vote    <= 2'd0;
      dnum    <= 3'd0;
      trim    <= 4'd0;
      tcode   <= 4'd0;
      trimmed <= 1'b0;
      fin     <= 1'b0;
      err     <= 1'b0;
      vq      <= 1'b0;
    end else begin
      if (ca_cal && at0) begin                   // posedge c1 of F0: a new search
        vhi     <= 3'd0;
        vote    <= 2'd0;
        dnum    <= 3'd0;
        trim    <= 4'd0;
        tcode   <= 4'd8;
        fin     <= 1'b0;
        err     <= 1'b0;
      end
      if (kind == K_Z1 && at9) zc <= dout;       // posedge c10 of Z1: its code, in dout since c9
      if (kind == K_Z2 && at9) zf <= fz;          // posedge c10 of Z2: {f1, f2}, in fz since c9
      if (kind == K_AM && at9) bz <= base_s;     // posedge c10 of A-
      if (kind == K_AP && at9) base <= base_n;   // posedge c10 of A+: dnum, trim are final
      if (kind == K_Z2) begin                    // firings c1..c3 decide f1, c4..c6 f2
      end
      if (kind == K_B) begin
        if (at8) vq <= vq_d;                     // posedge c9
        if (at9) begin                           // posedge c10: the vote is in
          if (vote != 2'd3) begin
            vhi  <= vhn;
            vote <= vote + 2'd1;
          end else begin                         // the decision
            vhi  <= 3'd0;
            vote <= 2'd0;
            if (dnum < 3'd4) begin
              trim  <= dhigh ? trim : tcode;
              tcode <= tnext;
              dnum  <= dnum + 3'd1;
            end else begin                       // the rounding decision: the final code
              if (trim != 4'd15 && !dhigh) tcode <= trim + 4'd1;
              else                         tcode <= trim;
              err     <= (trim == 4'd0 && dhigh) ||    // final 0, pointing down
                         (trim == 4'd15 && !dhigh) ||   // 15 tested one count higher: below
                         (trim == 4'd14 && !dhigh);     // final 15, pointing up
              fin     <= 1'b1;
              trimmed <= 1'b1;
            end
          end
        end
      end
    end

  // cal_done and cal_err fall at negedge c0 of F0 and change at negedge c15 of the last B
  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) begin
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else if (ca_cal && st0) begin
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else if (kind == K_B && fin && st15) begin
      cal_done <= 1'b1;
      cal_err  <= err;
    end

  // ---------------------------------------------------------------- CDAC lines: b, f, s
  // b = xb ^ b_c, f = f_p ^ f_c: xb/f_p take a search frame's reset state at posedge c10,
  // b_c/f_c the trial state at negedge c0 and the decisions at negedge c1..c8 (dclk).
  // s = s_p ^ s_n: s_p at posedge c10, s_n at negedge c0.  b_p holds xb ^ 8'h80, so that it
  // resets to 0 (a reset flop, not the slower set flop, before b's XOR).
  localparam logic [7:0] B_OFS = 8'h80;
  logic [7:0] b_p, b_c, xb;
  logic [1:0] f_p, f_c;
  logic [3:0] s_p, s_n;

  assign xb = b_p ^ B_OFS;
  assign s  = s_p ^ s_n;

  // The decision's half cycle ends at the ports b and f: each has an XOR of its own, which
  // drives the port alone, and each decision flop drives that XOR and one inverter, behind
  // which the logic inside reads it (b_ci, f_ci; bq, fq: b and f as the logic inside reads them).
  logic [7:0] b_ci;
  logic [1:0] f_ci;
`ifdef MGS_SKY130HD
  logic [7:0] b_cn;
  logic [1:0] f_cn;
  for (genvar i = 0; i < 8; i++) begin : g_bport
    sky130_fd_sc_hd__xor2_4 u_x (.X(b[i]), .A(xb[i]), .B(b_c[i]));
    sky130_fd_sc_hd__inv_1  u_i (.Y(b_cn[i]), .A(b_c[i]));
  end
  for (genvar i = 0; i < 2; i++) begin : g_fport
    sky130_fd_sc_hd__xor2_4 u_x (.X(f[i]), .A(f_p[i]), .B(f_c[i]));
    sky130_fd_sc_hd__inv_1  u_i (.Y(f_cn[i]), .A(f_c[i]));
  end
  assign b_ci = ~b_cn;
  assign f_ci = ~f_cn;
`else
  assign b_ci = b_c;
  assign f_ci = f_c;
  assign b = xb ^ b_c;
  assign f = f_p ^ f_c;
`endif
  assign bq = xb ^ b_ci;
  assign fq = f_p ^ f_ci;

  localparam logic [3:0] S_PP = 4'b0101;  // s1p, s2p: both halves at the P reference
  localparam logic [3:0] S_NP = 4'b0110;  // s1n, s2p: half 1 moved to N (-S)
  localparam logic [3:0] S_NN = 4'b1010;  // s1n, s2n: both halves moved to N (-2S)
  localparam logic [7:0] B_AM = S_CS ? 8'h80 : 8'(128 - S_LSB);

  // the trial state of negedge c0, for the frame that posedge c0 starts (kind knext)
  logic [7:0] b_tr;
  logic [1:0] f_tr;
  logic [3:0] s_tr;
  always_comb begin
    b_tr = 8'h80;
    f_tr = 2'b00;
    s_tr = S_PP;
    case (knext)
      K_CONV: s_tr = s;                          // unchanged (0 in conversion)
      K_Z2:   begin b_tr = zc; f_tr = 2'b10; end
      K_AM:   begin b_tr = B_AM; s_tr = S_CS ? S_NP : S_PP; end
      K_B:    begin b_tr = base[9:2]; f_tr = base[1:0]; s_tr = S_CS ? S_NN : S_PP; end
      default: ;                                 // Z1, A+: mid code, both halves at P
    endcase
  end

  // the shares of negedge c0, for the frame that posedge c0 starts
  logic [2:0] sh_a, sh_b, sh_c;
  always_comb begin
    sh_a = 3'b000;
    sh_b = 3'b000;
    sh_c = 3'b000;
    case (knext)
      K_CONV:     if (!first) begin sh_a = 3'b001 << sla; sh_b = 3'b001 << slb; end
      K_Z1, K_Z2: begin sh_a = 3'b100; sh_c = 3'b100; end  // slot Y's three units, cleared
      K_AM:       begin sh_a = 3'b010; sh_c = 3'b010; end  // slot Z's, cleared, then written
      K_AP:       begin sh_a = 3'b001; sh_c = 3'b001; end  // slot X's, cleared, then written
      K_B:        begin sh_b = 3'b010; sh_c = 3'b101; end  // Z crossed; X and cleared Y straight
      default: ;
    endcase
  end

  // registered at posedge c0 (gate c0's rising edge), loaded at negedge c0
  logic [7:0] ld_b;
  logic [1:0] ld_f;
  logic [3:0] ld_s;
  logic [2:0] ld_sa, ld_sb, ld_sc;
  logic [2:0] sa_p, sa_n, sb_p, sb_n, sc_p, sc_n;

  always_ff @(posedge gck0 or negedge arst_n)
    if (!arst_n) begin
      ld_b  <= 8'h00;
      ld_f  <= 2'b00;
      ld_s  <= 4'b0000;
      ld_sa <= 3'b000;
      ld_sb <= 3'b000;
      ld_sc <= 3'b000;
    end else begin
      ld_b  <= b_tr ^ xb;
      ld_f  <= f_tr ^ f_p;
      ld_s  <= s_tr ^ s_p;
      ld_sa <= sa_p ^ sh_a;
      ld_sb <= sb_p ^ sh_b;
      ld_sc <= sc_p ^ sh_c;
    end

  // the next frame's reset state at posedge c10
  logic [7:0] b_rs;
  logic [3:0] s_rs;
  always_comb begin
    b_rs = 8'h80;
    s_rs = S_PP;
    case (knext)
      K_CONV: s_rs = 4'b0000;                    // conversion: Cs at vcm
      K_AP:   begin b_rs = B_AM; s_rs = S_CS ? S_NP : S_PP; end  // A-'s end state
      default: ;
    endcase
  end

  always_ff @(posedge gck10 or negedge arst_n)
    if (!arst_n) begin
      b_p <= 8'h00;                            // xb = 8'h80
      f_p <= 2'b00;
      s_p <= 4'b0000;
    end else if (kind != K_CONV || calnext) begin
      b_p <= b_rs ^ b_ci ^ B_OFS;
      f_p <= f_ci;                             // f = 0
      s_p <= s_rs ^ s_n;
    end

  // The trial state at negedge c0 and the SAR and fine decisions at negedge c1..c8.
  // tr: one-hot, the bit under trial during c1..c8 of a SAR frame (conversion, Z1), else 0.
  logic [7:0] tr;
  logic       sar;
  assign sar = (kind == K_CONV || kind == K_Z1);

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)  tr <= 8'h00;
    else if (at0) tr <= sar ? 8'h80 : 8'h00;
    else          tr <= tr >> 1;

  // next b_c with a clean cmp_n (bc1) and without (bc0): the bit under trial takes the decision,
  // the next lower bit is set, the others hold (b = xb ^ b_c, xb steady during c0..c8)
  logic [7:0] trn, bhold, bc1, bc0;
  assign trn   = tr >> 1;  // trn[j]: bit j+1 is under trial
  assign bhold = ~(tr | trn) & b_ci;
  assign bc1   = st0 ? ld_b : ((tr | trn) & ~xb) | bhold;
  assign bc0   = st0 ? ld_b : (tr & xb) | (trn & ~xb) | bhold;

  // the overload (code 0 or 255) after the decision of negedge c8, for clr at posedge c9:
  // taken with the decision from the code's upper seven bits (final after negedge c7)
  logic ov1, ov0;
  logic ovl_q;
  assign ov1 = (bq[7:1] == 7'h7f);  // bit 0 decided 1: 255
  assign ov0 = (bq[7:1] == 7'h00);  // bit 0 decided 0: 0

  // f in Z2: negedge c3 f = {decision, 1}, negedge c6 f = {f1, decision}; the decision is the
  // majority of the firing and the two before it (mcnt, dq)
  logic [1:0] fc1, fc0;
  logic       zf_c3, zf_c6, m1, m2;
  assign zf_c3 = (kind == K_Z2) && st3;
  assign zf_c6 = (kind == K_Z2) && st6;
  assign m1    = mcnt | dq;      // with this firing not too high: 2 of 3
  assign m2    = mcnt & dq;      // without it
  always_comb begin
    fc1 = f_ci;
    fc0 = f_ci;
    if (st0) begin
      fc1 = ld_f;
      fc0 = ld_f;
    end else if (zf_c3) begin
      fc1 = {m1 ^ f_p[1], ~f_p[0]};
      fc0 = {m2 ^ f_p[1], ~f_p[0]};
    end else if (zf_c6) begin
      fc1[0] = m1 ^ f_p[0];
      fc0[0] = m2 ^ f_p[0];
    end
  end

  // the vote with c8's firing (hc7: firings c1..c7 read high): high with 4 of 8
  logic [3:0] hc7;
  logic       vq1, vq0;
  assign hc7 = hcnt + {3'b000, ~dq};
  assign vq1 = (hc7 >= 4'd4);  // c8 a clean cmp_n: not high
  assign vq0 = (hc7 >= 4'd3);  // c8 high

  // every decision flop's next value: dn1 on a clean cmp_n, dn0 otherwise
  // (dd = dec ? dn1 : dn0, formed as the inverting mux of the inverted values on ndec; dq, the
  // decision itself, through the same mux, so that the comparator's reset reaches no flop
  // sooner than through one mux)
  logic [12:0] dn1, dn0, nd1, nd0, dd;
  assign dn1 = {1'b1, vq1, ov1, fc1, bc1};
  assign dn0 = {1'b0, vq0, ov0, fc0, bc0};
  assign nd1 = ~dn1;
  assign nd0 = ~dn0;
  for (genvar i = 0; i < 13; i++) begin : g_dsel
`ifdef MGS_SKY130HD
    sky130_fd_sc_hd__mux2i_1 u_mux (.Y(dd[i]), .A0(nd1[i]), .A1(nd0[i]), .S(ndec[i / 5]));
`else
    assign dd[i] = ndec[i / 5] ? ~nd0[i] : ~nd1[i];
`endif
  end

  always_ff @(posedge dclk_n or negedge arst_n)  // negedge c0..c8
    if (!arst_n) begin
      b_c   <= 8'h00;
      f_c   <= 2'b00;
      ovl_q <= 1'b0;
      vq_d  <= 1'b0;
      dq    <= 1'b0;
    end else begin
      b_c   <= dd[7:0];
      f_c   <= dd[9:8];
      ovl_q <= dd[10];           // read at posedge c9 only
      vq_d  <= dd[11];           // read at posedge c9 only
      dq    <= dd[12];           // the decision, for the counts a firing behind
    end


  // the counts of the firings, a firing behind (dq holds the last): the Z2 majority's first
  // firing (negedge c2 and c5), the B vote's firings c1..c7 (negedge c2..c8; c8's is added
  // at posedge c10)
  always_ff @(posedge dclk_n or negedge arst_n)
    if (!arst_n) begin
      mcnt <= 1'b0;
      hcnt <= 4'd0;
    end else begin
      if (kind == K_Z2 && (at2 || at5)) mcnt <= dq;
      if (kind == K_B) begin
        if (at1)                             hcnt <= 4'd0;
        else if (cyc >= 4'd2 && cyc <= 4'd8) hcnt <= hcnt + {3'b000, ~dq};
      end
    end

  // ---------------------------------------------------------------- rising-edge outputs
  logic [2:0] w_hot;
  logic       ovl;      // finished code at a rail
  logic       vgap;     // the previous conversion was a clear-all frame's

  assign w_hot = 3'b001 << w;
  assign ovl   = ovl_q;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      rst_top <= 1'b1;
      chg     <= 3'b111;
    end else begin
      if (at15) rst_top <= 1'b0;  // sampling instant
      if (at9) begin
        rst_top <= 1'b1;
        case (kind)
          K_CONV:  chg <= ca ? 3'b111 : w_hot;
          K_AM:    chg <= 3'b010;         // slot Z
          K_AP:    chg <= 3'b001;         // slot X
          default: chg <= 3'b111;         // Z1, Z2, B: all three cleared
        endcase
      end
      if (at14) chg <= 3'b000;  // opens at c15 rise, before amp_rst closes
    end

  always_ff @(posedge gck9 or negedge arst_n)
    if (!arst_n) begin
      dout       <= 8'd0;
      dout_valid <= 1'b0;
      vgap       <= 1'b1;
      fz         <= 2'b00;
    end else begin
      dout       <= bq;
      fz         <= fq;
      dout_valid <= ~ca & ~vgap & (kind == K_CONV);
      vgap       <= ca;
    end

  // ---------------------------------------------------------------- falling-edge outputs
  // the trim code: sampled at posedge c15, its thermometer loaded at negedge c15 with the
  // amplifier reset, while the top plates are held at vcm
  logic [3:0] tq;
  always_ff @(posedge gck15 or negedge arst_n)
    if (!arst_n) tq <= 4'd0;
    else         tq <= (sact || trimmed) ? tcode : tc_code;

  always_ff @(negedge gck15 or negedge arst_n)
    if (!arst_n) tc <= 15'd0;
    else
      for (int i = 0; i < 15; i++) tc[i] <= (tq > 4'(i));

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n)               amp_rst <= 1'b1;
    else if (st9)              amp_rst <= 1'b0;
    else if (st15)             amp_rst <= 1'b1;

  // ---------------------------------------------------------------- both-edge outputs
  // x = x_p ^ x_n; the rising-edge flop sets x_p <= v ^ x_n, the falling-edge one x_n <= v ^ x_p.
  logic       smp_p, smp_n, en_p, en_n, clr_p, clr_n;
  logic       clr_v;

  always_comb
    case (kind)
      K_CONV:      clr_v = ovl | ca;      // overload or clear-all frame
      K_AM, K_AP:  clr_v = 1'b0;          // the amplifier writes
      default:     clr_v = 1'b1;          // Z1, Z2, B write nothing: clear
    endcase

  always_ff @(posedge gck9 or negedge arst_n)     // posedge c9
    if (!arst_n) begin
      en_p  <= 1'b0;
      clr_p <= 1'b1;
      sa_p  <= 3'b000;
      sb_p  <= 3'b000;
      sc_p  <= 3'b000;
    end else begin
      sa_p  <= sa_n;                              // sa <= 0
      sb_p  <= sb_n;                              // sb <= 0
      sc_p  <= sc_n;                              // sc <= 0
      en_p  <= ~en_n;                             // amp_en <= 1
      clr_p <= clr_v ^ clr_n;
    end

  always_ff @(posedge gck10 or negedge arst_n)    // posedge c10
    if (!arst_n) begin
      smp_p <= 1'b1;
      cal   <= 1'b0;
    end else begin
      smp_p <= calnext ? smp_n : ~smp_n;          // smp <= 1, held low in a search
      cal   <= calnext;
    end

  always_ff @(negedge gck0 or negedge arst_n)     // negedge c0
    if (!arst_n) begin
      smp_n <= 1'b0;
      sa_n  <= 3'b000;
      sb_n  <= 3'b000;
      sc_n  <= 3'b000;
      s_n   <= 4'b0000;
    end else begin
      smp_n <= smp_p;                             // smp <= 0
      sa_n  <= ld_sa;
      sb_n  <= ld_sb;
      sc_n  <= ld_sc;
      s_n   <= ld_s;
    end

  always_ff @(negedge gck15 or negedge arst_n)    // negedge c15
    if (!arst_n) begin
      en_n  <= 1'b0;
      clr_n <= 1'b0;
    end else begin
      en_n  <= en_p;                              // amp_en <= 0
      clr_n <= clr_p;                             // clr <= 0
    end

  assign smp     = smp_p ^ smp_n;
  assign amp_en  = en_p ^ en_n;
  assign clr     = clr_p ^ clr_n;
  assign sa      = sa_p ^ sa_n;
  assign sb      = sb_p ^ sb_n;
  assign sc      = sc_p ^ sc_n;

endmodule
