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
  (efcoef reads them from an AC run at the operating point).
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

## Decisions that change the plan

- **The comparator's outputs return to zero** (both low while clk is low); the plan's output SR
  latch is left out, so that "both low" at the controller's read is an unresolved decision,
  which the controller counts (architecture section 3).

- **mgs_cdac has no `cal` port.** Calibration mode is the controller holding smp low (no
  sampling, drivers on) while b holds the mid code during the top reset; the CDAC needs no port
  for it. Ports: vdd vss vrefp vrefn vcm vinp vinn vgp vgn topp topn smp rst_top b7..b0 s1p s1n
  s2p s2n f1 f2.
- **The fine units.** f1 moves the P dummy from vrefn to vrefp (+1/2 LSB); f2 moves the N dummy
  from vrefp to vcm (+1/4 LSB); both dummies sample the input, so the transfer is symmetric with
  f1 = f2 = 0, and {b, f1, f2} reads as one 10-bit number (issue 4, case 4).
- **The step array has three levels a half** (vrefp, vcm, vrefn), so the search can step a half
  from one reference to the other: S = 20 LSB with the planned 2 x 20 Cu (issue 4, case 1).
- **chg opens at c15 rise**, half a cycle before the amplifier reset at c15 fall (issue 4,
  case 2); the trim lines change at c15 fall (above).
- **The controller's s[3:0] and f[1:0] map to the core as** s0 = s1p, s1 = s1n, s2 = s2p,
  s3 = s2n, f[1] = f1, f[0] = f2 (benches/adc.py); all are 0 until the search exists.
- **Trim window.** With 15 units of 1 Cu, steps of at most 1% and a span of at least 14% of the
  target gain need the active Cin at mid trim, Cin_mid = Gt*Cf*(1 + 1/(beta*A)), between 100
  and 107 Cu: a step is 1/Cin_mid of the target when the trim is centred, and the span 15 steps.
  With Cf = 10 Cu the first cut sets Cef = 62 Cu (so Gt = Ctot/Cef lands Cin_mid near 103) and
  the fixed Cin at 96 Cu (issue 4, case 5); calib prints the steps and the span at every corner.

## Runs

(filled from the runs named below)

## Wall times [B-4]

(filled from the runs named below)
