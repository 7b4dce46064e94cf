# managedgainsar: datasheet

A 10 MS/s second-order error-feedback (EF) noise-shaping SAR ADC for one I/Q baseband channel of a
low-IF receiver, on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C). An 8-bit SAR quantiser whose
residue is amplified and fed back through switched capacitors, so that the noise transfer
function is NTF(z) = 1 - k (2 z^-1 - z^-2), (1 - z^-1)^2 when the in-band EF coefficient k is 1; a
4-bit thermometer trim of the residue amplifier's gain, set by a foreground search at start-up,
brings k to 1. Target: SNDR >= 62 dB in 625 kHz (OSR 8) for a -1 dBFS tone, 1.6 Vpp differential
full scale. The output is the SAR code itself, one per conversion; no digital correction.

Every figure names its run (docs/notes.md, "Runs"). "CI" below is the clean-clone CI run named in
each section; "extracted" means the comparator and the residue amplifier simulated from their
drawn layout.

## Pins

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.7 to 1.9 V) |
| vrefp, vrefn, vcm | reference | 1.3 V, 0.5 V, 0.9 V from the system: full scale 2 (vrefp - vrefn) = 1.6 Vpp differential |
| vinp, vinn | in | differential input about vcm (the input common mode may sit 20 mV off vcm: O-1) |
| clk | in | 160 MHz; 16 cycles c0..c15 are one conversion (100 ns) |
| rst_n | in | asynchronous reset, released through a two-flop synchroniser; hold it low for the start-up time after power-up |
| cal_start | in | one-cycle pulse: run the trim search (accepted no earlier than 2 us after reset) |
| tc_code[3:0] | in | the trim code used until a search has ended (read at posedge c15) |
| dout[7:0], dout_valid | out | the code of each conversion, updated at posedge c9 of its frame; dout_valid is low for the first two conversions after reset, cal_start and cal_done |
| cal_done, cal_err | out | the search has ended; it ended at an end of the trim range pointing outward |

## The frame (100 ns, architecture section 3 as built)

| edge | what happens |
|---|---|
| c0 rise | sampling instant: the top plates float |
| c0 fall | the slots of the two previous conversions share onto the top plates (2Cef r(n-1) straight, Cef r(n-2) crossed); the MSB trial |
| c1..c8 | eight bit cycles, the comparator clocked in the first half of each |
| c9 | the share opens; the amplifier's bias on, its input reset opens at c9 fall |
| c10 rise | top plates reset to vcm: the residue moves into the amplifier's feedback capacitor, which writes this conversion's slot; the input is tracked (37.5 ns) |
| c15 rise / fall | the slot opens; the amplifier resets and its bias goes off; the trim lines may change |

A conversion that ends at code 0 or 255 writes zero into its slot (overload clear), so an overload
never enters the loop.

## Start-up and trim

- Start-up: hold rst_n low for 2 us after the supply is up. The amplifier's bias reference is up
  in 100..128 ns and every bias line within 2% of its operating point in 1283..1575 ns at the five
  corners (rows resamp_startup and resamp_lines, extracted; the clean-clone CI run of 2026-12-21 12:28..13:37 (commit "The conversion's k with the share switches' charge ...")).
- The search (architecture section 5, as built in rtl/mgs_ctrl.sv): a zero-find of the
  comparator's baseline, then five decisions, each a majority of four votes of three conversions
  (+S and -S written into fresh slots, then compared against a CDAC-scaled level), binary search
  and a rounding decision: 64 conversions (6.4 us) from cal_start's clear-all frame to the one
  after cal_done. cal_err is raised when the best code lies outside the range.
- From the search straight into conversions (review L-4, `make sim SEARCH=1` on the drawn core,
  2026-12-21 14:22..15:16): at ss_cold and ff_hot the 30 conversions after cal_done track a
  -1 dBFS tone within 1.8 LSB, and a +1 dBFS burst of three conversions leaves no error behind
  (recovered at once; two conversions allowed). dout_valid is low for the clear-all frame after
  cal_done and the conversion after it.

The search on transistors (calib bench: the whole converter with the controller in d_cosim and
the drawn comparator and amplifier; `signoff sim ... calib` at the five corners, 2026-12-22
02:19..02:35):

| corner | searched code | best code | code error | conversions | cal_err | gain error after trim |
|---|---|---|---|---|---|---|
| tt | 6 | 6 | 0 | 64 | 0 | +0.10 % |
| ss_cold | 7 | 6 | 1 | 64 | 0 | +0.75 % |
| ss_hot | 7 | 7 | 0 | 64 | 0 | +0.11 % |
| ff_cold | 6 | 6 | 0 | 64 | 0 | +0.35 % |
| ff_hot | 7 | 7 | 0 | 64 | 0 | +0.07 % |

