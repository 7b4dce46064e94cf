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
  corners (rows resamp_startup and resamp_lines, extracted; TO_FILL_RUN).
- The search (architecture section 5, as built in rtl/mgs_ctrl.sv): a zero-find of the
  comparator's baseline, then five decisions, each a majority of four votes of three conversions
  (+S and -S written into fresh slots, then compared against a CDAC-scaled level), binary search
  and a rounding decision: 64 conversions (6.4 us) from cal_start's clear-all frame to the one
  after cal_done. cal_err is raised when the best code lies outside the range.

TO_FILL_TRIM

## Gains and offsets before and after trim

TO_FILL_GAINS

## SNDR and SFDR by corner

TO_FILL_SNDR

## Error budget

TO_FILL_BUDGET

## Power by block

TO_FILL_POWER

## Area

TO_FILL_AREA

## Curves

![model spectrum](model_spectrum.png) ![NTF](model_ntf.png)

![k against trim code](trim_k.png) ![SNDR against amplitude](model_sndr_amplitude.png)

![comparator layout](layout_mgs_comp.png) ![amplifier layout](layout_mgs_resamp.png)

TO_FILL_CURVES

## Limits not met

signoff/pending lists every row not met, with its best figure and the attempts made; TO_FILL_OPEN
