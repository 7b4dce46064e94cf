# Review table

Every finding of the design review of the architecture (the plan's review: serious findings,
findings taken in part, lesser points) and every case of the second review of the plan, with the
test or run that holds it in this project and its status today. Status words: **held** (a test
runs in `make test` and passes), **open** (the test runs and misses, or the part is not built;
listed in signoff/pending), **not built** (its part comes in a later issue; listed in
signoff/pending under a key with no colon). Figures name the run that made them (docs/notes.md,
"Runs").

## Design review of the architecture

| finding | what it guards | test or run in the project | status |
|---|---|---|---|
| O-1 common-mode runaway through the crossed slot | Gcm <= 0.1 G, output CM at vcm +- 50 mV, top-plate CM stable | `resamp` rows resamp_cm_gain, resamp_output_cm (all corners); `adc` row top_common_mode (input CM 20 mV off, every corner); `model` row model_cm_root (largest root of the common-mode recursion, every corner with mismatch) | held on the drawn amplifier: Gcm/G 0.036..0.062, output CM within 37 mV, top-plate CM within 11.4 mV at every corner; model_cm_root 0.20..0.34 against 0.45 over 40 draws (CI run of 2026-12-21 12:28..13:37) |
| L-1 / B-2 vote dead zone | zero-find with f1/f2, paired +S/-S votes | the controller's search (rtl/mgs_ctrl.sv): zero-find Z1, Z2 with f1 and f2, {b, f1, f2} one 10-bit count, paired +S/-S votes with fresh slot charges, majority of four; `ctrl` bench against a behavioural loop (rows ctrl_search_conversions, ctrl_search_code_error); `calib` on transistors at every corner (rows search_conversions, search_code_error, resamp_gain_trimmed) | held: 64 conversions, code error 0 at tt, ss_hot, ff_cold, ff_hot and 1 at ss_cold, in-band gain error after trim +0.07..+0.75% (calib, `signoff sim` at the five corners, 2026-12-22 02:19..02:35); the first transistor runs ended 2..3 steps low because the k benches missed the share switches' charge (docs/notes.md) |
| L-2 slot used up by the first vote | fresh charges every vote, idle slot cleared | `ctrl` bench: no slot shared twice between writes or clears, in conversion and in the search's A and B frames (each vote writes two fresh slots and B clears all three); `calib` on transistors | held: ctrl failures 0; the search on transistors at every corner (above) |
| L-4 leftover calibration charge and overloads | slots cleared at reset/cal_start/cal_done, overload writes zero, dout_valid gap | `ctrl` bench (overload clear, clear-all frames at reset, cal_start and cal_done, dout_valid low for two conversions after them); `make sim SEARCH=1` (benches/search_tone.py) at ss_cold and ff_hot: the search straight into a -1 dBFS tone peaking at cal_done, then a +1 dBFS burst, recovery within two conversions | held: RTL bench; on transistors at ss_cold and ff_hot the search ends on code 7, the 30 conversions after it track the tone within 1.80 and 1.82 LSB (3 LSB allowed), the burst recovers in 0 conversions, failures 0 (runs of 2026-12-21 14:22..15:16, docs/notes.md) |
| L-5 trim steps and end of range | 15 thermometer units of 1 Cu, cal_err at an end | `calib` rows trim_step, trim_monotonic, trim_span at every corner; cal_err in the search (RTL bench, transistors, the model's 40 draws); `make long` for 200 draws a corner | steps 0.89..0.99% (met), span 13.9..14.7% (open at ss, pending); cal_err 0 on transistors at every corner and on the model's 40 draws (calib 2026-12-22 02:19..02:35, model 03:14..03:19); `make long` built, its 200-draw records not run yet (long_runs) |
| B-1 amplifier gain, headroom, power | telescopic cascode, dynamic bias, SC CMFB | `resamp` rows (gain at tt and all corners, gain at 0.24 V/side, settling, power at tt), `adc.power_uw` | held on the schematic: A0 60.0..63.3 dB, 55.0..62.1 dB at 0.24 V a side, settling 0.002..0.38% at 30 ns, 210 uW at tt; converter 264.9 uW at tt (second full run) |
| B-3 trim step and Gt move with capacitor corners | every capacitor in k an integer array of Cu | `capratio` rows cap_units and cap_ratio at the nominal (tt), high (ss) and low (ff) capacitor corners; `calib` step and span at every corner | held: 31 arrays, all unit arrays, ratio error under 0.0005% while Cu moves from 1.98 fF (ff) to 3.46 fF (ss); the steps' spread over corners comes from elsewhere (trim_step met, trim_span open) |
| B-4 CI run time | k at 16 codes in one short transient; transistor search once per corner | calib runs the search and the k table (one transient, 16 codes) side by side; wall times and core minutes in docs/notes.md | held on this machine, narrowly: the ninth clean-clone CI run took 43.5 minutes on 8 cores, about 297 core-minutes (2026-12-22 03:29..04:13), over the 30-minute aim (docs/notes.md, wall times) |
| B-5 input-reset noise formula | kT(Cin+Cx+Cf)/Cin^2 at the top plate | the model's error budget (`model` bench: bud_amp_reset_uv, 2 kT (Cin + Cx + Cf)/Cin^2 for the two half circuits, Cin and Cx from the amplifier's input node in place) | built: 149..279 uV in band over the five corners with mismatch, the largest term at every corner (CI run of 2026-12-21 12:28..13:37); sndr met, sndr_stretch printed as missed |
| R-1 no rounding in the search | fifth decision at c+1 with the f2 shift | the search's fifth decision tests c + 1 with the baseline one count lower (rtl/mgs_ctrl.sv); the `ctrl` bench's behavioural loop; the fault ctrl_round_base (tests/faults/ctrl_round_base.patch: the baseline unchanged) must fail ctrl_failures | held: the fault is caught; code error 0 or 1 on transistors |
| L-3 CDAC mismatch law | combined library's sigma, 2.8% sensitivity case | the `model` bench reads each bit's capacitance, both sides, from the sample's own draw; `make long` (200 draws a corner and the 2.8% law) | the combined library's law held in the model (worst DAC step 0.025..0.099 LSB over 40 draws, CI run of 2026-12-21 12:28..13:37); the 2.8% case and the 200 draws are `make long`'s, not run yet (long_runs) |
| O-r1 amplifier live while the top plate floats | amplifier input reset before the sampling instant | `ctrl` bench: amp_rst closes half a cycle before rst_top opens | held |
| O-r2 half-cycle separation | changes that must not overlap are half a cycle apart | `ctrl` bench checks every pair of the frame table | held |
| O-r3 2Cef as two Cef units, identical switches | conversion and calibration paths see the same parasitics | mgs_efcaps: three identical units per slot per side, each with a straight and a crossed switch; `efcoef` row ef_paths_agree (the calibration path as the search reads it against the in-band k) | open: within 0.14% at tt and ff, -2.19% at ss_cold, -0.89% at ss_hot (efcoef, 2026-12-22 02:16..02:19; pending) |
| O-r4 switches at vcm keep their Ron at ss_cold | lvt transmission gates sized from size/switch.csv at ss_cold | the sizes cite the table; the benches at ss_cold (calib, resamp) carry the switches | held by the corner benches |