The gain error is that of the in-band EF coefficient k = 2 ka - kb, which sets the NTF's zero at
DC (ka, kb: the straight and crossed paths' coefficients), read on transistors with 1-LSB
residues of one sign in the conversion's order (the k table that the calib bench runs beside
the search); "best" is the code whose k is nearest 1 there. k carries everything the conversion
does: the share switches' channel charge j (1.1 % at ss_cold, 1.3 % at ss_hot, 1.9 % at tt,
2.0 % at ff: the residue the amplifier reads is (1 + j) times the one the comparator decided
on) and, at ss, the previous conversion's amplifier reset seen on the sampled top plates
(docs/notes.md). The search reads the calibration path, (ka_c + kb)/2 with the step S, which
sits 2.2 % below the in-band k at ss_cold and 0.9 % at ss_hot (within 0.14 % at tt and ff:
ef_paths_agree, open); it still ends within one step of the in-band best code at every corner.
Trim steps 0.89..0.99 % over the corners, the span 13.9..14.7 % (the ss corners below the 14 %
row: signoff/pending).

## Gains and offsets before and after trim

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| EF gain error before trim, k(8) - 1 | +2.04 % | +1.67 % | +1.05 % | +2.31 % | +1.03 % | calib |
| EF gain error after trim | +0.10 % | +0.75 % | +0.11 % | +0.35 % | +0.07 % | calib |
| k at trim code 0 and 15 (nominal) | 0.943, 1.088 | 0.943, 1.082 | 0.936, 1.076 | 0.945, 1.091 | 0.934, 1.077 | calib (k table) |
| amplifier gain G in place, code 8 | 9.37 | 9.14 | 9.16 | 9.53 | 9.43 | calib (k table) |
| straight over crossed path, ka/kb - 1 | -0.21 % | +2.58 % | +1.11 % | -0.24 % | -0.30 % | efcoef |

k is the in-band coefficient throughout (calib: `signoff sim` at the five corners, 2026-12-22
02:19..02:35; efcoef: 02:16..02:19). With mismatch (kspread on the extraction, 8 samples a
corner, `signoff sim` at the five corners, 2026-12-22 03:19..03:27; CI runs tt): at tt k(0) - 1
from -6.59 to -5.20 % and k(15) - 1 from +7.50 to +9.27 %; over all 40 samples k(0) - 1 is at
most -4.99 % and k(15) - 1 at least +2.12 %, so k = 1 is inside the trim range on every sample.
At ss_cold four dies of eight have a trim span of only 7.2..11.4 % (13.2..15.4 % elsewhere; on
the narrowest the amplifier sits off its operating point: open, kspread_corners on
signoff/pending). The model's search on 40 draws (8 a corner) leaves -1.09..+0.74 % (model
bench, below).

Offsets at tt: the comparator's input offset has a sigma of 4.9 mV over 30 mismatch samples of
its schematic (3 sigma 14.7 mV, beyond the 12 mV that the comp_offset row's budget allots the
comparator; the run that gave it is not recorded in docs/notes.md); the CI runs' 8 samples of the
extracted comparator read -6.6..+8.0 mV (3 sigma 8.0 mV: eight samples read sigma low). The
amplifier's offset referred to the top plates -17.4..+13.9 mV over the CI runs' 8 samples (3 sigma
17.4 mV against a 12 mV budget: open) and at its slot 3 sigma 163 mV (open). The EF loop's error
feedback cancels a static offset of the slot only to first order; the converter's mean code
error at a DC input is 0.05..0.30 LSB over the corners (adc, CI; the 0.1 LSB row is open,
signoff/pending). The input's no-overload range: a conversion that ends at
code 0 or 255 writes zero into its slot (overload clear), so an input beyond full scale clips
without entering the loop; the +1 dBFS burst of review L-4 is `make sim SEARCH=1`.

## SNDR and SFDR by corner

From the model (model bench: its own short simulations of the blocks at each corner and mismatch
sample, the extracted comparator and amplifier; -1 dBFS tone at 148.9 kHz, 625 kHz band, after
the model's trim search; 8 samples a corner; `signoff sim ... model` at the five corners,
2026-12-22 03:14..03:19):

| corner | SNDR min..max | SFDR min..max | trimmed code (8 draws) | k - 1 after trim |
|---|---|---|---|---|
| tt | 65.9..67.3 dB | 74.8..81.1 dB | 5..7 | -1.00..+0.74 % |
| ss_cold | 68.0..69.2 dB | 74.9..82.0 dB | 4..9 | -0.67..+0.63 % |
| ss_hot | 66.5..68.0 dB | 75.1..81.3 dB | 5..9 | -1.09..+0.68 % |
| ff_cold | 64.9..66.5 dB | 73.8..80.6 dB | 5..7 | -0.64..+0.59 % |
| ff_hot | 63.1..64.9 dB | 73.5..78.2 dB | 6..8 | -1.08..+0.09 % |

The sndr row (>= 62 dB at the worst corner with mismatch) is met with 1.1 dB to spare at ff_hot;
the stretch rows are printed: SNDR >= 68 dB is reached on 7 draws of 40 (all at ss_cold), SFDR
>= 75 dB on 33 of 40. The model's search ends within one code of its own best
code on every draw, with no cal_err.

