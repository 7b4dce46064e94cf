# managedgainsar

A 10 MS/s second-order error-feedback (EF) noise-shaping SAR ADC for one I/Q baseband channel of
a low-IF radio receiver, at transistor level on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C):
an 8-bit binary CDAC with bottom-plate sampling, a StrongARM comparator, a closed-loop dynamic
residue amplifier with a 4-bit (15-unit thermometer) gain trim, and switched residue capacitors
that feed back H_EF = 2 - z^-1 by charge sharing onto the CDAC's top plates: with ka and kb the
straight and crossed paths' coefficients (each about G*Cef/Ctot*(1 + j), j the share switches'
channel charge, 1 to 2%), NTF = 1 - 2 ka z^-1 + kb z^-2, (1 - z^-1)^2 when the in-band EF
coefficient k = 2 ka - kb is 1 and ka = kb. Its target is an SNDR of at least 62 dB in a 625 kHz
band (OSR 8) for 1.6 Vpp differential full scale. The conversion controller is synthesisable
SystemVerilog.

Every block is transistors; the comparator and the residue amplifier are drawn (layout/core.py,
gdstk) and every bench that uses them simulates the netlists extracted from their layout. The
controller runs the foreground trim search at start-up and goes through the kit's OpenROAD flow
(flow/). A Python model (model/) reads its parameters from short simulations of the blocks at
each corner and mismatch sample and gives the SNDR. docs/datasheet.md states what the IP does;
signoff/pending lists every row not met and the second channel, which is later work.

