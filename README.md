# managedgainsar

A 10 MS/s second-order error-feedback (EF) noise-shaping SAR ADC for one I/Q baseband channel of
a low-IF radio receiver, at transistor level on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C):
an 8-bit binary CDAC with bottom-plate sampling, a StrongARM comparator, a closed-loop dynamic
residue amplifier with a 4-bit (15-unit thermometer) gain trim, and switched residue capacitors
that feed back H_EF = 2 - z^-1 by charge sharing onto the CDAC's top plates, so that
NTF = (1 - z^-1)^2 when the in-band EF coefficient k = G*Cef/Ctot is 1. Its target is an SNDR of
at least 62 dB in a 625 kHz band (OSR 8) for 1.6 Vpp differential full scale. The conversion
controller is synthesisable SystemVerilog.

Every block is transistors; the comparator and the residue amplifier are drawn (layout/core.py,
gdstk) and every bench that uses them simulates the netlists extracted from their layout. The
whole converter runs from power-up at all five corners of the specification in CI. The trim
search, the Python model, the controller's flow, the datasheet and the second channel are still
to come; signoff/pending lists them with every row not met yet.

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

Figures from the second full sign-off run (`make test`, 2026-12-20 21:35 to 22:19, commit
"Residue amplifier final first cut"), on the schematic (no layout is drawn yet). A run leaves
its own table in `build/signoff/managedgainsar/spec/table.md`.

| row (specification) | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| comp_delay, 3 mV | <= 2 ns | | 0.893 | 0.950 | | | met |
| resamp_noise | <= 150 uV | 90.4 | 70.5 | 88.0 | 91.1 | 114.9 | met |
| power (adc) | <= 500 uW | 264.9 | | | | | met |
| ef_agree | -2..2 % | +1.35 | +0.88 | +0.77 | +1.98 | +1.93 | met (narrowly at ff) |
| gain_spread_untrimmed (code 8) | printed | +0.68 | -0.63 | -0.64 | +2.10 | +1.03 | printed |
| resamp_gain_trimmed | -1.5..1.5 % | | | | | | pending: the search is not built (best code's error -0.28..+0.28 %) |
| search_conversions, search_code_error | <= 64, <= 1 | | | | | | pending: the search is not built |
| sndr, sndr_stretch, sfdr_stretch | >= 62, 68, 75 dB | | | | | | pending: the model is not built |

| project row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| dc_error (adc: mean code 140.321 for 140.3) | <= 0.1 LSB | 0.021 | | | | | met |
| top_common_mode (adc) | <= 50 mV | 35.3 | | | | | met |
| resamp_gain (A0) | >= 44 dB (50 at tt) | 61.9 | 63.3 | 60.6 | 62.2 | 60.0 | met |
| resamp_gain_swing (0.24 V/side) | >= 44 dB | 59.9 | 62.1 | 55.0 | 61.2 | 56.8 | met |
| resamp_settling (30 ns) | <= 0.5 % | 0.071 | 0.33 | 0.38 | 0.009 | 0.002 | met |
| resamp_power | <= 220 uW | 210.2 | | | | | met |
| trim_step (largest) | <= 1 % | 0.984 | 0.908 | 0.933 | 1.004 | 0.975 | open (ff_cold) |
| trim_span | >= 14 % | 14.43 | 13.39 | 13.76 | 14.72 | 14.46 | open (ss) |
| trim_swing (S against 1 LSB) | -0.3..0.3 % | -0.41 | +0.82 | -0.86 | -1.47 | -1.33 | open |
| ef_paths_agree | -0.3..0.3 % | -0.02 | -0.02 | +0.01 | +0.00 | +0.02 | met |
| ctrl_failures | 0 | 0 | | | | | met |
| cap_units, cap_ratio | 0, <= 0.01 % | 0, 0.000 | 0, 0.0003 | 0, 0.0003 | 0, 0.0005 | 0, 0.0005 | met |


## Commands

| command | what it does |
|---|---|
| `make size` | ngspice sweeps of nfet_01v8, pfet_01v8 and their lvt devices (gm/ID, gm/gds, fT against VGS and L), an inverter FO4 table and a switch on-resistance table, written to size/*.csv |
| `make sim CORNER=tt` (`VDD=`, `TEMP=`) | the whole converter on transistors (schematic) from power-up for 64 conversions, the controller in ngspice's d_cosim under Verilator (benches/adc.py): power, DC error, top-plate common mode, the amplifier's settling in place; CI runs the same bench for 21 conversions on the extracted core |
| `make calib CORNER=ff TEMP=85` | k at all 16 trim codes on transistors (benches/calib.py); the trim search is not built yet |
| `make ctrl` | the controller's RTL bench under Verilator |
| `make lint` | the controller through Verilator's lint and Yosys (read_slang, synth) |
| `make gds` | the gdstk script (build/gds/*.gds), the amplifier's merged extraction, then `signoff run` on each drawn block's configuration (DRC, LVS, extraction, its row) |
| `make layout` | the GDS and the merged extraction only |
| `make model`, `make long` | not built yet: they say so and exit non-zero |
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
| mgs_comp | AREA_COMP | 25 | signoff/mgs_comp.toml: DRC (Magic, KLayout), LVS, extraction, comp_delay_drawn |
| mgs_resamp | AREA_RESAMP | 190 (1427 unmerged) | signoff/mgs_resamp.toml: DRC, LVS, extraction, resamp_noise_drawn |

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