## Error budget

In-band noise referred to the input, uV rms (model bench, ranges over the 8 samples; the runs of
the table above):

| term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sampling kT/C | 52.6 | 39.9 | 49.6 | 54.5 | 67.7 |
| amplifier (its .noise) | 62.8..65.4 | 53.2..64.3 | 63.4..69.8 | 63.9..65.7 | 83.3..85.5 |
| amplifier input reset, 2 kT (Cin + Cx + Cf)/Cin^2 [B-5] | 204..206 | 149..150 | 185..186 | 223..226 | 276..279 |
| slot kT/C | 20.9 | 16.0 | 19.9 | 21.4 | 26.5 |
| comparator | 18.2 | 17.7 | 17.9 | 18.7 | 18.8 |
| quantisation (shaped, after trim) | 38.9..47.4 | 40.2..46.5 | 38.3..46.9 | 40.5..46.6 | 38.5..44.0 |
| total | 226..227 | 170..174 | 208..210 | 244..247 | 301..303 |

The amplifier's input reset dominates at every corner; the drawn amplifier's input node carries
167 fF beside Cin and Cf (docs/notes.md, sndr_stretch). The model's in-band k is
G Cq/Ctot (1 + j) for each path plus the previous conversion's amplifier reset seen on the
sampled top plates, which acts on r(n-1) alone (+1.4 % of k at ss_cold, +0.6 % at ss_hot, under
0.03 % at tt and ff, nominal draw); G is the amplifier's gain as a transient write leaves it on
the slot: its AC gain in place times the write's factor, which carries the write switch's
channel charge as the slot opens and the settling left then (+2.7 % at tt, -0.01 % at ss_cold,
+0.4 % at ss_hot, +4.9 % at ff_cold, +4.4 % at ff_hot). At trim code 8 it agrees with the
transistors' in-band k within +0.05..+0.53 % over the corners (ef_agree and model_k_agree,
efcoef, 2026-12-22 02:16..02:19). The model's vote reads the in-band k itself, not the
calibration path at S that the transistors' search reads.

## Power by block

| block | power | run |
|---|---|---|
| the converter (analog blocks, CDAC drivers, reference charge) at tt, 1.8 V, 27 C | 303.9 uW (243.6..358.4 over the corners) | CI (adc) |
| of which the residue amplifier | 239.0 uW (row 220 uW: open) | CI (resamp) |
| the controller at 160 MHz, tt, the flow's default activity | 3.81 mW | benches/ctrl_flow.py, 2026-12-21 13:19 |

The specification's power row (500 uW, analog, on transistors) is met; the controller's power is
reported from the flow as the specification asks. At 160 MHz it is over ten times the analog power; the flow's default switching activity overstates a controller whose SAR register
toggles a few times a frame.

## Area

| block | area | source |
|---|---|---|
| mgs_comp (drawn) | 171 um^2 (10.7 x 16.0 um) | layout/core.py, signoff/mgs_comp.toml |
| mgs_resamp (drawn) | 15 926 um^2 (143.2 x 111.2 um) | layout/core.py, signoff/mgs_resamp.toml |
| mgs_ctrl (placed and routed, sky130hd) | 25 122 um^2 die, 12 110 um^2 of cells | benches/ctrl_flow.py, 2026-12-21 13:19 |
| mgs_cdac, mgs_efcaps, mgs_bootsw | not drawn | their MIM arrays hold 592 units (CDAC and Cs) and 1242 units (the slots) of 1 x 1 um |

## Curves

![model spectrum](model_spectrum.png) ![NTF](model_ntf.png)

![k against trim code](trim_k.png) ![SNDR against amplitude](model_sndr_amplitude.png)

![comparator layout](layout_mgs_comp.png) ![amplifier layout](layout_mgs_resamp.png)

Spectrum, NTF and SNDR against amplitude: `make model` at tt (model/plots.py on the blocks'
schematics, seed 1, 2026-12-22 03:29); k against trim code: the in-band k table of `signoff sim
... calib` at tt (2026-12-22 02:19..02:35, extracted core), drawn by model/plots.py (TRIM_CSV);
layouts: layout/plot.py.

## Limits not met

signoff/pending lists every row not met, with its best figure and the attempts made; at the
time of this datasheet: the trim span at the slow corners (13.9 %, 14.0 % against 14 %), the
gain change at the search's step (trim_swing, at ss_cold and ff_cold), the amplifier's settling
into the slot at the slow corners, its power (239 uW against 220 uW) and its offsets, the DC
error, the calibration path's reading against the in-band k at ss (ef_paths_agree, -2.2 % at
ss_cold), the narrow trim span of some mismatched dies at ss_cold (kspread_corners), and the
controller's setup slack at the slow library corner (-0.035 ns); one planted fault, the Cef
shortfall, no longer fails the model's trim row (a listed miss; the same slip fails model_cal_err).
The second channel (I/Q) is later work.