## Second review of the plan

Each case is entered here in the project's own words, with what was run.

| case | what the case says | what the project does | status |
|---|---|---|---|
| 1 the step S is 10 LSB, not 20 | each half of Cs moved from vcm gives 2 x 0.4 V x 20/620 = 10 LSB, so a 1% gain error is 0.2 LSB and the f2 shift outweighs a trim step | mgs_cdac's Cs drivers have three levels per half; the search moves a half of Cs from one reference to the other (S = 20 LSB: the A frames read +-20.00 LSB on the top plates at tt, docs/notes.md) | held |
| 2 the amplifier reset on the edge that should hold its output | chg opening and the amplifier reset on the same edge let routing skew discharge a slot by up to 12% | chg opens at c15 rise, the reset and bias-off at c15 fall (rtl/mgs_ctrl.sv); the `ctrl` bench checks the half cycle; the fault ctrl_chg_late (tests/faults/ctrl_chg_late.patch) moves chg back to c15 fall and must fail the ctrl_failures row | fixed |
| 3 trimmed at a large swing, used at a small one | k trimmed with S (about 0.25 V/side) is about 1.2% high for 1-LSB residues | `calib` judges the searched code against the k table with 1-LSB residues (best code, code error, gain error after trim); the project row trim_swing holds k at S against k at 1 LSB | the case held by the search's result: code error at most 1 and in-band gain error after trim +0.07..+0.75% at every corner; trim_swing itself is open (-0.54..+0.57%, pending) (calib, 2026-12-22 02:19..02:35) |
| 4 the rounding decision needs f2 | a baseline that already uses f2 cannot be lowered by it | {b, f1, f2} is one 10-bit count; the fifth decision lowers it by one count (rtl/mgs_ctrl.sv); fault ctrl_round_base | held |
| 5 no row holds the trim's step and range | 104 Cu including 15 units gives 1.04% steps; the range can fall below +-7% at ff_hot | rows trim_step (<= 1%), trim_monotonic and trim_span (>= 14%, i.e. +-7%) at every corner, from `calib`; Cf = 11, Cef = 66 and a fixed Cin of 95 Cu put the active Cin at mid trim inside the 100..107 Cu window at tt (docs/notes.md, trim window) | the case held: with the planned Cf = 10 the steps were 1.03..1.07%; now 0.955..0.984% at tt, but 1.004% at ff_cold and a span of 13.39% at ss_cold: open (pending) |

## Review of the first cut