Power-up: hold `rst_n` low for the stated start-up time, 2 us after the supply is up (the residue
amplifier's bias lines within 2% of their operating point at every corner: row resamp_lines).

## Block diagram

```
          mgs_bootsw (x2) vgp/vgn                            cmp_p/cmp_n
 vinp ──► [boosted gate] ──┐                 ┌──► mgs_comp ──────────────┐
 vinn ──►                  ▼                 │   (StrongARM)             ▼
          mgs_cdac: 8b binary, 256 Cu/side ──┤ topp/topn          mgs_ctrl (rtl/, 160 MHz)
          + step array Cs (2 x 20 Cu),       │                    frame, SAR register,
          fine units f1, f2, top -> vcm      │                    EF slots ──► dout[7:0]
                                             ├──► mgs_resamp ──► ampp/ampn
                                             │    Cin 95+15 trim Cu, Cf 11 Cu, │
                                             │    telescopic, SC CMFB          ▼
                                             └─── mgs_efcaps: 3 slots x {2Cef, Cef} x 2 sides,
                                                  Cef = 69 Cu; 2Cef*r(n-1) straight,
                                                  Cef*r(n-2) crossed
```

Unit capacitor Cu = cap_mim_m3_1, 1 x 1 um (2.645 fF); every capacitor that sets k is an
integer array of Cu.

## Results

Two runs: the schematic column is the second full sign-off run before any block was drawn
(`make test`, 2026-12-20 21:35 to 22:19; its worst corner); the five corners are the clean-clone
CI run of 2026-12-21 12:28 to 13:37 (commit "The conversion's k with the share switches' charge
..."), with the comparator and the residue amplifier simulated from their extracted layout; the
controller's flow rows are from its run of 2026-12-21 13:19 (benches/ctrl_flow.py). The final
clean-clone run (2026-12-21 13:37 to 14:54, exit 0, SIGNOFF OPEN) gave the same figures. The rows
of the k benches and the model are from `signoff sim` at the five corners with every k read as
the in-band coefficient 2 ka - kb (2026-12-22: efcoef 02:16..02:19, calib 02:19..02:35, model
03:14..03:19, kspread at tt 03:19..03:27); the clean-clone CI run of 2026-12-22 03:29 to 04:13
(exit 0, SIGNOFF OPEN) gave the same figures. A run leaves
its own table in `build/signoff/managedgainsar/spec/table.md`. docs/datasheet.md gathers the
figures a user needs.

| row (specification) | limit | schematic | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| resamp_gain_trimmed (in band) | -1.5..1.5 % | | +0.10 | +0.75 | +0.11 | +0.35 | +0.07 | met |
| search_conversions | <= 64 | | 64 | 64 | 64 | 64 | 64 | met |
| search_code_error | <= 1 step | | 0 | 1 | 0 | 0 | 0 | met |
| comp_delay, 3 mV | <= 2 ns | 0.950 | | 1.106 | 1.182 | | | met |
| resamp_noise | <= 150 uV | 114.9 | 67.9 | 61.7 | 70.6 | 66.9 | 86.9 | met |
| sndr (model, 8 samples, worst) | >= 62 dB | | 65.9 | 68.0 | 66.5 | 64.9 | 63.1 | met |
| power (adc) | <= 500 uW | 264.9 | 303.9 | | | | | met |
| ef_agree (the model bench's own k at code 8) | -2..2 % | | +0.11 | +0.53 | +0.13 | +0.05 | +0.11 | met |
| gain_spread_untrimmed (k(8) - 1, in band) | printed | | +2.04 | +1.67 | +1.05 | +2.31 | +1.03 | printed |
| sndr_stretch (worst sample) | >= 68 dB | | 65.9 | 68.0 | 66.5 | 64.9 | 63.1 | printed: missed on 33 of 40 |
| sfdr_stretch (worst sample) | >= 75 dB | | 74.8 | 74.9 | 75.1 | 73.8 | 73.5 | printed: missed on 7 of 40 |

| project row | limit | schematic | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|---|
| dc_error (adc, ideal code 140.3) | <= 0.1 LSB | 0.021 (tt) | 0.20 | 0.05 | 0.10 | 0.30 | 0.25 | open |
| top_common_mode (adc) | <= 50 mV | 35.3 (tt) | 5.7 | 8.3 | 11.4 | 3.9 | 5.7 | met |
| resamp_inplace (adc) | <= 50 uV | | 1.7 | 24.3 | 5.0 | 14.6 | 13.2 | met |
| resamp_gain (A0) | >= 44 dB (50 at tt) | 60.0 | 61.9 | 63.3 | 60.7 | 62.2 | 60.0 | met |
| resamp_gain_swing (0.24 V/side) | >= 44 dB | 55.0 | 59.9 | 62.1 | 55.3 | 61.2 | 57.0 | met |
| resamp_settling (30 ns) | <= 0.5 % | 0.38 | 0.46 | 1.07 | 1.38 | 0.11 | 0.24 | open |
| resamp_power | <= 220 uW | 210.2 | 239.0 | | | | | open |
| resamp_overshoot | <= 5 % | | 0 | 0 | 0 | 0 | 0 | met |
| resamp_pm, resamp_cmfb_pm | >= 60, 45 deg | | 96.5, 102.1 | 104.7, 113.2 | 98.6, 104.2 | 97.2, 105.4 | 97.7, 104.9 | met |
| resamp_startup, resamp_lines | <= 2000 ns | | 100, 1394 | 128, 1460 | 100, 1575 | 100, 1283 | 100, 1376 | met |
| trim_step (largest) | <= 1 % | | 0.979 | 0.942 | 0.994 | 0.983 | 0.971 | met |
| trim_monotonic (smallest step) | >= 0.5 % | | 0.950 | 0.916 | 0.889 | 0.973 | 0.945 | met |
| trim_span | >= 14 % | | 14.43 | 13.89 | 13.97 | 14.66 | 14.36 | open |
| trim_swing (S against 1 LSB) | -0.3..0.3 % | | -0.08 | +0.57 | -0.15 | -0.54 | -0.13 | open |
| ef_paths_agree (the search's reading against the in-band k) | -0.3..0.3 % | | -0.02 | -2.19 | -0.89 | -0.03 | +0.13 | open |
| ef_path_ratio (ka/kb - 1, the two paths on their own) | printed | | -0.21 | +2.58 | +1.11 | -0.24 | -0.30 | printed |
| comp_offset (3 sigma, 8 samples) | +-12 mV | | 8.0 | | | | | met |
| resamp_offset_pair (sigma) | <= 4.5 mV | | 2.40 | | | | | met |
| resamp_offset_in, _slot (3 sigma) | +-12, +-110 mV | | 17.4, 163 | | | | | open |
| kspread_low, kspread_high (8 samples) | <= -0.5, >= +0.5 % | | -5.20, +7.50 | | | | | met |
| model_k_agree (efcoef: the model bench's own k at code 8) | -2..2 % | | +0.11 | +0.53 | +0.13 | +0.05 | +0.11 | met |
| model_trim (8 samples) | +-1.5 % | | -1.00..+0.74 | -0.67..+0.63 | -1.09..+0.68 | -0.64..+0.59 | -1.08..+0.09 | met |
| model_cal_err, model_cm_root (8 samples, worst) | 0, <= 0.45 | | 0, 0.29 | 0, 0.29 | 0, 0.26 | 0, 0.34 | 0, 0.31 | met |
| ctrl_failures, ctrl_search_conversions, ctrl_search_code_error | 0, <= 64, <= 1 | | 0, 64, 0 | | | | | met |
| ctrl_flow: failures, DRC | 0, 0 | | 0, 0 | | | | | met |
| ctrl_setup_slow, ctrl_hold_slow (ss 100 C 1.60 V) | >= 0 ns | | -0.035, +0.145 | | | | | open (setup) |
| ctrl_setup_fast, ctrl_hold_fast (ff -40 C 1.95 V) | >= 0 ns | | +0.732, +0.009 | | | | | met |
| ctrl_cmp_loop (comparator at 2 ns) | >= 0 ns | | +0.016 | | | | | met |

## Commands

| command | what it does |
|---|---|
| `make size` | ngspice sweeps of nfet_01v8, pfet_01v8 and their lvt devices (gm/ID, gm/gds, fT against VGS and L), an inverter FO4 table and a switch on-resistance table, written to size/*.csv |
| `make sim CORNER=tt` (`VDD=`, `TEMP=`) | the whole converter on transistors (schematic) from power-up for 64 conversions, the controller in ngspice's d_cosim under Verilator (benches/adc.py): power, DC error, top-plate common mode, the amplifier's settling in place; CI runs the same bench for 21 conversions on the extracted core |
| `make calib CORNER=ff TEMP=85` | the trim search on transistors (the controller in d_cosim, from power-up) beside the k table at all 16 codes: final code, conversions, gain error, code error, and the trim's steps, span and swing (benches/calib.py) |
| `make trim` | the k table alone: k at all 16 trim codes and at the search's step on transistors: steps, span, swing (benches/trim.py) |
| `make sim SEARCH=1 CORNER=ss_cold` | the search straight into a -1 dBFS tone peaking at cal_done, then a +1 dBFS burst and the recovery (benches/search_tone.py, review L-4) |
| `make ctrl` | the controller's RTL bench under Verilator |
| `make lint` | the controller through Verilator's lint and Yosys (read_slang, synth) |
| `make gds` | the gdstk script (build/gds/*.gds), the amplifier's merged extraction, then `signoff run` on each drawn block's configuration (DRC, LVS, extraction, its row) |
| `make layout` | the GDS and the merged extraction only |
| `make model` | the model bench at CORNER (its own block simulations, then the loop and the search in Python): SNDR, SFDR, the error budget; docs/model_spectrum.png, model_ntf.png, model_sndr_amplitude.png (and docs/trim_k.png with TRIM_CSV=) |
| `make long` | the model on 200 mismatch samples a corner and its spectra: docs/long.md, docs/long_records.csv, docs/long_spectrum_*.png (not in CI) |
| `make ctrl_flow` | the controller through the stock OpenROAD flow (flow/run.sh): slack at the slow and fast corners with 5% derates, routing DRC, power and area |
| `make test` | the sign-off: every signoff configuration, then the pending list |

`make test` is the test command (`.ci/run` installs what it needs and calls it).

## Sign-off

The project needs the `signoff` command (on the machine's PATH; `signoff help`). `make test`
builds the drawn core and runs `signoff run` on every configuration: signoff/managedgainsar.toml
simulates every bench at every corner of the specification and judges the specification's
locked rows (signoff/managedgainsar.limits.toml, an equal copy of the locked file) and the
project's own rows; signoff/mgs_comp.toml and signoff/mgs_resamp.toml hold the drawn blocks. Only a last line of
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, the one list of what is not met (with its best figure) or not built yet.

## Drawn core

| block | area | devices extracted (merged) | signoff |
|---|---|---|---|
| mgs_comp | 171 um^2 (10.7 x 16.0 um) | 25 | signoff/mgs_comp.toml: DRC (Magic, KLayout), LVS, extraction, comp_delay_drawn |
| mgs_resamp | 15 926 um^2 (143.2 x 111.2 um) | 186 (1361 unmerged) | signoff/mgs_resamp.toml: DRC, LVS, extraction, resamp_noise_drawn |

![mgs_comp](docs/layout_mgs_comp.png) ![mgs_resamp](docs/layout_mgs_resamp.png)

The amplifier's 80-unit arrays would extract as about 1400 devices; layout/extract.py writes a
merged extraction (parallel units as one device with `m = mult = N`, so that an array's mismatch
stays the array's) which signoff checks against the schematic and the benches simulate.

## Layout of the repository

`spice/` the blocks, one subcircuit a file · `rtl/` the controller · `benches/` decks and bench
scripts (`benches/lib/` their shared parts, `benches/ctrl/` the RTL bench and the d_cosim build)
· `layout/` the gdstk script of the drawn core, its merged extraction and its plot · `size/` the
sweeps and their tables · `signoff/` configurations, locked limits, pending · `tests/faults/`
deliberate test bugs that signoff plants · `docs/` notes (failures, decisions, runs, wall times),
the review table and the layout plots.
