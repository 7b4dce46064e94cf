// tb_ctrl: RTL bench of mgs_ctrl under Verilator (--binary --timing, time unit 1 ps).
//
// Drives clk (160 MHz), rst_n, cal_start, tc_code and a comparator, and checks:
//   1. the frame: a golden level of every output at the middle of every half cycle, every
//      output change at a clock-edge instant, and the named half-cycle orders (chg opens half
//      a cycle before amp_rst closes; rst_top opens half a cycle after amp_rst closes and
//      closes half a cycle after amp_rst opens; sa/sb/sc open before amp_rst opens; no
//      sa/sb/sc high on a slot whose chg is high; smp opens half a cycle after rst_top);
//   2. the SAR result: dout against the code the comparator model implies for random target
//      codes (fixed-seed xorshift), with random unresolved decisions that must read as 0 and
//      be counted by the controller's `unresolved` counter;
//   3. L-2: each slot's 2Cef (sa) and Cef (sb or sc) shared at most once between two writes
//      or clears of that slot, and never before a write or clear; what each shared slot holds
//      (the previous conversions, zero after an overload or a clear; in the search: zero, or
//      the vote's A+ and A- residues in B);
//   4. the overload clear: codes 0 and 255 assert clr over that frame's chg window;
//   5. dout_valid low for the first two conversions after reset and after the search's end
//      (cal_done), and in every search frame; all slots cleared in the first frame after
//      reset, at the search's start (F0) and after cal_done; cal_done's and cal_err's edges;
//   6. tc equal to thermometer(code), changing only at negedge c15 (0 after reset), the code
//      read at posedge c15 (this bench changes tc_code after both edges: a change in the high
//      phase of c15 waits a frame) and being tc_code until a search ends, the code under test
//      during a search, then the searched code;
//   7. the search (architecture section 5, as the controller's header states it): the start-up
//      hold (a cal_start in the first 20 frames after reset is served at frame 20), a
//      cal_start during a search ignored, every search frame's lines (b, f, s, smp, cal, the
//      shares, chg, clr) against a reference of the search written here from the comparator
//      firings this bench made, and the conversions a search takes (64);
//   8. the behavioural loop: the comparator fires on the top plates of a charge model of the
//      converter driven by the controller's own lines (CDAC count and step array, three slots
//      of three Cef units, top reset, the amplifier writing G*(r + a) at the trim code on tc,
//      with k per code monotonic in steps of about 0.93%, and k at a residue r moving by
//      DELTA * |r| / 20 LSB), the comparator's offset and noise (fixed seed) and the
//      amplifier's offset.  The searched code must be the best or the next-best code for
//      1-LSB residues for the two typical dies, and within one step of the best (the
//      search_code_error row) for every die of the Monte Carlo group with no swing effect,
//      with no cal_err when its best code is 2..13; dies beyond either end of the range must
//      end at 0 or 15 with cal_err; cal_err only ever at 0 or 15.  Each Monte Carlo group (one
//      DELTA each: none, and a k_swing figure for each corner, the schematic's) prints its
//      code-error counts, the dies on neither the best nor the next-best code, and the mean and
//      worst gain error at 1 LSB; the groups with a swing effect count no failures (that error
//      is the trim_swing row's, not the controller's).
// Prints free text (no equals signs) and the figure lines failures = N, search_conversions = N
// and code_error = N (the typical die).  Ends with $finish, so the process exits 0 whether or
// not checks fail.
//
// The bench knows the controller's reset synchroniser: c0 of the first frame is the third
// rising edge after rst_n rises.
//
// Parameters (Verilator -G): S_LSB and ZF_SHIFT are passed to the controller; NMC dies a group
// in the Monte Carlo of the behavioural loop.

