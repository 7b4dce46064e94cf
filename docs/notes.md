# Design notes

Each design failure met while building the first cut: what failed, its cause, its fix. Then the
decisions that changed the plan, the attempts on rows still unmet, and the wall times of the
long runs. Figures name the run that made them (section "Runs").

## Failures, causes, fixes

- **Whole-converter transient far too slow with a 10 ps step.** The first CDAC check ran 30 s for
  90 ns. Cause: `tran 10p` caps the step at 10 ps (9,000 points; 23,000 Newton iterations of
  ~250 BSIM4 devices). Fix: a coarse print step with a 1 ns ceiling (`tran 0.1n T 0 1n`) and the
  PWL breakpoints; k at code 8 moved by 0.01% against a 0.2 ns ceiling (two runs of the same
  six-frame group, stand-in amplifier), so the benches use the 1 ns ceiling.
- **Charge on the slot's node is more than Cef.** With a stand-in amplifier (gain 1000) k came
  out 6% above G*Cef/Ctot from the unit counts. Cause: every switch junction on a Cef unit's
  node holds G*r with it (four transmission gates of 5 um: ~11 fF on 164 fF), and the share
  switches of all eighteen units per side load each top plate. Fix: switches cut to the
  smallest that settle at ss_cold (share and write 3 um, clear 1 um; top reset 10 um); the
  remaining junctions are in the loop and are trimmed, and the model's equation counts them
  (the model bench's share run reads them at the operating point).
- **Floating nodes stop the AC operating point.** efcoef's capacitance run failed ("Transient
  op failed"): the open slots and the top plates have no DC path. Fix: `.option rshunt=1e12`
  in the AC decks only (1 Tohm is 1e6 times the 1 MHz reactance of the smallest node).
- **A measure on a differential expression fails.** `meas ... find v(a,b)` failed in ngspice 45;
  the benches build the difference with `let` first.
- **The trim lines changed on the sampling edge.** The first controller loaded tc at posedge c0,
  the edge at which rst_top opens: a trim switch changing there moves its channel charge onto a
  top plate that has just started to float (about 0.25 LSB for a 1 um gate). Fix: tc loads at
  negedge c15 with the amplifier reset, while the top plates are still held; the ctrl bench
  checks it (rtl/mgs_ctrl.sv, benches/ctrl/tb_ctrl.sv).
- **mgs_ctrl, the falling edge before the first frame.** clr fell before the first frame after
  reset (the ctrl bench caught it). Cause: the frame counter resets to 15 so that the first
  rising edge starts c0, so the falling edge between release and c0 decoded as negedge c15.
  Fix: a `run` flag, set at the first c0, gates all falling-edge logic.
- **d_cosim outputs wider than 32 bits.** A 40-bit output vector put bit 39 on bit 31. Cause:
  ngspice's verilator_shim.cpp tests each bit with an int `1 << i`. Fix: the outputs are two
  vectors of 31 and 28 bits; benches/ctrl/build_cosim.sh checks their order in the generated
  header.
- **vlnggen with .sv sources.** The library was written as a hidden `.so` with `_obj_dir`.
  Cause: vlnggen takes the output name from the first `*.v` argument. Fix: build_cosim.sh
  renames it to mgs_ctrl_cosim.so.

- **Comparator first cut too noisy.** The W=4 lvt pair with a W=4 tail and no x-node caps
  decided 3 mV in 0.21 ns at tt, but its estimated noise was about 0.6 mV rms, over the 0.4 mV
  budget. Cause: the pair ran in strong inversion (gm/ID ~ 7) into about 5 fF, so the
  integration was short, and the kit's gamma is about 1.8. Fix: a starved W=1 tail, a W=16 pair
  (gm/ID ~ 17) and a 26.6 fF MIM on each x node: the estimate is 158..283 uV over the corners and
  the delay 0.95 ns at ss_hot (scratch runs, not a bench: see "Runs").
- **comp bench aborted at the second clock edge.** With a 2 ps step ceiling every corner stopped
  at 7.25 ns with "timestep too small"; the same with a PWL clock, DC inputs and gear. Cause: a
  step-size/breakpoint artefact in ngspice. Fix: a 2.5 ps ceiling; the results agree within
  0.1 ps for ceilings from 1 to 5 ps. The deck prints no figure when a measure is missing.
- **meas output looked like figures.** `meas` in `.control` prints `name = value` lines, which
  signoff reads as figures. Fix: the comp deck sends each meas to /dev/null and prints its
  figures itself; the command benches keep ngspice's output in their own logs.
- **Runs outside signoff picked other model bins.** Plain ngspice without `set ngbehavior=hsa`
  takes other bins for multi-finger devices (delays 5 ps off, noise about 10% off). Fix: the
  make targets and size/sweep.py write the start-up file that signoff writes for its runs
  (ngbehavior=hsa, ng_nomodcheck, num_threads=1) into their run folders.

- **The whole-converter bench took 39 s a conversion.** Ten frames of the converter with the
  controller in d_cosim ran 390 s at reltol 1e-4 (about 730 BSIM4 devices, ~8 Newton
  iterations a time point around every edge), so 65 frames would take 42 minutes, against a
  CI budget of 45 for everything [B-4]. Cause: the tolerance, not the step ceiling. Fix: the
  adc deck runs at reltol 3e-4: the same ten frames took the same decision in every bit cycle
  (every code equal), the same power within 0.1 uW and the same top-plate common mode within
  0.02 mV, in 240 s; at 1e-3 (212 s) one near-threshold decision came out the other way, so
  1e-3 was not taken. The k benches (calib, efcoef), where a ratio of two small steps is read,
  stay at 1e-4.

- **Residue amplifier: no headroom with its inputs reset to vcm.** The first core reached 48 dB
  at tt and 44 dB at +-0.3 V a side at ff_hot. Cause: the pair's sources sat at 0.9 V - Vgs
  (0.24..0.35 V over corners), leaving the tail, input and cascode about 0.25 V under a 0.6 V
  output. Fix: the input reset level vr comes from a replica (an input unit as a diode on an n+
  resistor), so the tail keeps about 0.2 V; the cascode gates come from weak copies of the
  cascode units.
- **Bias lines kicked at amp rise.** The output common mode was 57 mV off at tt and 84 mV at
  ff_hot. Cause: loads and tail leave triode at amp rise, the cascodes' channels form, and the
  lines take about 100 ns to recover. Fix: loads at L = 0.5 and MIM caps from amp/ampb on each
  line; at most 15 mV is left, and |ocm| <= 29 mV.
- **Amplifier settling too slow at ss.** 1.2% (ss_cold) and 0.9% (ss_hot) at 30 ns. Cause: the MIM
  unit is 31% larger at ss (3.46 fF) and the poly-resistor beta multiplier's current fell 30% at
  ss_cold. Fix: the resistor in n+ diffusion (15% spread), the cascode-bias branches at half
  current, input units 0.8/0.18; now 0.33% and 0.38%.
- **Common-mode gain 0.11 G at ff_cold.** Cause: the tail at its saturation edge and a CMFB
  divider of only ~0.12. Fix: the tail at ~0.2 V and Cc = 14 Cu; now at most 0.057.
- **Gain collapsed at +-0.24 V at ss_hot (-2.7%).** Cause: the nmos cascode gate was vr plus a
  resistor drop that grew with the corner, so the cascode went into triode at a 0.66 V output.
  Fix: wide-swing bias from weak copies of the cascode units; now -0.47% (three attempts in
  the helper's record: pmos units 1 -> 1.5 um, 80 units a side instead of 64, the cascode-bias
  device's length 6/8/11; 0.3% not reached at ss_hot).
- **Replicas of narrow devices did not match.** A W = 1 pfet carries 2.5x the current density of
  a W = 60 pfet at the same Vgs, and nf= fingers differ again. Fix: every replicated device is m=
  copies of one unit.
- **Start-up device.** A W = 0.42, L = 20 pfet fails BSIM4's parameter check at ss (Pclm < 0), and
  L = 4 drew 1.5 uA. Fix: four L = 8 devices in series.
- **resamp bench stopped with "timestep too small".** Only with a 20 ps step. Fix: 25 ps, and a run
  that stops early is repeated at 17 ps.
- **Operating point in the amplifying state.** With 1 Tohm DC paths, gmin and junction leakage
  (~10 pA at 85 C) pulled xp 50..100 mV low. Fix: 100 Mohm noiseless paths and gmin 1e-15 in
  the .op/.ac parts only (resamp and resamp_noise benches).

- **The amplifier reached its running state only after about eight conversions (review F-8).**
  Cause, in two parts. (1) The converter's bench computed its operating point with the
  controller's outputs at 0 (d_cosim starts them there), so the amplifier's inputs, its CMFB node
  and the top plates floated; the first clock edge in reset closed the amplifier's reset
  switches and shared those nodes' charge onto the bias lines (vbn fell from 0.61 to 0.44 V, vr
  from 0.87 to 0.59 V within 10 ns: KLU run of 12 frames at tt, 2026-12-21 00:37). (2) Each
  bias line is charged by a branch of IU or IU/2 (about 1.5 or 0.8 uA) against 0.5..1.8 pF of
  decoupling plus its gates (and, in reset, the inputs' Cin on vr), so the lines took 1.5..3.5 us
  to come within 2% of their operating point from a 10 ns supply ramp (vr 2.7 us, vcn 3.3 us
  at tt; scratch start-up deck at tt, ss_cold and ff_hot) and about 1 us to recover from (1).
  Fix: the bench starts from power-up (the supply, the references and vcm ramp from zero in
  10 ns, so no operating point is taken with floating nodes) and holds the controller in reset
  for the stated start-up time (2 us: 1.5 us at first, raised when the drawn amplifier's lines took 1.85 us at ss_hot) before the first frame; the decoupling is a quarter of
  the first cut's (the kick-compensation caps carry the edge charge), which brings every line
  within 2% in 1.0..1.2 us at tt, ss_cold and ff_hot with the power unchanged (210.5 uW at tt).
  Variants tried (resamp bench and the start-up deck, scratch copies, 2026-12-21 01:00..01:15):
  decoupling halved with every replica branch doubled, 1.0 us but 219.6 uW against the 220 uW
  budget; a quarter with the branches doubled, 0.6 us at 219.5 uW; an eighth alone, 0.8 us but
  the output common mode 27 mV off at ff_hot (17 mV with a quarter). The new row resamp_inplace
  (the slot's voltage against G*r + c over every valid conversion) caught the first cut: 358.6 uV
  referred to the top plate, with the top-plate common mode 143 mV off in conversion 3 (first-cut
  bias, 1 us in reset, `make sim`-style run of 21 conversions at tt, 2026-12-21 00:59); with the
  fix 0.41 uV and 5.7 mV (`signoff sim ... adc --corner tt`, 01:17).
- **Model and transistors agreed on k only at the limit (review F-4).** ef_agree was +1.98% at
  ff_cold: the equation read 20..25 fF less top-plate capacitance than the transient showed.
  Cause: the equation's capacitances came from an AC run whose floating top plates and slot
  nodes were given DC paths by `.option rshunt` (to ground): the top plates sat at 0.46 V instead
  of vcm at the operating point (and 0.13 V with 100 Mohm to vcm: the junctions' leakage wins), so
  every junction and the comparator's input pair were read at the wrong bias. Fix: the
  capacitances come from the transient itself, at the conversion's operating point: one frame
  in the share state puts a known charge (2 uA for 2 ns) on the top plates and on one Cef unit,
  and C = Q / step. ef_agree is now 0.0005% at ff_cold and 0.031% at tt (`signoff sim ... efcoef`,
  2026-12-21 01:20 and 01:33).

- **The amplifier's input reset left the CDAC's last step on its inputs at ss_cold.** The new
  in-place row missed at ss_cold only: 122.8 uV against 50 (the slot's voltage off G*r + c by
  +100 uV for even codes and -40..-120 uV for odd ones; `signoff sim ... adc --corner ss_cold`,
  2026-12-21 01:50), 0.41 uV at tt and 0.44 uV at ff_hot. Cause: the input reset (3 um + 3 um
  lvt, ~5.8 kohm at ss_cold against ~0.55 pF on xp) has a 3.2 ns time constant, and the CDAC's
  last step (b0 rejected at c8 fall, 3 mV on the top plate) comes 6.25 ns before the reset opens
  at c9 fall: 0.10 mV of it was still on xp - xn when the reset opened (waveforms of 9
  conversions at ss_cold, 02:26), against 0.01 mV when b0 was kept. Fix: 10 um + 10 um (tau
  0.95 ns, 0.15% left).

- **Settling with the real slot load.** With the amplifier's benches loading it with mgs_efcaps
  itself (review F-5) instead of a typed 3 Cef behind an ideal 1 kohm, the settling error at
  30 ns rose from 0.37% to 0.59% at ss_cold and from 0.42% to 0.64% at ss_hot (schematic,
  `signoff sim ... resamp`, 2026-12-21 02:10..03:40), and to 0.99% at ss_cold on the drawn
  amplifier's extraction (04:20). Cause: each Cef unit sits behind its own 3 um write switch
  (~5.7 kohm at ss_cold), the write bus carries the junctions of 18 write switches a side, and the
  drawing adds wiring on the outputs and 31 fF between xp and topp, which lowers the feedback
  factor. Open: on the pending list (resamp_settling).
- **The amplifier's offset in place.** The slot's voltage at zero residue spreads by 3 sigma =
  157 mV over 8 samples at tt (in place referred to the top plates: 16.6 mV), against a core
  offset of sigma 2.84 mV (1.25x the Pelgrom estimate of its pair, 2.27 mV). Cause: nothing in the
  amplifier cancels its offset (inputs reset to vr, outputs to vcm), and the bias's reference,
  mirror and replica devices are single units (sigma(Vt) 10..14 mV each): over 8 samples vr moved
  0.70..0.94 V, vcn 0.92..1.26 V, vcp 0.30..0.57 V, the output common mode at 30 ns -126..+86 mV
  and G down to 8.82 (scratch run of the offset deck, 8 samples at tt). Open: arrays (m = mult)
  in the bias cost static current against the 220 uW budget (resamp_power is 218 uW on the
  extraction); an offset-storing reset, a larger pair or the search's smaller step are the other
  ways (pending: resamp_offset_slot, resamp_offset_in).
- **First loop-gain run read 34 deg of margin.** ngspice's `@c[capacitance]` of an `m=` instance
  already includes m, and the deck multiplied by m again. Fix: read the capacitance alone.
- **The offset deck's Newton search diverged.** The DC output was read from the AC plot. Fix:
  read it in the operating point's plot before the `ac`.
- **`meas max` over a window past the run's end gave 0 with no error (ngspice 45).** Fix: the
  decks check that the transient reached its end before any measure.
- **The loop deck with mismatch.** Its DC paths hold xp and xn at one level, so a sample's offset
  is not corrected and the loop gain read 4.6..33.5 dB over 8 samples. Fix: its rows take no
  samples; the deck's header says it is valid at the nominal draw.
- **The amplifier's deck became about four times slower** (539..731 s a corner against
  146..208 s) with mgs_efcaps as its load: the efcaps' ~240 devices; KLU gave no gain.

- **k collapses on the drawn amplifier with mismatch.** kspread at tt on the extraction, 8
  samples: samples 2 and 5 read k(0) - 1 = -24.6% and -19.5%, k(15) - 1 = -16.6% and -4.5% (the
  others -11.7..-7.3% and +2.8..+7.0%; `signoff sim ... kspread --corner tt --samples 8`,
  2026-12-21 06:58); the first CI run of this issue had two such samples too. The schematic's 16
  samples (06:52) were all inside -9.7..+10.3% (other draws: the extraction's devices differ).
  Cause, found by re-running sample 2's deck with one group of devices made mismatch-free at a
  time (tt, 07:09..07:36): the single-unit vbn diode xmb1. Its threshold error counts twice: it
  sets the tail units' current directly (gm/ID ~14: 14% for 10 mV) and, inside the beta
  multiplier (K = 4), the unit current itself (15% for 10 mV). In sample 2 the unit current was
  36% low (vs0 0.148 V against 0.231), vbn 61 mV low, the tail node at 0.14 V: the starved core
  neither settles nor keeps its headroom. xmb1 alone mismatch-free gives -8.1% / +5.4% (no
  mismatch at all: -7.5% / +6.6%); the one-unit replica that sets vbp is a smaller effect (made
  mismatch-free: -20.4% / -11.3%). Fix: K = 16 (xmb2 16 units, Rb 152 -> 268 um of n+ diffusion
  to keep the unit current; vbn within 2.1 mV of before at every corner), which halves the
  multiplier's sensitivity, and the vbn diode xmb1 and its mirror xmpb 8 units each (+7 unit
  currents: static bias 9.0 -> 21.2 uA at tt). kspread on the new extraction, 8 samples at tt
  (07:43..07:52): k(0) - 1 = -7.99..-7.62%, k(15) - 1 = +6.19..+6.55%, every sample inside. Its
  cost is the amplifier's power row (attempts below).

- **Magic crashed in the amplifier's DRC once.** The third clean-clone CI run (2026-12-21 09:16
  to 09:54) ended SIGNOFF OPEN on the converter but SIGNOFF FAIL on signoff/mgs_resamp.toml:
  Magic exited with -11 (a segmentation fault) while loading its DRC style, in a run beside the
  converter's eight jobs with five more processes on the machine (an OpenROAD run of three
  threads and two simulations). The same DRC run twice on its own in that clone passed
  (09:56, 09:58), and the second CI run had passed with the two drawn blocks beside the
  converter. A crash is a failure, never a pass; tools/test.sh now runs the drawn blocks first,
  one after the other, before the converter's run (about three minutes of the wall time).
Controller (rtl/mgs_ctrl.sv: the trim search, its timing through the flow; each line: what
failed, its cause, its fix):
- The RTL bench's first run of the search failed its own typical search: it took F0 from
  cal_done's fall, but the first search after reset starts with cal_done already low. The bench
  takes F0 from its own record of the frames.
- Icarus refused a conditional expression of enum values (Verilator accepts it); if/else in the
  next-kind decoder.
- The rounding decision's threshold moves with the baseline: with no swing effect 7% of the RTL
  bench's dies end on neither the best nor the next-best code (never more than a step off). The
  zero-find places the baseline within one count (1/4 LSB, 0.625% of gain at S = 20, two thirds
  of a step). ZF_SHIFT = 1 centres the window; a 1/8-LSB unit or a larger S would narrow it. Open.
- With calib's swing figures (k at S against k at 1 LSB, +0.8..-1.5%) the behavioural loop
  misses by more than a step at every corner but tt: trim_swing's +-0.3% is the limit the
  search needs (it keeps every die within a step only below ~0.4%). S = 20 and ZF_SHIFT = 1 were
  the best of the variants tried (benches/ctrl/loop_sweep.sh; S = 10 breaks the rounding,
  S = 30..40 from the CDAC's bits rounds better but moves more with the swing). Open
  (trim_swing, pending).
- The controller missed 160 MHz at the slow corner through the flow (ctrl_flow): setup -1.01 ns
  from cmp_p/cmp_n, -0.56 ns register to register and a comparator loop 2.6 ns short, on the
  controller without the search (ss 100 C 1.60 V, the kit's slow library; 5% derates). Causes:
  the decision through the cycle decode and the trial mask into falling-edge flops; cmp_clk 1.7 ns
  after the clock (flop, XOR, port buffer); half-cycle paths from a binary cycle counter and from
  tc_code; the search's baseline adder in one cycle. Fix: cmp_clk = clk AND a falling-edge
  enable; the decision flops on their own gated clock, each fed by one kit mux selected by the
  decision from two values formed beforehand; tc_code sampled at posedge c15; the baseline in two
  frames; no port buffers; clock buffers after the tree for the decision flops and cmp_clk's port
  (flow/post_cts.tcl). Hold and the fast corner met; the slow corner still short (below).
  Synthesis folded a behavioural selection into four gates whatever `(* keep *)`; only a kit cell
  holds the structure.
- With gated clocks Verilator (flops start at 0) never saw the reset values of gated registers
  that reset to 1. Every gate but the comparator's is also on while the first synchroniser flop
  is low.
- The resizer removed the cmp_clk hold buffers again; set_dont_touch on them.
- ORFS read no clock period from the SDC (`-period $period`), so ABC ran with no delay target;
  ABC_CLOCK_PERIOD_IN_PS = 3125 in flow/config.mk. OpenSTA crashed counting fanout violations
  with no fanout limit set; the report counts slew and capacitance violations only.
- The comparator fired in every frame, also in the search's A frames, which read no decision:
  about a third of a search's comparator firings, each a kickback on the top plates while the
  step is set up, and simulation time on transistors. The A frames now leave cmp_clk low (the
  RTL bench checks it).
- ctrl_setup_slow and ctrl_cmp_loop failed (-0.548 ns at cmp_clk's port, loop -1.014 ns, ss
  100 C 1.60 V). Causes: the port path was the enable flop through the AND and six hold
  buffers (the buffers sat after the AND, so the enable's half cycle carried them); the loop
  launched from that late port (2.29 ns) into flops clocked 0.3 ns earlier, through the decision
  gate, a fanout buffer and the mux2 select (1.3 ns). Fix: cmp_clk = dclk AND the enable, the AND
  hung on dclk's tree at the input of its first fork, so that the comparator's clock and the
  decision flops share every buffer and the flops see their edge one fork and one leaf later;
  the hold delay on dclk's root (clkdlybuf4s50, which slows least from fast to slow), its last
  cell trimmed after the repair against the fast corner timed alone (flow/judge.tcl); the
  decision flops rising-edge dfrtp on dclk's inverse (setup-and-hold window 0.2 ns against
  0.5 ns for dfrtn: the decision is there only until cmp_clk falls, so the loop has a hold side,
  0.16 ns now); ndec from three nand2b_4 and the kit's mux2i_1 per flop (0.65 ns); the ports b
  and f on xor2_4s of their own; zc and zf from dout and fz, a cycle after posedge c9. Run
  (2026-12-21 13:07, `python3 benches/ctrl_flow.py`): loop +0.016 ns, setup slow -0.035 ns
  (b and f, half a cycle from the decision flops), hold slow +0.145, setup fast +0.732, hold
  fast +0.009, DRC 0, 3811 uW, 25122 um^2. Open: ctrl_setup_slow (below).

Layout (the comparator and the residue amplifier, layout/core.py; each line: what failed, its
cause, its fix):
- LVS: the comparator's output nfets at W = 2 against W = 1: their sizes were read as the
  latch's; drawn at W = 1.
- poly.2: the tail's gate end 0.085 um from the pair's gate bar; the pair moved up 0.285 um.
- ct.2/mcon.2 at the rings' corners: the vertical sides' mcons ran into the horizontal sides';
  they stop 0.2 um short of the corners.
- ct.4 on the 4 um strips: the mcon column spanned the diffusion, the li only the licons; mcons
  placed within the li.
- via.1a_b: two via1s overlapped where the xn bus crossed the MIM drop; one via.
- LVS, tail split in two: the tail strip stopped 0.06 um short of the pair's centre strip; extended.
- Magic LU.2/LU.3 in the amplifier: diffusion more than 15 um from a tap in the 33 um core rows;
  a tap strip across each core ring.
- met2.5, licon.7, li.5, difftap.3, licon.14/licon.9, met3.3d, capm.2b_a: ends, contacts and
  landings a few tens of nm short of their rule; each moved to its rule.
- nsdm/psdm overlap: the decoupling rings drawn with the wrong tap kind; swapped.
- LVS, the bias pmos drains open: the track list was keyed by net, so a net with a drain and a
  gate track lost one; a list.
- LVS, outn shorted to vss, vbp shorted to vdd, rst open on the n side: supply stacks landed on
  a Cf strip and a load row's vbp track, a bus ended short of a resized inverter; moved, removed,
  lengthened.
- Extracted amplifier: four floating m2 stubs made capacitor-only nodes, the operating point
  failed at gmin 1e-15 and the noise read 474 uV at ff_cold; rows draw only their own nets'
  tracks and layout/extract.py refuses such nets.
- m3 spacing: a p-side link drawn with the mirrored pen beside the n side's trunks; explicit pen.
- Magic's `ext2spice merge aggressive` writes M = N without mult, one unit's junction areas and
  leaves MIM units unmerged, and gives a shorted dummy the whole net's junction area;
  layout/extract.py adds mult = N, the array's mean areas, merges MIM units and gives dummies
  their own strips.
- 15 fF between xp and xn from the pair's adjacent gate tracks: a cs shield track between them
  and the gate and drain tracks alternating row to row (5.4 fF).
- **The drawn trim steps were unequal (0.59..1.26% against 0.955..0.973% on the schematic) and
  the gain 5% low.** Calib at tt on the first drawing's extraction (2026-12-21 04:00): each trim
  unit's top-plate wire took its own path over the one m3 plate shared by Cin and the trim units
  (0.65..1.68 fF of tp to topp a unit, 28% spread), and the xp bars added 31 fF to Cin and 4.7 fF
  to Cf. Fix: each column's bottom plate is a strip of its own, 1.2 um from the next; xp bars
  cross a strip only over its own units; every trim unit leaves on an identical straight stub
  with its switches over the landing (0.191..0.194 fF a unit); Cf's end units on short bars. Now
  xp-topp 19.2 fF and xp-outp 2.4 fF, of which all but 1.1 fF and 0.33 fF is the same 0.19 fF on
  every unit, so the ratios stay integer; steps 0.905..0.931% at tt (layout/caps.py reads the
  couplings from the merged extraction). Separate m3 islands per unit at 1.84 um pitch fail
  capm.2b (KLayout) and capm.11 (Magic), hence strips at 2.48 um.
- **The trim centre and span on the drawing.** With equal steps the drawn amplifier left k at
  0.970 between codes 7 and 8 and the span at 13.72% at tt: the 0.19 fF on every unit also loads
  the top plates, which the CDAC (still a schematic) does not match. Fix: Cef from 66 to 69 Cu,
  which moves every k by +2.9% and scales the steps and the span with it.
- Layout, second round: outn and tcb0 shorted to vss by via stacks of the decoupling and bias
  rings (moved); an xp landing left of its track (track starts at the first landing); short-bar
  links ending short of bar 9 (45 against 41 capacitors in LVS; corrected); facing xp and outp
  strips in the reset block (outer strips now vr and vcm: 0.18 fF left of 0.82); via2.1a_b from a
  shared trunk (one via); a shield dip that shorted xn to a gate track (dropped).
- **The model bench's amplifier gain collapsed with mismatch.** In place at 1 MHz the gain read
  9.20 on the nominal draw and 7.04..8.39 on two mismatch samples at tt (signoff sim model, tt,
  2 samples, 2026-12-21 07:44). Cause: with only 1e8 paths to vr on the input nodes (the
  resamp_noise deck's DC paths) the amplifier has no feedback at DC, since Cf is open there: a
  sample's offset of a few mV drives it open-loop against a rail, and the AC run then linearises
  a saturated stage. Fix: 1e9 noiseless resistors from each output to its input node (Rf/Rin = 10,
  about Cin/Cf), in quadrature with their capacitors at 1 MHz, so |G| moves by under 1e-4 (9.19758
  to 9.19673 on the nominal draw); then 9.11..9.12 on the same samples. The resamp_noise deck has
  the same open DC loop; it runs on the nominal draw only, where it does no harm.
- **The switch's distortion was read in six digits.** `echo $&v` prints six significant digits,
  10 uV on a held value near 1 V, against 36 uV for HD3 = -80 dBc. Fix: the deck prints each
  held value's error against the input, in uV.
- **comp_offset failed at ss_cold.** The model bench runs the comparator's offset deck at every
  corner (the comp_offset row runs it at tt only): at ss_cold both ends reported "an output was
  not measured". Cause: the deck tested its meas results against 0 V to find a missing one, and
  an output at rest read -4.4 nV. Fix: the test is against -0.5 V (the sentinel is -1).
- **ImageMagick's SVG reader drops paths and colours.** The first model plots showed only black
  grid lines (convert 7.1.1, its internal SVG renderer). Fix: the plots are written as its own
  vector graphics (MVG, plain text) and drawn by convert with the DejaVu font named by path.
- **The model's sampling kT/C and vote noise.** The first model/mgs_model.py took the sampled
  noise as 2kT/Cdac and the search's vote noise as 2 sqrt(2) times the amplifier's alone. Cause:
  the top reset samples kT times the whole top-plate node (Cdac, Cs, Cin and the wiring: Ctot
  less the three shared Cef nodes, 1.8 Cdac at tt), which reads at the input through Cdac;
  and a vote carries into B what the two written steps carry (the amplifier's noise, its input
  reset, the slot's kT/C, the sampling of A+ and A-) and B's own sampling, with no factor 2. Fix:
  sqrt(2 kT Csamp)/Cdac, with Csamp from the share-state run; the vote's noise as that sum
  (model bench at tt, extracted: sampling 52.6 uV in band in place of 39.1).
- **The search read the gain 2% high.** On transistors at the five corners it ended 2 to 3
  steps below the code whose k was nearest 1 (attempt 1 below). Measured (the search's first
  frames at tt with the top plates read before each firing, scratch decks of the calib bench,
  2026-12-21 11:17..11:35): the zero-find put the baseline within 0.002 mV of the comparator's
  threshold, the A frames moved the top plates by -46.85 and +46.85 mV (S = 20.00 LSB of
  2.342 mV), and the first B frame read +1.706 mV, +0.73 LSB, where q + 2 (k - 1) S with k(8)
  from the trim bench gives -0.13 LSB. With S at 10, 20 and 30 LSB (S from the CDAC's bits for
  10 and 30) B read +0.43, +0.73 and +0.96 LSB: a gain, 1.6..2.0% of 2S, not an offset. Cause:
  in every frame three Cef units sit on the top plates until the share opens at posedge c9, and
  their transmission gates, opening, leave a channel charge that follows the top plates'
  voltage (half of the channel's dQ/dV of each gate goes to the top plate): the top plates step
  by j = 1.87% of their voltage between c9 and c10, so the amplifier reads (1 + j) times the
  residue the comparator decided on (a kmeas deck with and without the three units shared, tt:
  +1.90% at +-20 LSB, +1.81% at +-1 LSB, 0.00% without the share; a fixed -0.11 mV besides).
  The conversion's k, the one in the NTF and the one the search trims, is therefore
  k (1 + j); the k benches (benches/lib/kmeas.py) shared nothing in their write frames and read
  k without j, 1.9% low, so their "best code" was two steps too high and the search was right.
  Fix: kmeas reads j in the same transient (two frames that share a cleared slot's units while
  half of Cs steps by +-S: add_jump, jump_of) and calib, trim, kspread, efcoef and the model
  give k (1 + j), printing j as jump_pct. The design is unchanged; opening the shares after the
  top reset (when the top plates sit at vcm) would remove j's dependence on the residue, at the
  cost of a new frame for the search's A frames (left for a later change).
- **The model's k sat 2.5..4.6% below the transistors', and ef_agree did not show it.** The
  model bench's k at trim code 8 was 0.990..0.995 at tt and 0.964..0.977 at ff against 1.019
  and 1.011..1.022 on transistors (CI run of 2026-12-21 12:28..13:40), while ef_agree printed
  +0.08..+0.63%: efcoef judged its own equation (G from a transient write of its own, Ctot and
  Cq from charges injected in its transient), not the model's k. Shown first by the row
  model_k_agree (efcoef prints the model bench's own k, from model/bench.py k_table):
  -2.48% tt, +0.67% ss_cold, -0.04% ss_hot, -4.63% ff_cold, -4.18% ff_hot (`signoff sim ...
  efcoef` at the five corners, 2026-12-22 01:10..01:12). Cause: the model's G was the
  amplifier's AC gain in place; a slot keeps what the amplifier wrote plus the write switch's
  channel charge as chg opens, which follows the slot's voltage, less the settling left then.
  At tt, nominal, the slot's voltage per residue was 9.10 just before chg opened (the AC gain
  9.12) and 9.36 2 ns after (scratch run of efcoef's write deck, 2026-12-22 01:06). Fix: the model reads G the way a transient write reads it
  (model/bench.py write_deck: the amplifier writes a slot at codes 0, 8 and 15, the slot read
  2 ns after chg opens as the k benches read it) and scales the AC gain in place by that
  factor, linear between the three codes (the factor moved by 0.1..0.5% from code 0 to 15 in
  scratch runs at tt and ss, more than its error from a three-point line); efcoef's ef_model is
  now the model bench's k, and ef_agree and model_k_agree read it: -0.01..+0.66% over the five
  corners (2026-12-22 01:16..01:17), where the write's factor G/G_ac at code 8 is +2.7% tt,
  -0.01% ss_cold, +0.4% ss_hot, +4.9% ff_cold, +4.4% ff_hot (settling left at ss, the switch's
  charge at ff). The model's search now ends within a code of the
  transistors' at tt (5..7 over 8 draws against 6), not 2..4 codes above.
- **The write run's gain spread 1..6% with mismatch.** The first write deck put +r into slot 0
  and -r into slot 1: at tt the factor read +1.1..+6.1% over 8 draws (`signoff sim ... model
  --corner tt`, 2026-12-22 01:13). Cause: each slot's switches, with mismatch, leave a fixed
  charge of their own, and the two slots' difference entered the gain. Fix: both signs into
  the same slot, each write starting from a slot shared onto vcm (as in conversion, where a
  slot last held the top plates' residue): +1.5..+2.9% over the same draws (01:15). The first
  pair of writes after the reset period read 1% low at ss (the amplifier not yet at its
  periodic state), so a warm-up pair comes first; reltol 3e-4 with KLU gave the gains within
  0.03% of 1e-4.
- **The k benches read k with residues of opposite sign, and so not the in-band coefficient.**
  With ka and kb the straight and crossed paths' coefficients, NTF(z) = 1 - 2 ka z^-1 +
  kb z^-2 and the coefficient that sets the zero at DC is 2 ka - kb; kmeas wrote +d into one
  slot and -d into the other and read (2 ka + kb)/3, the coefficient at fs/2. Shown first by
  the printed row ef_path_ratio (efcoef reads each path on its own in the conversion's order,
  `signoff sim ... efcoef` at the five corners, 2026-12-22 02:13..02:16): ka/kb - 1 = +2.54%
  at ss_cold and +1.09% at ss_hot (-0.21..-0.31% at tt and ff), and 2 ka - kb - 1 = +2.65% at
  ss_cold against the benches' +0.04%. The old groups also shared the older slot straight (in
  conversion it is the newer one), wrote into slots that still held an earlier write in their
  unshared units, and read k from the share's step, which leaves out the top plates' level at
  the sampling instant. Fix (benches/lib/kmeas.py): a group is the conversion's order twice,
  with +d and with -d: three write frames with the same kick (the third slot, the crossed
  slot, the straight slot), each with its own cleared slot's three units on the top plates
  until c9 as in conversion (so j is carried as the conversion carries it, and each unit
  starts its write at the plates' level), then the share, which clears every slot; k is read
  from the top plates at c9, what the comparator decides on. calib (best code, gain errors),
  trim, kspread and efcoef read it; the calibration path (ef_cal) is read as the search reads
  it, +d and -d into two slots. In band at code 8 (efcoef, 02:16..02:19): +2.04% tt, +1.67%
  ss_cold, +1.05% ss_hot, +2.30% ff_cold, +1.01% ff_hot; the opposite-sign reading gave
  +1.93, +0.04, +0.09, +2.21, +1.09%. The searched codes (calib at the five corners,
  02:19..02:35) are the in-band best at tt, ss_hot, ff_cold and ff_hot and one step above it
  at ss_cold (code 7: +0.75%; best 6: -0.18%): every binding row holds in band, so the
  circuit is unchanged.
- **A kick line that moved during a write disturbed it at the slow corners.** With residues of
  one sign in successive frames, the slot written last before a share read 2.3% less gain than
  the two before it at ss_cold (scratch groups of kmeas frames, 2026-12-22 01:36).
  Cause: Frames set a kick line's pre-kick level at c12, while the amplifier writes its slot;
  the step reaches the top plates, which the top reset holds with R_top Ctot = 1.09 kohm x
  2.3 pF, about 2.5 ns at ss_cold, and the amplifier reads them through Cin until chg opens.
  The old opposite-sign groups never moved a line during a write. Fix: the level is set 1 ns
  after chg opens (benches/lib/mgs.py): the second and third writes then read the same gain
  within 0.02% (01:39..01:42; the first, after a frame of the other sign, 0.5% lower: what the
  amplifier keeps of its previous output, which the group's first write makes the same sign
  as the others, as in band).
- **The previous conversion's amplifier reset reaches the sampled top plates at ss.** The top
  plates' level at the sampling instant follows the amplifier's output of the conversion before
  (+0.0023 V/V at ss_cold: writes of +33 and -33 mV left +0.09 and -0.06 mV on the plates,
  scratch deck 2026-12-22 01:30): the amplifier resets at c15 fall, 3.1 ns before the top reset opens at
  c0 rise, and the reset's step reaches the plates through Cin and Cf while the top reset
  holds them with its ~2.5 ns time constant at ss_cold (0.46 ns at tt). The level acts on
  r(n-1) alone, like a part of the straight path: the model carries it (model/bench.py,
  p_pre from two writes each followed by an empty frame; its share of k at code 8 is +1.37%
  ss_cold, +0.59% ss_hot, under 0.03% at tt and ff: efcoef, 02:16..02:19), and the model's
  in-band k then agrees with the transistors' within +0.05..+0.53% at the five corners
  (ef_agree). Not changed in the circuit: no binding row misses with it (above).

## Decisions that change the plan

- **The residue amplifier's bias is static** (9 uA, 16 uW at tt) rather than duty-cycled: a
  duty-cycled bias would have to settle in the 3.1 ns between amp rise and rst fall; the core's
  current is switched by series devices under the tail and the loads.
- **The amplifier's inputs reset to vr (~0.86 V), not vcm**, for headroom (above).

- **The N dummy's vcm leg is an lvt transmission gate** (mgs_cdac_bitcm), as every other switch
  to vcm in the design: the first cut passed vcm through the bit cell's plain nfet, which has
  little overdrive at ss and 1.7 V. Found while reading the search's frames at ss_hot; the 1/4-LSB
  trial settled within 3 ns there either way (the top plates the same to 0.002 mV at c8).
- **The comparator's outputs return to zero** (both low while clk is low); the plan's output SR
  latch is left out, so that "both low" at the controller's read is an unresolved decision,
  which the controller counts (architecture section 3).

- **mgs_cdac has no `cal` port.** Calibration mode is the controller holding smp low (no
  sampling, drivers on) while b holds the mid code during the top reset; the CDAC needs no port
  for it. Ports: vdd vss vrefp vrefn vcm vinp vinn vgp vgn topp topn smp rst_top b7..b0 s1p s1n
  s2p s2n f1 f2.
- **The fine units.** f1 moves the P dummy from vrefn to vrefp (+1/2 LSB); f2 moves the N dummy
  from vrefp to vcm (+1/4 LSB); both dummies sample the input, so the transfer is symmetric with
  f1 = f2 = 0, and {b, f1, f2} reads as one 10-bit number (second plan review, case 4).
- **The step array has three levels a half** (vrefp, vcm, vrefn), so the search can step a half
  from one reference to the other: S = 20 LSB with the planned 2 x 20 Cu (second plan review, case 1).
- **chg opens at c15 rise**, half a cycle before the amplifier reset at c15 fall (second plan
  review, case 2); the trim lines change at c15 fall (above).
- **The controller's s[3:0] and f[1:0] map to the core as** s0 = s1p, s1 = s1n, s2 = s2p,
  s3 = s2n, f[1] = f1, f[0] = f2 (benches/adc.py); all are 0 until the search exists.
- **Trim window.** With 15 units of 1 Cu, steps of at most 1% and a span of at least 14% of the
  target gain need the active Cin at mid trim, Cin_mid = Gt*Cf*(1 + 1/(beta*A)), between 100
  and 107 Cu: a step is 1/Cin_mid of the target when the trim is centred, and the span 15 steps.
  With Cf = 10 Cu the first cut sets Cef = 62 Cu (so Gt = Ctot/Cef lands Cin_mid near 103) and
  the fixed Cin at 96 Cu (second plan review, case 5); calib prints the steps and the span at every corner.

## Attempts on rows still unmet

**trim_span (span >= 14% of the target gain at every corner; steps <= 1%).**
1. Cf = 10 Cu, Cef = 62 Cu, F = 96 Cu (`signoff sim ... calib --corner tt`, 2026-12-20 18:58,
   amplifier of 18:55): the trim sat 7.2% high at code 8, so the steps, taken against the
   target, were 1.00..1.07% (span 15.2%). Cause: Cf = 10 makes each unit 1/Cf of the gain, 1.03%
   of the target once the trim is centred.
2. Cf = 11, Cef = 64, F = 97 (benches/calib.py on a scratch netlist at tt and ff_hot, 20:25):
   centred (+0.3% and -0.1% at code 8), steps 0.93..0.98% and 0.92..1.01%, span 14.08% and
   13.94%: the active Cin at mid trim sat at the window's upper edge (~106 Cu).
3. Cf = 11, Cef = 66, F = 95 (the first full signoff run, 2026-12-20 21:34, and again with the
   amplifier's final first cut in the second, 21:35 to 22:10): the second run gives steps
   0.955..0.984% and a span of 14.43% at tt, 14.46% at ff_hot, but the largest step is 1.0044%
   at ff_cold (codes 14 to 15) and the span 13.39% at ss_cold and 13.76% at ss_hot. The gain
   that one trim unit adds in place is 0.92x Cu/Cf at ss_cold, 1.00x at tt and 1.03x at ff_cold,
   and the gain at code 0 moves the same way (0.99x to 1.04x of 95/11): something that scales
   the whole Cin/Cf ratio by +-5% over the corners, wider than the 7% window that steps <= 1% and
   a span >= 14% leave. Suspects, to measure next: device capacitance between the amplifier's
   input and output nodes, which does not scale with the MIM corner, and the trim switches' level
   at ss. Open, on the pending list (trim_step, trim_span).

**trim_swing (gain at the search's step S within 0.3% of the gain at 1 LSB; second plan review, case 3).**
Measured, not yet attacked: with an ideal stand-in amplifier (gain 1000) k at S came out
+0.84% above k at 1 LSB, from the switch junctions on the slot nodes and top plates, which are
nonlinear over the +-0.26 V a side that S puts on a slot; with the transistor amplifier the
second full run gives -0.41% at tt, +0.82% at ss_cold, -0.86% at ss_hot, -1.47% at ff_cold and
-1.33% at ff_hot. The amplifier alone moves its gain by -0.07..-0.47% between 2.7 mV and
55 mV (resamp bench, g_swing_pct), so most of the change is in place: the slots' and top
plates' junctions and the share. The search can also take a smaller S now that the step array
has three levels (a half from vcm gives 10 LSB); choosing S is the search's design
(trim_search). Open, on the pending list.

**resamp_power (the amplifier at tt, at most 220 uW).** Met at 217.7 uW until the reference was
made robust to mismatch (k collapse, above); each attempt on sample 2's kspread deck and CI's
sample 7 (tt, 2026-12-21 07:27..07:40), with its power:
1. K = 16 alone (no power): sample 2 still -15.7% / -5.5%, sample 7 -23.2% / -12.3%.
2. xmb1 at 4 units and K = 16 (+8.6 uW, ~227 uW): sample 7 still -16.6% / -2.8%.
3. xmb1 and xmpb at 8 units and K = 16 (+21 uW): every sample of kspread inside the trim range
   (07:43..07:52), the amplifier at 238.9 uW (`signoff sim ... resamp --corner tt`, 07:52).
Kept: a converter whose k can leave the trim range on one die in four is not a product; the
converter's own power row (500 uW) is met. Not tried yet: the cascode-bias branches at a quarter
of the unit current, smaller series switches (ampb drives ~0.25 pF, ~8 uW). Open, pending.

**resamp_settling (0.5% at 30 ns, extracted).**
1. The first cut's amplifier with a typed slot load: 0.33% at ss_cold, 0.38% at ss_hot (schematic).
2. The real slot load (mgs_efcaps, review F-5): 0.59% / 0.64% (schematic), 0.99% at ss_cold on the
   first drawing's extraction (2026-12-21 04:20).
3. The drawing reworked (equal trim stubs, shield tracks) and Cef 66 -> 69 Cu: 1.32% at ss_hot,
   0.45% at tt (07:05 tree, 08:21..08:29); with the robust reference 1.377% at ss_hot, 1.071% at
   ss_cold, 0.462% at tt (07:52..08:04). The loop is not slower (resamp_loop at ss_cold:
   24.4 MHz, 104.7 deg), so the error is the feedback factor (~78 fF of xp/xn wiring to AC
   grounds) and the slow part of the step; more core current is closed by resamp_power. Open.

**resamp_offset_in, resamp_offset_slot (3 sigma 12 mV and 110 mV over 8 samples).**
1. The first drawing: 16.6 mV and 157 mV (2026-12-21 04:40).
2. The arrays' mismatch written with mult (review F-1) and the core's offset checked against
   Pelgrom: core sigma 2.84 mV (1.25x the pair's estimate); in place 16.8 / 153 mV (CI run).
3. The reference made robust and the reset lines drawn symmetric about xp/xn (systematic slot
   offset -1.92 -> -1.62 mV): 17.4 / 163 mV (`signoff sim ... resamp_offset --samples 8`,
   08:05..08:15), core sigma 2.40 mV (1.06x Pelgrom): what is left is the input pair's own
   random offset, times ~2.2 to the top plates. A larger pair (Cgs on xp costs settling) or an
   offset-storing reset is needed. Open.

**dc_error (0.1 LSB, adc at every corner, extracted).**
1. Schematic: 0.00..0.05 LSB at all corners; on the first drawing 0.15..0.45 LSB (CI run).
2. The amplifier's systematic slot offset (-0.5..-5.7 mV) read as the suspect; its reset lines
   drawn symmetric (slot offset at tt -1.92 -> -1.62 mV, 0.17 mV at the top plates, ~0.07 LSB
   at the input): 0.3 LSB at ff_cold (`signoff sim ... adc --corner ff_cold`, 08:04..08:20).
   The amplifier's offset is too small to be the cause; the comparator's drawn kickback onto
   the floating top plates is the next suspect. Open.
   Reading, not a fix (2026-12-21): an ideal EF loop with the bench's input and window (140.3,
   conversions 2..21 from zero state) gives 0.00..0.05 LSB for k from 0.998 to 1.023, so the
   window is not the cause; the EF path's own fixed offsets, fed back every conversion, add up
   to about 0.12 LSB at tt: the step of the top plates between c9 and c10 (-0.11 mV with the
   shares, the amplifier's turn-on and input-reset release) and the slot's systematic offset
   (-1.62 mV at the slot, about -0.18 mV at the top plates). The rest (0.08 LSB at tt, more
   at ff) is not placed yet; a fix would cancel the EF path's offset (for instance through the
   fine units that the zero-find already drives).

**ef_paths_agree (+-0.3%).** Read as the search reads the calibration path ((ka_c + kb)/2, +d
and -d into two slots) against the in-band coefficient 2 ka - kb: -2.19% at ss_cold, -0.89% at
ss_hot, within 0.14% at tt and ff (`signoff sim ... efcoef`, 2026-12-22 02:16..02:19). At ss
the straight path exceeds the crossed one (ka/kb - 1 = +2.58% ss_cold, +1.11% ss_hot) and the
previous conversion's amplifier reset adds to the straight path (above), so a reading with
residues of opposite sign sits below the in-band coefficient. The search reads this path with
the step S and still ends within one step of the in-band best code at every corner
(search_code_error; gain error after trim +0.07..+0.75%, calib 02:19..02:35). Earlier
readings, with both paths read with residues of opposite sign: -0.32% at ss_hot (CI run,
Cef 66), -0.369% with Cef 69 (`signoff sim ... efcoef --corner ss_hot`, 2026-12-21 07:00).
Open: one reading of each kind; the ways left are a calibration path that reads 2 ka - kb
(a vote whose residues are of one sign, which the comparator's offset would then not cancel)
or switches that make ka = kb at ss.

**sndr_stretch (SNDR >= 68 dB from the model, every corner with mismatch).** Measured, not yet
attacked: 64.0..69.5 dB over the five corners (two samples each, signoff sim model,
2026-12-21 08:01..08:06), worst ff_hot (64.0 dB); sndr (>= 62 dB) holds with 2.0 dB to spare
there. The amplifier's input reset is the largest term at every corner: 149 uV in band at ss_cold
up to 277 uV at ff_hot (total 173..303 uV), against 110 uV in architecture section 6. Causes: (a)
section 6 counted one half circuit; the differential reset noise is two, 2 kT (Cin + Cx + Cf) /
Cin^2 at the top plates (x1.41); (b) the drawn amplifier's input node carries 167 fF beside Cin
and Cf (94 fF on the schematic: the pair's gates, the reset and trim switches; the rest is the
extraction's wiring to vss, cs, vcm, vr and xn), which does not scale with the capacitor corner,
so the term is worst where the MIM is low (ff: Cin 225 fF against 377 fF at ss). Ways out for
the design (not taken here): less parasitic on xp, or a larger Cin with Cf, which raises Ctot.

**resamp_gain_trimmed, search_code_error (the search on transistors, every corner).**
1. The controller's search (S = 20 LSB, ZF_SHIFT = 1, A frames silent) on the whole converter,
   extracted core, the five corners side by side (`signoff sim ... calib -j 5`, 2026-12-21
   09:57..10:58): 64 conversions and no cal_err at every corner, but the final code is 2 to 3
   steps below the best: tt 6 (best 8, gain error -1.86%), ss_cold 7 (9, -2.13%), ss_hot 7 (10,
   -2.41%), ff_cold 6 (8, -1.66%), ff_hot 7 (9, -1.81%). The votes read "gain high" about 1.9%
   too early, as if ~0.75 LSB were added to q + 2 (k - 1) S. Not the step's own gain change
   (trim_swing at tt is -0.32%, which would bias the other way). Suspects to measure next: the
   share switches' charge, which differs between the zero-find frames (slot Y's three units
   straight: sa2, sc2) and the B frames (sc0 straight, sb1 crossed, sc2 straight), so the
   restored baseline is not the B frame's zero; and what a slot keeps of its previous content
   where the amplifier settles slowly.
2. The cause measured (failures above, "The search read the gain 2% high"): the k benches read
   k without the share switches' charge j, which the conversion and the search both carry. The
   benches now give k (1 + j); the design is unchanged. The calib bench at the five corners
   side by side with ngspice's trtol held at 7 (below) (`signoff sim ... calib -j 5`,
   2026-12-21 11:40..12:12): tt code 6 = best 6, gain error -0.001%; ff_cold 6 = best, +0.31%;
   ff_hot 7 = best, +0.15%; ss_cold 6 (best 8, -1.91%) and ss_hot 11 (best 8, +2.39%), 64
   conversions and no cal_err everywhere; j = 1.89% tt, 2.00% ff_cold, 1.99% ff_hot, 1.12%
   ss_cold, 1.29% ss_hot. The two slow corners are the simulation's, not the design's: the
   same frames at ss_hot with trtol 1 and 7 left the top plates 1.2 mV apart after the
   zero-find (charge lost on the floating top plates under the looser truncation control), so
   trtol 7 was dropped and the slow corners are judged by the next full run.

**ctrl_setup_slow (setup slack >= 0 at ss 100 C 1.60 V, max RC, 5% derates).** The ports b
and f after the decision: dclk's edge at the flops (2.84 ns after clk, late), the flop (0.97 ns),
the port's XOR (0.35 ns), due 1.0 ns before the next edge at the mean arrival (2.19 ns, early).
The comparator loop needs the same edge late (decision at 2.0 ns after cmp_clk, 0.37 + 0.31 ns
of gates, 0.31 ns setup) and cmp_clk's hold at the fast corner fixes where cmp_clk comes, so
the two share one budget: a bit cycle of 6.25 ns less the comparator (2.0), the ports' 1.0,
two uncertainties (0.4), the gates, setup, flop and XOR (2.31), cmp_clk's place above the mean
arrival and the 5% derates on some 3 ns of clock path each side leave about -0.02 ns to split. Each attempt (flow runs of this day, the
same command; loop and slow setup in ns):
1. dclk AND the enable at dclk's root, dfrtn flops, one nand2b_4, mux2i_1 (12:08): loop +0.216,
   setup -0.748 (b, and half-cycle paths to dout, zc), loop hold -0.151.
2. Rising-edge flops on dclk's inverse, the AND at the first fork, zc and zf a cycle later,
   three nand2b_4, xor2_4 (12:33): loop +0.071, setup -0.081, fast hold +0.033.
3. As 2, the root's last delay trimmed after the repair against the fast corner alone (13:15):
   loop +0.016, setup -0.035, fast hold +0.009.
Tried at the clock tree only and dropped: copies of the decision flops for the ports (the mux
then drove two flops: the loop lost what the ports gained), an inverter and nand2_4 for ndec
(cmp_n's load grew as much), mux2i_2, and2 as nand2 and clkinv (the tree builder crashed in
its macro and register split). The remaining ways: a comparator decision below 2.0 ns
(comp_delay), a lighter port load than 10 fF, or giving the decision more of the bit cycle in
the frame (the DAC's 1.0 ns before the comparator fires is the other half).

## Runs

- The first full sign-off run, `make test` on commit "Residue amplifier, its benches, trim
  centring" (2026-12-20 20:57 to 21:34, 8 jobs, with a helper's two simulations beside it):
  SIGNOFF FAIL on trim_span, trim_swing and the two stretch rows wrongly on the pending list;
  adc at tt: power 269.5 uW, DC error 0.021 LSB (mean code 140.321 for 140.3), top-plate
  common mode within 11.1 mV, three codes seen; calib, efcoef, resamp, resamp_noise, comp,
  capratio at all corners as quoted above.
- The second full sign-off run, `make test` on commit "Residue amplifier final first cut"
  (2026-12-20 21:35 to 22:19, 43.9 minutes on 8 cores): SIGNOFF FAIL on trim_step alone
  (1.0044% at ff_cold, then added to the pending list); adc at tt: power 264.9 uW, DC error
  0.021 LSB (mean code 140.321 for 140.3), top-plate common mode within 35.3 mV (11.1 mV with
  the amplifier of the first run, whose output common mode sat nearer vcm), four codes seen.
  README.md's table comes from this run.
- The model bench, `signoff sim signoff/managedgainsar.toml model --corner C --samples 2 -j 2`
  at every corner (2026-12-21 08:01..08:06, helper's copy): rows sndr met at every
  corner (64.0 dB worst, ff_hot sample 1), sndr_stretch missed at all but ss_cold, sfdr_stretch
  met (77.2 dB worst), model_trim within -0.73..+0.79%, no cal_err, cm_root at most 0.326; the
  patched copy with Cef = 60 units (tests/faults/efcaps_cef_short.patch) at tt: model_trim -5.05%
  and -4.82%, cal_err 1 (caught).

- The first clean-clone CI run of the drawn core (commit "Drawn amplifier and its merged
  extraction ...", 2026-12-21 early morning, 2878 s with a helper's layout runs beside it): SIGNOFF
  FAIL; its figures and failures are quoted above as "the CI run" (kspread's collapse, the
  offsets, settling, dc_error).
- The fourth clean-clone CI run (commit "tools/test.sh: the drawn blocks' sign-off first ...",
  2026-12-21 09:56 to 10:31, 2099 s): mgs_comp and mgs_resamp SIGNOFF PASS, the converter
  SIGNOFF OPEN (every failure on the pending list), exit 0.
- The third clean-clone CI run (commit "Pending and docs from the second clean-clone run ...",
  2026-12-21 09:16 to 09:54, 2282 s): the converter SIGNOFF OPEN (every failure on the pending
  list), mgs_comp SIGNOFF PASS, mgs_resamp SIGNOFF FAIL on a crash of Magic's DRC (above).
- The second clean-clone CI run (commit "Robust amplifier reference ...", 2026-12-21 08:32 to
  09:14, 2508 s): SIGNOFF FAIL on one stale pending row only (trim_step, now met at every
  corner: 0.85..0.96%); every other failure on the pending list. README.md's table comes from it.

- kspread at the four corners that CI does not run (`signoff sim signoff/managedgainsar.toml
  kspread --corner ss_cold,ss_hot,ff_cold,ff_hot -j 8`, 8 samples each, 2026-12-21 15:18..15:30):
  k(0) - 1 from -9.55 to -5.32% (kspread_low met on all 32), k(15) - 1 from -0.11 to +9.28%:
  ss_cold sample 8 misses kspread_high (-0.11%, span 6.3% against 13.1% at ss_cold nominal),
  every other sample at least +3.11%. The trim range collapses on that one die at ss_cold, as
  the first drawing's k collapsed on a tt sample before the reference was made robust (failures
  above); open (kspread_corners on signoff/pending). The k table on that die (benches/trim.py on
  the sample's own header and netlist, 2026-12-21 15:31..15:45, 843 s): the amplifier's gain in
  place reads 1.5..2.1 at every code where the nominal die reads 9.1..9.9, k only 0.936..0.979
  and not monotonic (steps -0.83..+1.08%), and k(15) 0.979 against kspread's 0.999 on the same
  draw: the amplifier is not at its operating point on this die at ss_cold (a bias or
  common-mode loop that has not started or sits at a second state), the first suspect being the
  self-biased reference at -40 C with this draw. Next: the start-up deck and the operating point
  of that die.
- Review L-4 on transistors (`make sim SEARCH=1`'s bench, benches/search_tone.py, on signoff's
  header and netlist of the sixth run's calib at each corner, so with the drawn comparator and
  amplifier; 2026-12-21 14:22 to 15:16, two runs side by side, 96 frames each in 3234 s at
  ss_cold and 3084 s at ff_hot): the search ends on code 7 at both corners (as calib), no
  cal_err, then 30 valid conversions of the -1 dBFS tone peaking at cal_done: every one within
  1.80 LSB (ss_cold) and 1.82 LSB (ff_hot) of the input, against 3 LSB; the +1 dBFS burst of
  three conversions recovered in 0 conversions (allowed 2); failures 0 at both corners.
- The sixth clean-clone CI run (commit "Pending from the clean-clone run of the search ...",
  2026-12-21 13:37 to 14:54, `make test` 4623 s): exit 0; mgs_comp and mgs_resamp SIGNOFF PASS;
  the converter SIGNOFF OPEN (40 of 49 rows met, every failure on signoff/pending), faults 4
  of 4 caught. The search as in the fifth run (codes 6, 7, 7, 6, 7 and code errors 0, 1, 1, 0, 0;
  gain errors +0.001, -1.03, -1.15, +0.32, +0.15%, within 0.01% of the fifth run's); the controller's flow with
  the restructured decision capture: setup slow -0.035 ns, hold slow +0.145, setup fast +0.732,
  hold fast +0.009, the comparator loop +0.016 (met), DRC 0.
- The fifth clean-clone CI run (commit "The conversion's k with the share switches' charge ...",
  2026-12-21 12:28 to 13:40, 72 minutes, with a helper's flow runs and scratch simulations on
  the same 8 cores): mgs_comp and mgs_resamp SIGNOFF PASS; the converter SIGNOFF FAIL on three
  stale pending rows only (resamp_gain_trimmed, search_code_error and sndr, now met), every
  other failure on the pending list; faults 4 of 4 caught.
  The search at every corner: codes 6, 7, 7, 6, 7 (tt, ss_cold, ss_hot, ff_cold, ff_hot), code
  errors 0, 1, 1, 0, 0, gain errors after trim -0.001, -1.03, -1.15, +0.31, +0.15%, 64
  conversions, no cal_err. README.md's table and docs/datasheet.md come from it.
- The seventh clean-clone CI run (commit "The model's G as a transient write leaves it on the
  slot ...", 2026-12-22 01:24 to 01:48, 1407 s): mgs_comp and mgs_resamp SIGNOFF PASS; the
  converter SIGNOFF FAIL on one item: the fault efcaps_cef_short no longer failed model_trim
  (the model's trimmed k with the short Cef stayed within 1.5%; notes above). The model's rows
  and ef_agree as in the `signoff sim` runs of 01:16..01:21; the search and the k table as in
  the sixth run.
- The eighth clean-clone CI run (commit "Notes: the time of the first write deck's run",
  2026-12-22 02:38 to 03:12, `make test` 2004 s): exit 0; mgs_comp and mgs_resamp SIGNOFF
  PASS; the converter SIGNOFF OPEN, every failing row and the fault efcaps_cef_short (a listed
  miss) on signoff/pending, the fault efcaps_cef_short_calerr caught; the same figures as the
  seventh run.
- The k benches and the model with every k read as the in-band coefficient 2 ka - kb
  (`signoff sim` at the five corners, 2026-12-22: efcoef 02:16..02:19, calib 02:19..02:35 with
  the search and the k table side by side, model 03:14..03:19, kspread with 8 samples at each
  corner 03:19..03:27; `make model` at tt with the k table's CSV for the plots, 03:29): the
  searched codes 6, 7, 7, 6, 7 (as every run since the sixth) are the in-band best at tt,
  ss_hot, ff_cold, ff_hot and one above it at ss_cold; gain errors after trim +0.10, +0.75,
  +0.11, +0.35, +0.07%; ef_agree +0.11, +0.53, +0.13, +0.05, +0.11%; the model's sndr 63.1 dB
  worst (ff_hot); README.md's table and docs/datasheet.md come from these runs.
- The ninth clean-clone CI run (commit "Every k bench and the model read the in-band EF
  coefficient 2 ka - kb", 2026-12-22 03:29 to 04:13, `make test` 2609 s): exit 0; mgs_comp and
  mgs_resamp SIGNOFF PASS; the converter SIGNOFF OPEN, every failing row and the listed miss
  efcaps_cef_short on signoff/pending, the other four faults caught. Every figure of the
  `signoff sim` runs of 02:16..03:27 came out the same (searched codes 6, 7, 7, 6, 7; in-band
  gain errors after trim +0.10, +0.75, +0.11, +0.35, +0.07%; ef_agree +0.05..+0.53%; sndr
  63.1 dB worst). The fault efcaps_cef_short's model now leaves k(15) at 0.988..1.000 at tt and
  the trimmed k at -1.18..-0.04%, cal_err on four of eight draws.
- The tenth clean-clone CI run (commit "Review table: B-4 and F-2 from the ninth clean-clone
  CI run ...", 2026-12-22 04:24 to 04:58, `make test` 1998 s): exit 0; mgs_comp and mgs_resamp
  SIGNOFF PASS; the converter SIGNOFF OPEN as in the ninth run, with the same figures.
- The eleventh clean-clone CI run (commit "kmeas: write_frame and share_frame ...",
  2026-12-22 05:06 to 05:43, `make test` 2187 s): exit 0; SIGNOFF PASS for the drawn blocks,
  SIGNOFF OPEN for the converter; every figure in its values table equal to the tenth run's
  (the refactor changed no deck; `signoff sim` of model and efcoef at tt before it, 2026-12-22
  05:02..05:05, had given the same).

## Wall times [B-4]

- `make sim CORNER=tt` (benches/adc.py, 65 frames): 2524 s inside the first full run (eight
  jobs and two more simulations on eight cores) and 2605 s inside the second (with the
  amplifier's final first cut, alone for its last 25 minutes); ten frames with the first
  amplifier alone took 240 s at reltol 3e-4. It is the long pole of CI: the whole run can
  take no less than this one bench.
- One calib corner (benches/calib.py, 108 frames): 919..973 s inside the full run; 237 s with
  the ideal stand-in amplifier and 419 s with the first transistor amplifier on a free core.
- The whole CI run: the first full `make test` took 42.5 minutes on 8 cores with other load
  beside it, the second 43.9 minutes; `.ci/run` on a fresh clone with an empty HOME (commit
  "Pending rows from the second full run", 2026-12-20 22:14 to 22:58) took 2464 s, 41.1 minutes,
  and ended SIGNOFF OPEN with exit 0. At 44 minutes the run sits at the 45-minute budget of review B-4: the adc bench
  must get faster before more benches are added (fewer devices in the CDAC's logic, or a
  shorter first settling).
- Levers for CI found in this issue (each checked against the slower setting on the same
  deck): the controller's clock as a digital source (benches/lib/mgs.py, clock_source) instead of
  an analog pulse through a bridge: the 2 us start-up hold of the adc bench fell from 161 s to
  29 s of analysis (9858 against 2134 time points, the same deck stopped at 2 us, tt,
  2026-12-21 07:20), and 11 conversions from 600 s to 414 s with the same codes (power 269.0
  against 266.2 uW: the coarser steps integrate the current spikes differently); reltol 3e-4 in
  the k benches (calib at tt: every k within 2e-4 of the run at 1e-4, 663 s against 958 s); the
  resamp deck's step ceiling 100 ps instead of 25 ps (ss_hot on the extraction: every figure to
  0.05% of its value or 0.03 mV, 231 s against 687 s). Tried and dropped on the converter deck: ngspice's trtol kept at 7 (`set xtrtol=7`; with
  the controller's XSPICE device ngspice lowers it to 1 for the whole circuit): 1.4x faster
  (the search's first seven frames at tt in 188 s against 262 s, the same decisions), but at
  ss_hot the top plates after the zero-find sat 1.2 mV (0.5 LSB) from the trtol-1 run, and
  the search ended three codes off (scratch decks of the calib bench, 2026-12-21 12:00..12:20).
  Where the converter's frame goes (ngspice's rusage, the same scratch decks at tt): a frame of
  the converter deck takes ~780 time points and ~3000 Newton iterations (the zero-find and
  conversion frames), a k frame of benches/lib/kmeas.py ~280 and ~990, at the same cost an
  iteration; the start-up hold ~120 points a frame's time. The converter's controller changes
  some output at almost every half cycle (the comparator's clock, the bit lines), and each edge
  restarts the step control.
  Also tried and dropped on the converter deck
  (11 conversions, tt): the controller's output edges at 100 ps instead of 20 ps (no faster, one
  code changed), method=gear (28637 time points against 22075, slower), trtol 20 (the same
  22075 points: the frame's time points are set by the controller's edges and the comparator,
  not by the truncation error). The whole converter costs ~30 s of one core a frame, k frames
  ~6 s: the SAR's bit cycles (comparator and CDAC) are five sixths of it.
- The second clean-clone CI run (2026-12-21 08:32 to 09:14) took 2508 s, 41.8 minutes, with a
  helper's OpenROAD runs (up to 3 cores) and one 35-minute simulation beside it on the 8 cores.
  Its jobs' wall times add up to 327 minutes (adc 113, calib 83, resamp_startup 41, resamp 36,
  resamp_offset 18, kspread 17, efcoef 13, the rest 6); on a machine shared by about 11
  processes that is an upper bound of the core minutes, about 240 when the 8 cores are its own
  (adc 22..24 minutes a corner under that load, 12..14 alone). The three long benches (adc,
  calib, resamp_startup) set the run's end.
- The fourth clean-clone CI run (2026-12-21 09:56 to 10:31) took 2099 s, 35.0 minutes, on 8 cores
  with five simulations of the next issue's search beside it at the lowest priority (nice 15):
  the drawn blocks first (about three minutes), then the converter's run.
- The trim search on transistors (benches/calib.py: the whole converter with the controller in
  d_cosim, 64 conversions after the 2 us hold, then k at the searched code and its neighbours)
  is the longest job there is: at tt it had not finished after 60 minutes of wall time (40 CPU
  minutes) on a machine shared with a CI run and other simulations (2026-12-21, before the A
  frames were made silent). The search's frames are cheaper than conversions (no SAR in the A
  and B frames) but each still costs about 25 s of one core. Five corners in CI are about 150
  core minutes on top of the ~240 that the rest of the converter's benches take, the trim bench
  (16 codes, 55), the model (40 runs, ~25) and the flow (~20): about 390 core minutes, over what
  8 cores give in 45 minutes. Open: a cheaper whole-converter frame (fewer devices toggling in the
  CDAC's logic, the comparator's regeneration steps), or the search's votes with fewer frames.
- The fifth clean-clone CI run (2026-12-21 12:28 to 13:40) took 72 minutes with other load on
  the machine (a helper's OpenROAD runs, up to 3 threads, and scratch simulations). Its jobs'
  wall times add up to 513 minutes: calib (the search, five corners) 165, adc 85, the k table
  (then its own bench, trim) 81, model 62 (40 runs), resamp_startup 36, resamp 24, kspread 21,
  resamp_offset 13, efcoef 13, the flow 7, the rest 6. At about 1.3 job-minutes a core-minute
  under that load, some 400 core minutes: more than 8 cores give in 45 minutes. The search is
  the new cost (64 frames of the whole converter at each corner, about 26 s a frame there);
  the k table now runs beside it inside calib (no window of its own), which takes the k
  measurements off the run's tail. Open [B-4]: the run does not fit 45 minutes on 8 cores;
  the levers left are a cheaper whole-converter frame (the controller's edges restart the step
  control at almost every half cycle, above) and fewer k frames a code.
- The sixth clean-clone CI run (2026-12-21 13:37 to 14:54) took 77 minutes (`make test` 4623 s)
  with up to four more simulations beside it on the 8 cores (`make model`, `make long` with
  two draws a corner, and from 14:22 the two runs of review L-4). Its jobs' wall times add up to
  557 minutes: calib 192 (the search with the k table beside it, two processes a job), adc 109,
  model 92, resamp_startup 46, resamp 37, kspread 25, resamp_offset 23, efcoef 13, the flow 13,
  the rest 8. The 45-minute bar is not met (open, review B-4 and F-2). Job-minutes are the sum
  of each job's wall time, read from its log files; under load they are an upper bound of its
  core minutes (calib's jobs run two processes each for the first third of their time). No CPU
  time was read from the runs: the core minutes stated are estimates from the job-minutes.
- The seventh and eighth clean-clone CI runs (2026-12-22) took 1407 s (23.5 minutes, with up to
  four scratch simulations of the next change beside it) and 2005 s (33.4 minutes, with no
  other simulation of this project beside it; why it took longer was not found): within the
  45-minute bar on this machine, whose cores ran the same benches about 2.5 times faster than
  on 2026-12-21 (calib 688..736 s a corner in the seventh run against about 33 minutes). The eighth run's jobs' wall times add up to 211 minutes (calib 81, model 47, adc 33,
  resamp_startup 11, resamp 10, efcoef 8, kspread 8, resamp_offset 5, the flow 5, the rest 3)
  and its faults' to 13; calib's jobs run two ngspice processes each for most of their time.
  No CPU time was read: the core minutes stated are estimates from the job-minutes.
- The ninth clean-clone CI run (2026-12-22 03:29 to 04:13) took 2610 s, 43.5 minutes, with no
  other simulation beside it: within the 45-minute bar, over the 30-minute aim. Its CPU time,
  read with the shell's `times` around `.ci/run`: 291.8 minutes user and 4.7 minutes system,
  about 297 core-minutes. Its jobs' wall times add up to 280 minutes (calib 103, model 69, adc
  40, efcoef 21, kspread 12, resamp_startup 11, resamp 10, resamp_offset 6, the flow 5, the
  rest 2) and its faults took 450 s. Against the eighth run: the k table's groups are eight
  frames where they were six (the in-band reading), efcoef reads the calibration path and the
  two paths as well, and the model's core deck has four more frames. On a machine with fewer
  cores the wall time grows about as 297 core-minutes over the cores given, with calib's five
  corners (12..17 minutes each, two processes) as the floor.
- The tenth clean-clone CI run (2026-12-22 04:24 to 04:58, the same benches as the ninth, no
  other simulation beside it) took 1999 s, 33.3 minutes; its CPU time read the same way: 217.9
  minutes user and 4.0 minutes system, about 222 core-minutes. Two runs of the same benches on
  this machine thus took 33 and 44 minutes (222 and 297 core-minutes): the machine's own speed
  varies by about a third, so the 45-minute bar holds with little margin.
- The eleventh clean-clone CI run (2026-12-22 05:06 to 05:43, no other simulation beside it)
  took 2187 s, 36.5 minutes: 233.2 minutes user and 4.3 minutes system, about 238 core-minutes.