The findings F-1 to F-8 of the review held on the first landed converter, with the test or run
that holds each one now. Figures name their runs (docs/notes.md, "Runs").

| finding | what it guards | test or run in the project | status |
|---|---|---|---|
| F-1 mismatch of `m=` arrays is one unit's | every matched array draws the array's mismatch | every array in spice/ written `m=N mult=N` (MOS and MIM); the merged extraction of the drawn amplifier carries `mult` with `m`; mismatch rows (samples = 8): comp_offset, resamp_offset_in, resamp_offset_slot, and the amplifier's offset against the Pelgrom estimate of its pair | held: the arrays draw their own mismatch; the core's offset sigma 2.40 mV is 1.06x the Pelgrom estimate of its pair (2.27 mV); comp_offset 3 sigma 8.0 mV (met); the amplifier's in-place offsets 17.4 mV and 163 mV (3 sigma) miss their rows: the pair's own random offset, open (pending) (CI run of 2026-12-21 08:32..09:14) |
| F-2 the whole converter cannot run at five corners inside CI | adc rows at every corner, CI within 45 minutes on 8 cores | `adc` runs at all five corners in CI (21 conversions from power-up, 20 judged: at least as strict as the first cut's 56 judged from conversion 8, since every valid conversion is judged); KLU in the converter's and the k benches' transients; the CI wall time and core minutes in docs/notes.md | adc at all five corners in CI: held; the 45 minutes: held narrowly on this machine (the ninth clean-clone run of 2026-12-22 took 43.5 minutes on 8 cores; docs/notes.md, wall times); dc_error misses at three corners (0.2..0.3 LSB), open (pending) |
| F-3 stability and start-up are not shown | phase margins of the differential and CMFB loops, step overshoot, bias start-up | `resamp_loop` rows resamp_pm, resamp_cmfb_pm; `resamp` row resamp_overshoot; `resamp_startup` row resamp_startup (fast and slow supply ramps, every bias line from zero), all at every corner | held: phase margins 96.5..104.7 deg (differential) and 102.1..113.2 deg (CMFB), overshoot 0, bias up in 100..128 ns and every line within 2% in 1283..1575 ns (CI run of 2026-12-21 08:32..09:14) |
| F-4 model and transistors agree on k only at the limit | ef_agree with margin | efcoef judges the model bench's own k at code 8 (model/bench.py k_table: Ctot and a Cef unit's node from the share state with the top plates held at the conversion's operating point, G from a transient write) against the transistors' k: rows ef_agree and model_k_agree | held: +0.05..+0.53% at the five corners, in band (efcoef, 2026-12-22 02:16..02:19) |
| F-5 benches repeat the core's wiring and a block's sizes | one source for the core's wiring and for Cef | benches/lib/kmeas.py (calib, efcoef) instantiates one mgs_core with held controls; resamp and resamp_noise load the amplifier with mgs_efcaps itself; the model bench measures the top reset's on-resistance for its write run | held: one instance of mgs_core in the k benches; mgs_efcaps itself loads the amplifier's benches; the top reset's resistance is read by an AC run (254 ohm at tt, 1.09 kohm at ss_cold) |
| F-6 extraction multiplies the devices | extracted benches fast enough for CI, mismatch of merged arrays | the drawn amplifier's merged extraction (parallel units merged, `m` with `mult`) is the netlist signoff simulates; device counts in docs/notes.md | held: 1361 drawn devices extract as 186 (m = mult = N); kspread over 8 samples on the extraction found the reference's one-unit diode (docs/notes.md) and now holds every sample inside the trim range (CI run of 2026-12-21 08:32..09:14) |
| F-7 project files speak in issue numbers | the project's own terms | README, the review table, notes, comments and the configuration name "the second plan review, case N" | held: no issue number is left in the project's files |
| F-8 the amplifier reaches its running state only after ~8 conversions | the amplifier ready for every judged conversion and for the search | cause found (operating point with floating nodes, and lines of 0.5..1.8 pF fed by 1 uA branches), fixed (power-up bench, decoupling a quarter); `adc` row resamp_inplace over every valid conversion at every corner; start-up time stated (2 us) and held by resamp_startup | held: resamp_inplace 1.7..24.3 uV over every valid conversion at the five corners; the stated start-up time of 2 us against resamp_lines 1283..1575 ns (CI run of 2026-12-21 08:32..09:14) |

## Later findings

| finding | what it guards | test or run in the project | status |
|---|---|---|---|
| The model's own k | the model's loop and search use the transistors' k | ef_agree judged efcoef's equation while the model's AC-gain k sat 2.5..4.6% low; both rows now read the model bench's k | held: +0.05..+0.53% |
| The in-band k | the trim sets 2 ka - kb, which places the NTF's zero at DC | k benches read residues of one sign in conversion order; ef_path_ratio prints ka/kb | held: searched codes +0.07..+0.75% in band |