module tb_ctrl #(
    parameter int S_LSB    = 20,
    parameter int ZF_SHIFT = 1,
    parameter int NMC      = 60
);

  localparam int HALF   = 3125;  // ps, half of the 6.25 ns cycle
  localparam int NGROUP = 6;     // Monte Carlo groups (one DELTA each)
  localparam int NFMAX  = 800 + 70 * NGROUP * NMC;  // frames, a bound on the run
  localparam int ZERO   = -1;    // slot content tag: cleared (vcm)
  localparam int NPRINT = 40;    // failures printed in full

  typedef enum int {K_CONV, K_Z1, K_Z2, K_AM, K_AP, K_B} kind_t;

  // ------------------------------------------------------------------ DUT
  logic        clk = 1'b0, rst_n = 1'b1, cal_start = 1'b0, cmp_p = 1'b0, cmp_n = 1'b0;
  logic [3:0]  tc_code = 4'd0;
  logic        smp, rst_top, cmp_clk, cal, clr, amp_rst, amp_en, dout_valid, cal_done, cal_err;
  logic [7:0]  b, dout;
  logic [3:0]  s;
  logic [1:0]  f;
  logic [2:0]  chg, sa, sb, sc;
  logic [14:0] tc;

  mgs_ctrl #(.S_LSB(S_LSB), .ZF_SHIFT(ZF_SHIFT)) dut (.*);

  localparam bit S_CS = (S_LSB == 20);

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

  int unsigned rng = 32'h2545_f491;  // fixed seed: targets, unresolved decisions, tc_code
  function automatic int unsigned rnd();
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return rng;
  endfunction

  int unsigned arng = 32'h1b87_3593;  // fixed seed: the analog model's noise and dies
  function automatic real urand();    // (0, 1)
    arng ^= arng << 13;
    arng ^= arng >> 17;
    arng ^= arng << 5;
    return (real'(arng >> 8) + 0.5) / 16777216.0;
  endfunction
  function automatic real grand();    // standard normal (Box-Muller)
    return $sqrt(-2.0 * $ln(urand())) * $cos(6.283185307179586 * urand());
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
  bit          cal_pend = 0;       // cal_start sampled, not served yet

  // Per global frame.
  bit          ca[NFMAX+8], ca_cal[NFMAX+8], ovl[NFMAX+8], vld[NFMAX+8];
  kind_t       kind[NFMAX+8];
  logic [7:0]  code[NFMAX+8];

  // This frame.
  logic [7:0]  target, unres_mask;
  bit          unres_both1;
  logic [7:0]  bseq[9];            // b after negedge cK (bseq[0]: after negedge c0)
  logic [7:0]  b_before, dout_before;
  bit          valid_before;
  logic [14:0] exp_tc = 15'd0;
  logic [3:0]  tc_samp = 4'd0;     // the code read at posedge c15, loaded on tc at negedge c15
  bit          exp_cal_done = 0, exp_cal_err = 0;
  int          unres_cnt = 0;      // unresolved decisions since reset
  int          nconv = 0, novl = 0, nca = 0, nunres = 0, nshare = 0, nsat = 0, nsearch = 0;
  int          nsframes = 0;

  // ------------------------------------------------------------------ search reference
  bit          sact = 0, fin = 0, trimmed = 0, r_err = 0;
  logic [7:0]  zc = 8'h80, eb = 8'h80;
  logic [1:0]  zf = 2'b00, ef = 2'b00;
  logic [3:0]  es = 4'b0000;
  logic [3:0]  trim = 0, tcode = 0;
  int          mcnt = 0, hcnt = 0, vhi = 0, vote = 0, dnum = 0;
  logic [7:0]  dout_exp = 8'h00;
  bit          calnext = 0, cal_this = 0;

  function automatic kind_t next_kind(input kind_t k);
    case (k)
      K_CONV: return sact ? K_Z1 : K_CONV;
      K_Z1:   return K_Z2;
      K_Z2:   return K_AM;
      K_AM:   return K_AP;
      K_AP:   return K_B;
      default: return fin ? K_CONV : K_AM;
    endcase
  endfunction

  function automatic logic [9:0] base_count();
    int v;
    v = 4 * int'(zc) + int'(zf) + ZF_SHIFT;
    if (dnum == 4) v += (trim == 4'd15) ? 1 : -1;
    if (!S_CS) v -= 8 * S_LSB;
    if (v < 0) v = 0;
    if (v > 1023) v = 1023;
    return 10'(v);
  endfunction

  // ------------------------------------------------------------------ the die (analog model)
  localparam real RHO = 66.0 / 620.0;  // Cef / Ctot
  real  kcode[16];                      // k at 1 LSB per trim code (before the swing term)
  real  delta = 0.0;                    // k at S over k at 1 LSB, less 1 (the trim_swing figure)
  real  c_os = 0.0, a_os = 0.0, sig_c = 0.15, sig_w = 0.03;  // LSB at the top plates
  int   best = 0, nbest = 0;            // best code for 1-LSB residues, and the next best
  string die_name = "none";

  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real klsb(input int c);
    return kcode[c] * (1.0 + delta / 20.0);
  endfunction

  task automatic make_die(input real x0, input real dlt, input real cos_lsb, input real aos_lsb,
                          input bit jitter);
    real kb, e0, e1;
    kb = 1.0 - x0 * 0.0094;
    for (int c = 0; c < 16; c++) begin
      kcode[c] = kb;
      kb += jitter ? 0.0090 + 0.0008 * urand() : 0.0094;
    end
    delta = dlt;
    c_os  = cos_lsb;
    a_os  = aos_lsb;
    best  = 0;
    for (int c = 1; c < 16; c++) if (fabs(klsb(c) - 1.0) < fabs(klsb(best) - 1.0)) best = c;
    if (best == 0) nbest = 1;
    else if (best == 15) nbest = 14;
    else nbest = (fabs(klsb(best - 1) - 1.0) < fabs(klsb(best + 1) - 1.0)) ? best - 1 : best + 1;
    e0 = 0; e1 = 0;
  endtask

  // top plates, differential, in LSB (1 LSB of the CDAC at the top plate); slot units u[k][j]:
  // the unit's differential voltage in the same units, j = 0, 1: the 2Cef (sa), j = 2: Cef
  real  q_top = 0.0, v_top = 0.0, r_read = 0.0, lvl_prev = 0.0;
  real  u[3][3];
  int   conn[3][3];                     // 0: open, +1 straight, -1 crossed
  bit   m_rst = 1;
  logic [2:0] m_chg = 3'b111;
  logic       m_clr = 1'b1;

  function automatic real bottom_level();
    real lv;
    int  h1, h2;
    lv = real'(4 * int'(b) + 2 * int'(f[1]) + int'(f[0])) / 4.0;
    h1 = (s[0] && !s[1]) ? 1 : (s[1] && !s[0]) ? -1 : 0;
    h2 = (s[2] && !s[3]) ? 1 : (s[3] && !s[2]) ? -1 : 0;
    return lv + 10.0 * real'(h1 + h2);  // a half from vcm to a reference: 10 LSB
  endfunction

  function automatic int n_conn();
    int n = 0;
    for (int k = 0; k < 3; k++) for (int j = 0; j < 3; j++) if (conn[k][j] != 0) n++;
    return n;
  endfunction

  task automatic model_step();
    real lv;
    int  want[3][3];
    lv = bottom_level();
    for (int k = 0; k < 3; k++) begin
      want[k][0] = sa[k] ? 1 : 0;
      want[k][1] = sa[k] ? 1 : 0;
      want[k][2] = sc[k] ? 1 : (sb[k] ? -1 : 0);
    end
    if (rst_top) begin
      if (!m_rst) r_read = v_top;              // the amplifier reads the residue
      m_rst = 1;
      for (int k = 0; k < 3; k++) for (int j = 0; j < 3; j++) begin
        if (conn[k][j] != 0) u[k][j] = 0.0;     // held at vcm with the top plates
        conn[k][j] = want[k][j];
      end
      q_top = 0.0;
      v_top = 0.0;
    end else begin
      if (m_rst) begin m_rst = 0; q_top = 0.0; lvl_prev = lv; end
      q_top += lv - lvl_prev;
      for (int k = 0; k < 3; k++) for (int j = 0; j < 3; j++)
        if (conn[k][j] != 0 && want[k][j] != conn[k][j]) begin  // opens
          u[k][j] = real'(conn[k][j]) * v_top;
          q_top -= RHO * v_top;
          conn[k][j] = 0;
        end
      for (int k = 0; k < 3; k++) for (int j = 0; j < 3; j++)
        if (conn[k][j] == 0 && want[k][j] != 0) begin           // closes
          conn[k][j] = want[k][j];
          q_top += RHO * real'(want[k][j]) * u[k][j];
        end
      v_top = q_top / (1.0 + real'(n_conn() - 3) * RHO);
    end
    lvl_prev = lv;
    // slot writes: chg opening with clr low holds the amplifier's output, with clr high zero
    for (int k = 0; k < 3; k++)
      if (m_chg[k] && !chg[k])
        for (int j = 0; j < 3; j++) begin
          if (m_clr) u[k][j] = 0.0;
          else begin
            real kk_ = kcode[$countones(tc)] * (1.0 + delta * fabs(r_read + a_os) / 20.0);
            u[k][j] = (kk_ / RHO) * (r_read + a_os) + sig_w * grand() / RHO;
          end
        end
    m_chg = chg;
    m_clr = clr;
  endtask

  // ------------------------------------------------------------------ frame start
  task automatic start_frame(input bit acc);
    logic [7:0] prefix;
    bit         d;
    kind_t      kprev;
    gf++;
    fn = framed ? fn + 1 : 0;
    framed = 1;
    kk = 0;
    kprev = (fn == 0) ? K_CONV : kind[gf-1];
    if (fn == 0) kind[gf] = K_CONV;
    else if (acc) kind[gf] = K_CONV;
    else kind[gf] = next_kind(kprev);
    ca_cal[gf] = acc;
    if (kind[gf] == K_CONV)
      ca[gf] = (fn == 0) || acc || (fn > 0 && kprev == K_B && fin);
    else
      ca[gf] = (kind[gf] == K_Z1 || kind[gf] == K_Z2 || kind[gf] == K_B);
    if (acc) sact = 1;
    else if (fn > 0 && kprev == K_B && fin) sact = 0;
    cal_this = (kind[gf] != K_CONV);
    calnext  = 0;  // set at posedge c10 from next_kind
    if (kind[gf] == K_CONV && ca[gf]) nca++;
    if (sact) nsframes++;

    // target code and unresolved decisions (conversion frames)
    target      = 8'(rnd());
    unres_mask  = 8'h00;
    for (int i = 0; i < 8; i++) if (rnd() % 8 == 0) unres_mask[i] = 1'b1;
    unres_both1 = rnd() % 2 == 1;
    if (fn % 17 == 5) target = 8'h00;
    if (fn % 19 == 7 || fn == 100 || fn == 101) begin target = 8'hff; unres_mask = 8'h00; end
    if (kind[gf] != K_CONV) unres_mask = 8'h00;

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
    ovl[gf]  = (kind[gf] == K_CONV) && ((prefix == 8'h00) || (prefix == 8'hff));
    vld[gf]  = (kind[gf] == K_CONV) && !(ca[gf] || (fn == 0) || ca[gf-1]);
    if (kind[gf] == K_CONV) begin
      unres_cnt += $countones(unres_mask);
      nunres    += $countones(unres_mask);
      nconv++;
      if (ovl[gf]) novl++;
    end

    b_before     = (fn == 0) ? 8'h80 : eb;
    dout_before  = (fn == 0) ? 8'h00 : dout_exp;
    valid_before = (fn == 0) ? 1'b0  : vld[gf-1];
  endtask

  // ------------------------------------------------------------------ reference: falling edges
  task automatic ref_fall();
    bit d;
    kind_t k;
    k = kind[gf];
    d = cmp_n & ~cmp_p;
    if (kk == 0) begin
      if (ca_cal[gf]) begin                     // F0: a new search
        vhi = 0; vote = 0; dnum = 0; trim = 0; tcode = 4'd8; fin = 0; r_err = 0;
        exp_cal_done = 0; exp_cal_err = 0;
      end
      case (k)
        K_CONV: eb = 8'h80;
        K_Z1:   begin eb = 8'h80; ef = 2'b00; es = 4'b0101; end
        K_Z2:   begin eb = zc; ef = 2'b10; es = 4'b0101; end
        K_AM:   begin eb = S_CS ? 8'h80 : 8'(128 - S_LSB); ef = 2'b00; es = S_CS ? 4'b0110 : 4'b0101; end
        K_AP:   begin eb = 8'h80; ef = 2'b00; es = 4'b0101; end
        K_B:    begin
                  logic [9:0] bc = base_count();
                  eb = bc[9:2]; ef = bc[1:0]; es = S_CS ? 4'b1010 : 4'b0101; hcnt = 0;
                end
        default: ;
      endcase
      mcnt = 0;
    end else if (kk >= 1 && kk <= 8) begin
      if (k == K_CONV) eb = bseq[kk];
      if (k == K_Z1) begin
        logic [7:0] tr = 8'(8'h80 >> (kk - 1));
        eb = (eb & ~tr) | (d ? tr : 8'h00) | (tr >> 1);
      end
      if (k == K_Z2 && kk <= 6) begin
        mcnt += int'(d);
        if (kk == 3) begin zf[1] = (mcnt >= 2); ef = {zf[1], 1'b1}; mcnt = 0; end
        if (kk == 6) begin zf[0] = (mcnt >= 2); ef = {zf[1], zf[0]}; mcnt = 0; end
      end
      if (k == K_B) hcnt += int'(!d);
    end else if (kk == 9 && k == K_B) begin
      int vh;
      bit dh;
      vh = vhi + ((hcnt >= 4) ? 1 : 0);
      dh = (vh >= 2);
      if (vote != 3) begin vhi = vh; vote++; end
      else begin
        vhi = 0; vote = 0;
        if (dnum < 4) begin
          logic [3:0] t = dh ? trim : tcode;
          trim = t;
          tcode = (dnum < 3) ? (t | 4'(4 >> dnum)) : ((t == 4'd15) ? 4'd15 : t + 4'd1);
          dnum++;
        end else begin
          tcode = (trim != 4'd15 && !dh) ? trim + 4'd1 : trim;
          r_err = (trim == 4'd0 && dh) || (trim == 4'd15 && !dh) || (trim == 4'd14 && !dh);
          fin = 1;
          trimmed = 1;
        end
      end
    end else if (kk == 15) begin
      exp_tc = thermo(tc_samp);
      if (k == K_B && fin) begin exp_cal_done = 1; exp_cal_err = r_err; end
    end
  endtask

  // ------------------------------------------------------------------ reference: rising edges
  task automatic ref_rise();
    kind_t k;
    k = kind[gf];
    if (kk == 15) tc_samp = (sact || trimmed) ? tcode : tc_code;
    if (kk == 9) begin
      dout_exp = (k == K_CONV) ? code[gf] : eb;
      if (k == K_Z1) zc = eb;
    end
    if (kk == 10) begin
      kind_t kn = next_kind(k);
      calnext = (kn != K_CONV);
      if (k != K_CONV || calnext) begin
        ef = 2'b00;
        case (kn)
          K_CONV:  begin eb = 8'h80; es = 4'b0000; end
          K_AP:    begin eb = S_CS ? 8'h80 : 8'(128 - S_LSB); es = S_CS ? 4'b0110 : 4'b0101; end
          default: begin eb = 8'h80; es = 4'b0101; end
        endcase
      end
    end
  endtask

  // ------------------------------------------------------------------ edges
  bit sact_old;
  task automatic edge_update(input bit rising);
    t_edge = $time;
    if (rising) begin
      bit pend_in, acc;
      ph = 0;
      if (in_reset) return;
      sact_old = sact;
      pend_in = cal_pend;
      if (framed || rel_pos == 2) if (cal_start) pend_in = 1;
      if (!framed) begin
        rel_pos++;
        if (rel_pos == 3) begin
          cal_pend = pend_in;
          start_frame(0);
        end else cal_pend = pend_in;
      end else if (kk == 15) begin
        acc = pend_in && (fn + 1 >= 20) && !sact_old;
        cal_pend = pend_in && !acc && !sact_old;
        start_frame(acc);
      end else begin
        cal_pend = pend_in && !sact_old;
        kk++;
        ref_rise();
      end
    end else begin
      ph = 1;
      if (framed && !in_reset) ref_fall();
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
    kind_t       k;
    logic [2:0]  e_chg, e_sa, e_sb, e_sc;
    bit          e_clr;
    h = 2 * kk + int'(ph);
    if (in_reset || !framed) begin
      if (!powerup) check_reset_levels();
      return;
    end
    first = (fn == 0);
    k  = kind[gf];
    w  = fn % 3;
    a  = (fn + 2) % 3;
    bs = (fn + 1) % 3;

    check(rst_top == (kk >= 10), "rst_top level");
    if (h == 0)       check(smp == !cal_this, "smp level (held low into a search frame)");
    else if (h < 20)  check(smp == 1'b0, "smp level");
    else              check(smp == !calnext, "smp level (held low before a search frame)");
    check(cal == ((h < 20) ? cal_this : calnext), "cal level");
    // the comparator fires at c1..c8, except in the search's A frames (they read no decision)
    check(cmp_clk == (kk >= 1 && kk <= 8 && ph == 0 && k != K_AM && k != K_AP), "cmp_clk level");
    e_sa = 3'b000; e_sb = 3'b000; e_sc = 3'b000;
    if (h >= 1 && h <= 17)
      case (k)
        K_CONV: if (!first) begin e_sa = hot(a); e_sb = hot(bs); end
        K_Z1, K_Z2: begin e_sa = 3'b100; e_sc = 3'b100; end
        K_AM: begin e_sa = 3'b010; e_sc = 3'b010; end
        K_AP: begin e_sa = 3'b001; e_sc = 3'b001; end
        K_B:  begin e_sb = 3'b010; e_sc = 3'b101; end
        default: ;
      endcase
    check(sa == e_sa, "sa level");
    check(sb == e_sb, "sb level");
    check(sc == e_sc, "sc level");
    check(amp_en == (h >= 18 && h <= 30), "amp_en level");
    check(amp_rst == !(h >= 19 && h <= 30), "amp_rst level");
    if (first) e_chg = (h <= 29) ? 3'b111 : 3'b000;
    else if (h >= 20 && h <= 29)
      case (k)
        K_CONV: e_chg = ca[gf] ? 3'b111 : hot(w);
        K_AM:   e_chg = 3'b010;
        K_AP:   e_chg = 3'b001;
        default: e_chg = 3'b111;
      endcase
    else e_chg = 3'b000;
    check(chg == e_chg, "chg level");
    if (first) e_clr = (h <= 30);
    else e_clr = (h >= 18 && h <= 30) && (ovl[gf] || ca[gf]);
    check(clr == e_clr, "clr level");
    if (k == K_CONV && !(h >= 20 && calnext)) begin
      kb = (h - 1) / 2;
      if (kb > 8) kb = 8;
      check(b == ((h == 0) ? b_before : bseq[kb]), "b (SAR register) level");
      check(f == 2'b00 && s == 4'b0000, "f and s stay 0 in a conversion");
    end else begin
      check(b == eb, "b level in or into a search frame");
      check(f == ef, "f level in or into a search frame");
      check(s == es, "s level in or into a search frame");
    end
    if (h >= 18) begin
      check(dout == dout_exp, "dout is the code at posedge c9");
      check(dout_valid == vld[gf], "dout_valid after reset, in a search, after cal_done");
    end else begin
      check(dout == dout_before, "dout holds the previous code");
      check(dout_valid == valid_before, "dout_valid holds");
    end
    if (h == 18 && k == K_CONV) begin
      check(dut.unresolved == 8'((unres_cnt > 255) ? 255 : unres_cnt), "unresolved decisions counted");
      if (unres_cnt > 255) nsat++;
    end
    check(tc == exp_tc, "tc is thermometer(code of posedge c15), loaded at negedge c15");
    check(cal_done == exp_cal_done, "cal_done level");
    check(cal_err == exp_cal_err, "cal_err level");
  endtask

  // ------------------------------------------------------------------ comparator
  // Fires on the cmp_clk rise.  Conversion frames: cmp_p when the DAC trial b is above the
  // target (the trial is too high, bit 0), cmp_n when not; an unresolved decision gives both 0
  // or both 1.  Search frames: the sign of the modelled top plates plus the comparator's
  // offset and noise.  The outputs hold until the next firing (the comparator's SR latch).
  always @(posedge cmp_clk) begin
    automatic logic [7:0] trial = b;
    automatic int         k     = kk;
    #800;
    if (framed && k >= 1 && k <= 8) begin
      if (kind[gf] != K_CONV) begin
        automatic bit hi = (v_top + c_os + sig_c * grand()) > 0.0;
        cmp_p = hi;
        cmp_n = !hi;
      end else if (unres_mask[8 - k]) begin
        cmp_p = unres_both1;
        cmp_n = unres_both1;
      end else begin
        cmp_p = (trial > target);
        cmp_n = !(trial > target);
      end
    end
  end

  // ------------------------------------------------------------------ change monitor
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

  function automatic int tag_search(input int slot);  // what a search frame's share should find
    if (kind[gf] == K_B && slot == 0) return gf - 1;  // A+ wrote slot X
    if (kind[gf] == K_B && slot == 1) return gf - 2;  // A- wrote slot Z
    return ZERO;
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
      check((sb & sc) == 3'b000, "a Cef shared straight and crossed at once");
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
      for (int k = 0; k < 3; k++) begin
        if (sa[k] && !sa_q[k]) begin
          nshare++;
          check(fresh[k], "2Cef shared before its slot was written or cleared");
          check(!used_a[k], "2Cef shared twice between two writes of its slot");
          if (kind[gf] == K_CONV)
            check(content[k] == tag_a(), "2Cef holds the previous conversion (zero after overload or clear)");
          else
            check(content[k] == ZERO, "a search frame's 2Cef share finds a cleared slot");
          used_a[k] = 1;
        end
        if ((sb[k] && !sb_q[k]) || (sc[k] && !sc_q[k])) begin
          nshare++;
          check(fresh[k], "Cef shared before its slot was written or cleared");
          check(!used_c[k], "Cef shared twice between two writes of its slot");
          if (kind[gf] == K_CONV) begin
            if (sb[k] && !sb_q[k]) check(content[k] == tag_b(), "Cef holds the conversion before last (zero after overload or clear)");
          end else
            check(content[k] == tag_search(k), "a search frame's Cef share finds the vote's residue or a cleared slot");
          used_c[k] = 1;
        end
      end
      if ((sa_q & ~sa) != 0 || (sb_q & ~sb) != 0 || (sc_q & ~sc) != 0) t_sab_fall = $time;
      if (amp_rst && !amp_rst_q) begin
        check($time - t_chg_fall == longint'(HALF), "chg opens half a cycle before amp_rst closes");
        t_amp_rst_rise = $time;
        amp_rst_rose   = 1;
      end
      if (!amp_rst && amp_rst_q) begin
        check(sa == 0 && sb == 0 && sc == 0 && t_sab_fall < longint'($time), "sa, sb and sc open before amp_rst opens");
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

  // ------------------------------------------------------------------ search results
  // Per search: F0 at cal_done's fall; the end at its rise.  Each search's die is set when the
  // search's F0 starts (the bench sets the die before the cal_start pulse).
  int   s_start = -1;            // global frame of F0
  int   res_conv = -1, res_err = -1, typ_done = 0;
  int   grp = -1, grp_n[NGROUP], grp_e0[NGROUP], grp_e1[NGROUP], grp_e2[NGROUP], grp_nb[NGROUP];
  real  grp_gmax[NGROUP], grp_gsum[NGROUP];
  real  grp_delta[NGROUP] = '{0.0, -0.0041, 0.0082, -0.0086, -0.0147, -0.0133};
  string grp_name[NGROUP] = '{"no swing effect", "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"};
  int   die_kind = 0;            // 0 typical, 1 beyond the top, 2 beyond the bottom, 3 Monte Carlo, 4 second typical
  bit   searching = 0;
  logic cal_done_q = 0;

  task automatic search_ended();
    int  fc, nconvs, cerr;
    real gerr;
    fc     = int'($countones(tc));  // the code now on tc: loaded with cal_done
    nconvs = gf - s_start + 2;      // F0 .. the last B, and the clear-all frame after it
    cerr   = (fc > best) ? fc - best : best - fc;
    gerr   = klsb(fc) - 1.0;
    nsearch++;
    check(nconvs <= 64, "the search takes at most 64 conversions");
    check(nconvs == 64, "the search takes F0, 62 search frames and the cal_done frame");
    check(thermo(4'(fc)) == tc, "tc is a thermometer code after the search");
    case (die_kind)
      0, 4: begin
        check(fc == best || fc == nbest, "typical die: the searched code is the best or the next best");
        check(!cal_err, "typical die: no cal_err");
        if (die_kind == 0) begin res_conv = nconvs; res_err = cerr; end
        $display("search (%s): final code %0d, best %0d, next best %0d, gain error at 1 LSB %0.3f %%, cal_err %0d, %0d conversions",
                 die_name, fc, best, nbest, 100.0 * gerr, cal_err, nconvs);
      end
      1: begin
        check(fc == 15 && cal_err, "a die beyond the top of the range ends at 15 with cal_err");
        $display("search (%s): final code %0d, cal_err %0d", die_name, fc, cal_err);
      end
      2: begin
        check(fc == 0 && cal_err, "a die beyond the bottom of the range ends at 0 with cal_err");
        $display("search (%s): final code %0d, cal_err %0d", die_name, fc, cal_err);
      end
      default: begin
        grp_n[grp]++;
        if (cerr == 0) grp_e0[grp]++;
        else if (cerr == 1) grp_e1[grp]++;
        else grp_e2[grp]++;
        if (fc != best && fc != nbest) grp_nb[grp]++;
        if (fabs(gerr) > grp_gmax[grp]) grp_gmax[grp] = fabs(gerr);
        grp_gsum[grp] += gerr;
        check(!cal_err || fc == 0 || fc == 15, "cal_err only at an end code");
        if (grp == 0) begin
          check(cerr <= 1, "no swing effect: the searched code within one step of the best (search_code_error)");
          if (best >= 2 && best <= 13) check(!cal_err, "no swing effect: a die inside the range ends without cal_err");
        end
        if ($test$plusargs("dies") || ((fc != best && fc != nbest) && $test$plusargs("misses")))
          $display("die %s: k(best) %0.4f k(best-1) %0.4f k(best+1) %0.4f c_os %0.2f a_os %0.2f zc %0d zf %0d final %0d best %0d next %0d cal_err %0d",
                   die_name, klsb(best), klsb((best > 0) ? best - 1 : 0), klsb((best < 15) ? best + 1 : 15),
                   c_os, a_os, zc, zf, fc, best, nbest, cal_err);
      end
    endcase
  endtask

  always @(negedge clk) begin
    #1;
    if (!in_reset && framed) begin
      if (ca_cal[gf] && kk == 0) begin s_start = gf; searching = 1; end
      if (!cal_done_q && cal_done && searching) begin searching = 0; search_ended(); end
    end
    cal_done_q = cal_done;
  end

  // ------------------------------------------------------------------ stimulus
  // Called 700 ps after every edge: rst_n, cal_start and tc_code change only here.
  int rst_release_at = -1;   // half-cycle count at which rst_n rises
  int hcount = 0;            // half cycles since the start
  int cal_drop_at = -1;
  bit second_reset_done = 0;
  int mc_next = -1;          // frame (fn) of the next Monte Carlo pulse
  int mc_count = 0;
  bit mc_done = 0;
  int end_at = -1;

  task automatic assert_reset();
    rst_n        = 1'b0;
    in_reset     = 1;
    framed       = 0;
    rel_pos      = 0;
    cal_pend     = 0;
    exp_cal_done = 0;
    exp_cal_err  = 0;
    exp_tc       = 15'd0;
    unres_cnt    = 0;
    amp_rst_rose = 0;
    sact = 0; fin = 0; trimmed = 0; r_err = 0;
    zc = 8'h80; zf = 2'b00; eb = 8'h80; ef = 2'b00; es = 4'b0000;
    trim = 0; tcode = 0; dout_exp = 8'h00; calnext = 0; cal_this = 0;
    searching = 0;
    clear_slots();
  endtask

  task automatic pulse_cal();
    cal_start   = 1'b1;
    cal_drop_at = hcount + 2;   // one full cycle: sampled by exactly one rising edge
  endtask

  task automatic mc_die();
    real x0, co, ao;
    grp = mc_count / NMC;
    x0 = 1.0 + 13.0 * urand();
    co = 1.9 * grand();          // comparator offset, sigma 4.9 mV at about 2.5 mV an LSB
    ao = 2.2 * grand();          // amplifier offset in place (resamp_offset_in)
    make_die(x0, grp_delta[grp], co, ao, 1);
    die_name = grp_name[grp];
    die_kind = 3;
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
    if (!second_reset_done) begin
      // typical die: a pulse during the start-up hold, served at frame 20
      if (ph == 1 && fn == 5 && kk == 6) begin
        make_die(7.3, -0.0041, 1.9, -2.5, 0);
        die_name = "typical, tt"; die_kind = 0;
        pulse_cal();
      end
      // a pulse during the search: ignored
      if (ph == 1 && fn == 40 && kk == 3) pulse_cal();
      // a die beyond the top of the range, pulse sampled at posedge c0
      if (ph == 1 && fn == 150 && kk == 15) begin
        make_die(17.5, 0.0, -1.2, 1.5, 0);
        die_name = "beyond the top"; die_kind = 1;
        pulse_cal();
      end
      // a pulse in the cal_done clear-all frame (F63 = frame 214): served at once
      if (ph == 1 && fn == 214 && kk == 2) begin
        make_die(-2.5, 0.0, 0.8, -1.0, 0);
        die_name = "beyond the bottom"; die_kind = 2;
        pulse_cal();
      end
      // a reset in the middle of a frame, then a release between edges
      if (gf == 330 && kk == 4 && ph == 0) begin
        assert_reset();
        rst_release_at    = hcount + 11;
        second_reset_done = 1;
      end
    end else begin
      // after the second reset: a typical search with its pulse after the hold
      if (ph == 1 && fn == 30 && kk == 9) begin
        make_die(4.6, -0.0041, -3.1, 2.0, 1);
        die_name = "second typical"; die_kind = 4;
        pulse_cal();
        mc_next = 30 + 64 + 4;
      end
      // the Monte Carlo: one search after another
      if (ph == 1 && fn == mc_next && kk == 6 && !mc_done) begin
        if (mc_count < NGROUP * NMC) begin
          mc_die();
          pulse_cal();
          mc_count++;
          mc_next = fn + 64 + 1 + int'(rnd() % 3);
        end else begin
          mc_done = 1;
          end_at = gf + 5;
        end
      end
    end
  endtask

  // ------------------------------------------------------------------ clock and run
  initial begin
    clear_slots();
    for (int k = 0; k < 3; k++) for (int j = 0; j < 3; j++) begin u[k][j] = 0.0; conn[k][j] = 0; end
    for (int g = 0; g < NGROUP; g++) begin
      grp_n[g] = 0; grp_e0[g] = 0; grp_e1[g] = 0; grp_e2[g] = 0; grp_nb[g] = 0;
      grp_gmax[g] = 0.0; grp_gsum[g] = 0.0;
    end
    make_die(7.0, 0.0, 0.0, 0.0, 0);
    ca[0] = 1; ca_cal[0] = 0; kind[0] = K_CONV;  // global frames start at 1: frame 0 stands for "before"
    gf = 0;
    #100;
    assert_reset();                 // rst_n falls at 100 ps
    rst_release_at = 9;             // rises 700 ps after the fifth falling edge
    #(HALF - 100);                  // first rising edge at 3125 ps
    while (gf < NFMAX && !(end_at > 0 && gf >= end_at)) begin
      clk = ~clk;
      edge_update(clk);
      #100;
      if (!in_reset && !powerup) model_step();
      #600;
      stimulus();
      #900;
      check_levels();
      #(HALF - 1600);
      hcount++;
    end
    check(mc_done, "the run reached the end of its Monte Carlo");
    check(res_conv > 0, "the typical search ended");
    $display("ctrl bench: %0d conversions, %0d overloads, %0d clear-all frames, %0d unresolved decisions, %0d slot shares, %0d checks",
             nconv, novl, nca, nunres, nshare, nchecks);
    $display("ctrl bench: %0d conversions checked with the unresolved counter saturated", nsat);
    $display("ctrl bench: %0d searches, %0d search frames; S %0d LSB (%s), ZF_SHIFT %0d",
             nsearch, nsframes, S_LSB, S_CS ? "a half of Cs" : "the CDAC's bits", ZF_SHIFT);
    for (int g = 0; g < NGROUP; g++)
      $display("loop %-15s delta %6.2f %%: %0d dies, code error 0: %0d, 1: %0d, above 1: %0d, not best or next best: %0d, gain error at 1 LSB mean %0.3f %% worst %0.3f %%",
               grp_name[g], 100.0 * grp_delta[g], grp_n[g], grp_e0[g], grp_e1[g], grp_e2[g], grp_nb[g],
               (grp_n[g] > 0) ? 100.0 * grp_gsum[g] / grp_n[g] : 0.0, 100.0 * grp_gmax[g]);
    $display("search_conversions = %0d", res_conv);
    $display("code_error = %0d", res_err);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
