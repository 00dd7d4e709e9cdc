# gophase

gophase is a heterodyne (lock-in) demodulation channel for a pixel or a column of an optical
sensor, in SKY130 on 1.8 V devices. A photocurrent tone at the carrier comes in on `pd`, and a
settled differential baseband voltage, held over each clock period, comes out on `outp` and
`outn`. The `speed` pin selects a fast range (200 kHz carrier, 4 MHz clock) or a slow range
(25 kHz carrier, 500 kHz clock, OTA bias currents cut by four). The filter is a fully
differential Fleischer-Laker switched-capacitor biquad with bottom-plate switching and
switched-capacitor common-mode feedback, with its corner at a hundredth of the clock, so one
capacitor set serves both ranges.

```
            pd ──┐   ┌─────────┐ tia_p  ┌──────────┐ mix_p  ┌─────────────┐ outp
  2 pF photodiode│──>│   tia   │───────>│  mixer   │───────>│     bq      │──────>
           pdd ──┘──>│ FC OTA  │───────>│ Gilbert  │───────>│ FL E-circuit│──────>
  2 pF dummy         │ Rf 50k  │ tia_n  │ R_L, C_L │ mix_n  │  2 x bq_ota │ outn
                     └────^────┘        └──^────^──┘        └──^──────^───┘
  ref (square at fc) ─────┼────────────────┘    │ LO, LOB      │ phases
  clk (fclk) ─────────────┼─────────────────────┼────> clkgen ─┘      │
  speed ──> bias ─────────┴── currents, VOCM_TIA, VCM_IN, VCM_OUT ─────┘
```

The channel is also built as a column of four (`column`), which is how it is used in an encoder
(four photodiodes, A, B and their complements) or a line of interferometer pixels. The column
shares one bias cell, its references and one supply, and each channel makes its own block currents
from two reference currents with its own mirrors (`chbias`) and keeps its own clock generator.

```
  vdd, vss ──[ package, 1 Ω and 2 nH each ]──┬── bias ── igm_k, iz_k, VOCM_TIA, VCM_IN, VCM_OUT ──┐
                                             │                                                    v
  speed, clk, ref ───────────────────────────┴────────> channel 1 .. 4: chbias, clkgen, tia, mixer, bq
  pd1 .. pd4, pdd1 .. pdd4 ──────────────────────────────> channel k ──> outp_k, outn_k
```

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| pd | input | photodiode cathode, the photocurrent flows out of `pd` into the diode |
| pdd | input | matched 2 pF dummy |
| ref | input | reference carrier, CMOS square wave at fc, 50% duty, in phase with the tone |
| clk | input | master clock, CMOS square wave at 20 fc, 50% duty |
| speed | input | static level, 1 for the fast range and 0 for the slow range |
| outp, outn | output | baseband, V(outp) - V(outn) positive for a tone in phase with `ref`, 1 pF load a side |

## Results

The figures below come from the whole `signoff run` of `make test` in a fresh clone of commit
ed9b9f2, run by `.ci/run` on four cores over tt, ss_cold, ss_hot, ff_cold and ff_hot (SIGNOFF PASS for
`signoff/gophase.toml`, 45 of 45 rows, faults 2 of 2, and for `signoff/bq_ota.toml`), whose table
is left in `build/signoff/gophase/spec/table.md`. `bq_ota` is the drawn layout, extracted by Magic
with its fingers merged back (capacitance only), in every bench that holds it, and the other
blocks were schematics with estimated wire loads in that run. The TIA and the biquad's capacitor
array have been drawn since, and their own runs are under "Drawn TIA and capacitor array". Rows
not met yet are listed in `signoff/pending`.

| row | limit | tt, fast / slow | worst over corners | bench |
|---|---|---|---|---|
| conversion gain, 0.5 and 5 uA | 95.5 to 96.5 dBOhm at tt, 93.5 to 98.5 at every corner | 95.92 to 96.16 / 95.75 to 96.03 | 94.80 (fast) and 94.59 (slow) at ff_cold to 97.23 (fast, ss_hot) | channel_fast, channel_slow |
| sum-frequency term | at most -30 dB | -59.2 / -45.1 | -44.4 (slow, ff_cold) | channel_fast, channel_slow |
| dark offset, mean +- 3 sigma of 10 samples | within +-25 mV | -10.2 to 10.5 / -10.7 to 10.5 mV | 10.5 fast (ff_hot), 11.1 slow (ss_cold) | channel_dark_fast, channel_dark_slow |
| dark output without mismatch | within +-1 mV at tt | -0.001 / -0.003 mV | | dark_nominal_fast, dark_nominal_slow |
| supply current | at most 1.2 mA fast, 0.35 mA slow (stretch), at tt | 0.828 / 0.268 mA | | channel_fast, channel_slow |
| TIA input noise at the carrier, an estimate from `.noise` of the TIA alone | at most 1.5 pA/rtHz (stretch), at tt | 0.86 / 1.02 | | tia_noise |
| biquad OTA DC gain, bias cell and CMFB bank load | at least 60 dB, and the project's 63 dB | 66.7 / 67.4 | 64.7 fast (ss_hot), 63.4 slow (ss_cold) | ota_fast, ota_slow |
| biquad OTA differential PM, worse loop | at least 55 deg | 71.9 / 72.2 | 70.4 fast, 69.9 slow (ff_hot) | ota_fast, ota_slow |
| biquad OTA common-mode PM, worse loop | at least 45 deg | 87.9 / 89.7 | 86.9 (fast, ss_hot) | ota_fast, ota_slow |
| biquad settling error, largest update of V1 and of the output | at most 0.1% | 0.003% | 0.034% (ss_cold) | bq_settle |
| biquad Q and clock over f0, fitted | Q 0.686 to 0.728, fclk/f0 97 to 103 | 0.710, 98.16 | Q 0.709 to 0.710, fclk/f0 98.05 to 98.20 | bq_response |
| biquad DC gain | 1.9 to 2.1 | 1.998 | 1.996 (ss_cold) | bq_response |
| TIA differential PM | at least 45 deg | 76.9 / 76.1 | 75.4 (slow, ff_hot) | tia_fast, tia_slow |
| TIA common-mode PM | at least 45 deg | 75.1 / 71.7 | 58.2 (slow, ff_hot) | tia_fast, tia_slow |
| bias start-up, 1 us and 1 ms ramps | at most 20 us | 0 and 0 | 0.21 (ss_cold) | bias_start |
| least saturation margin at the 10 uA peak, `ref` high and low | at least 50 mV | 109.0 / 67.5 | 57.1 (fast, ss_hot) | headroom |
| model minus transistors at 5 uA | within +-0.5 dB | 0.006 / -0.010 | -0.021 (slow, ss_hot) | model |
| column, worst victim's cross-talk, two mismatch draws | at most -60 dB, at tt | -97.2 and -85.1 dB | | column_fast |
| column, every channel's conversion gain, two draws | 93.5 to 98.5 dBOhm, at tt | 95.69 to 96.26 | | column_fast |

The project's own rows check the plan review's cases on the blocks alone. Over the corners the
mixer load pole lies between 52 and 94 kHz (at most 100 kHz), and the clock non-overlap between
3.7 and 9.2 ns with a 1.2 to 2.8 ns advance. The 10-sample offsets are lower than at the release before
(15.0 mV fast and 16.5 mV slow at worst). Each draw moved by several millivolts with no pattern
(the first draw at tt in the fast range read 2.51 mV before and -1.56 mV now) while the offset
without mismatch stayed within 0.002 mV, so these are new draws after the split added devices,
not a smaller spread. `make offset-100` was not rerun after the split. The column rows run at tt only,
with the reason in their rows, and the runs below cover the rest.

### Column

`column_fast` runs the four channels in the fast range with the package on both rails. Channels
1, 3 and 4, the victims, carry a 0.5 uA tone in phase with `ref` from 25 us on. Channel 2, the
aggressor, is dark, then carries the 5 uA tone from 75 us to 105 us, then is dark to 145 us. A
victim's cross-talk is its level with the aggressor on less the mean of its levels before and
after, over the aggressor's own change, each level the average over the carrier period that ends
the segment. The bench gives no cross-talk figure when a victim's drift (after less before) is
above -70 dB, and each channel's gain has its own row, so a dead victim fails. The victims' levels
carry a solver floor of about 50 ppm (-86 dB) of the aggressor's change, well under the -60 dB
row.

The runs outside CI, each with two mismatch draws and the column rows' limits:

| run | command | commit | worst cross-talk (dB) | channel gains (dBOhm) | supply current (mA) |
|---|---|---|---|---|---|
| slow range, tt | `make column-slow` | ed9b9f2 | -77.8 and -90.1 | 95.43 to 96.08 | 0.79 and 0.95 |
| fast range, ss_hot | `make column-ss-hot` | ed9b9f2 | -87.5 and -92.2 | 96.45 to 97.38 | 2.71 and 3.19 |
| aggressor at 10 uA, tt | `make column-overrange` | 0f5abcd | -96.0 and -93.6 | 95.85 to 96.26 (victims) | 2.66 and 3.21 |

In the overrange run the aggressor carries 10 uA for 30 us. No victim leaves 1% of its level (the
largest excursion is 0.036 mV), and the aggressor is back within 1% 26.0 us after the tone ends,
against 53 us for the single channel. `make column-open-phase` (0f5abcd) leaves victim 3's `ref`
input open in a patched copy. Victim 3 then moves by -49 mV with its tone instead of about
+31 mV, so the bench prints no gain for it and no worst cross-talk, and `column_gain_3` and
`column_xtalk` fail, while the other channels' gains stay at 95.69 to 96.24 dBOhm.

### Offset over 100 samples

`make offset-100` runs both dark benches with 100 mismatch samples at ss_cold, the worst corner
of the 10-sample rows, through `signoff sim signoff/gophase.toml channel_dark_fast
channel_dark_slow --corner ss_cold --samples 100`. It was run once on commit d9bc865, with the extracted `bq_ota` and
before the channel was split out of `gophase`, and took 105 CPU-minutes, against 168 on commit
00e0a7f, whose figures were within 0.02 mV of these.

| range | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| fast | 0.52 mV | 3.49 mV | -9.96 mV | 11.01 mV |
| slow | 0.51 mV | 3.90 mV | -11.18 mV | 12.20 mV |

The design aims at a 3 sigma of at most 15 mV over these 100 samples, so that a 10-sample mean
+- 3 sigma stays under 25 mV with good odds.

### Drawn biquad OTA

`layout/bq_ota.tcl` draws `bq_ota` with the kit's Magic device generators from explicit tables of
rows, finger orders, x positions and tracks, and `make layout` writes `build/gds/bq_ota.gds`. The
input pair is a common centroid in two rows (ABBA over BAAB), each row one diffusion with a
tied-off dummy finger at each end, in its own n-well tied to `tail`. The sinks and their bias
units fill four short common-centroid rows, the tail and the loads share two rows with dummies at
both ends, the PMOS cascodes flank the pair, and the twelve CMFB capacitors are one 25 fF MIM unit
with a dummy at each group end and their switches beneath. The two halves are mirrored about one
vertical axis, with a vss track between the p and n trunks. The cell is 79.96 x 124.5 um
(`bq_ota.area_um2` = 9953 in the eight-core CI run of commit d9bc865, aspect 1.56). `signoff/bq_ota.toml` passes DRC (the KLayout deck and
Magic), LVS, and the OTA gain row on Magic's own extraction at all five corners, with the OTA
biased from sources at the bias cell's typical levels because that configuration holds no other
block.

![bq_ota layout](doc/bq_ota_layout.png)

`make layout-symmetry` prints the extracted capacitance of each p/n pair of nets, summed over
every extracted capacitor on the net, and fails beyond 3%. Its run on the layout of commit
5dba379 printed:

| pair | p (fF) | n (fF) | difference |
|---|---|---|---|
| outp, outn | 72.38 | 72.40 | 0.03% |
| foldp, foldn | 96.79 | 96.89 | 0.10% |
| loadp, loadn | 52.30 | 52.04 | 0.50% |
| inp, inn | 56.99 | 56.90 | 0.15% |

Some parts depart from the plan's table. The PMOS cascodes are three-finger segments, A-B over
B-A, beside the pair rather than finger-level ABBA, the pair's end dummies are tied to the
neighbouring drain rather than to `tail`, and the NMOS cascode-gate units are not fully mirrored
(XMBC and XMCPC on the left, XMRNC, XMCN and XMCNB on the right). The script is about 500 lines.

Magic writes each finger as its own device (186 MOSFET fingers and 18 MIM units against 58
MOSFETs and 12 capacitors), which makes the benches that hold the biquad much slower.
`make extract` therefore runs `signoff extract` and then `layout/merge_fingers.tcl`, which folds
the fingers back into nf devices with their summed width and junctions, drops the 38 shorted
dummies (32 MOSFETs and 6 MIM units) and keeps all 346 extracted capacitors.
`signoff/gophase.toml` reads that netlist.

### Drawn TIA and capacitor array

`layout/tia.tcl` draws the TIA's core (`tia_core`) and its feedback network (`tia_feedback`, both
sides) as two cells, so the loop benches can still open the loop between them. The lvt input pair
is a common centroid in two rows (ABBA over BAAB) with a tied dummy at each end. The folding
sources share one common-centroid row, the cascodes and controlled sources are mirrored about the
axis, and the sinks and tail are rows of 10/1 units mirrored with p and n exchanged. Rf (4 units a
side) and the common-mode sense resistors (40 units a side) are built from one 12.5 kohm high-po
unit (0.69 x 25.385 um). The Rf units of both sides are interleaved with dummies at the ends, and
the two Cf plates are mirrored with `pd` and `pdd` routed alike. `layout/bq_array.tcl` draws
`bq_array`, the biquad's 116 capacitor units of 100 fF and its 23 switches, split out of `bq` so
that `bq` is two `bq_ota` and one `bq_array`. The units sit in a grid of 14 by 12 with a ring of
48 dummy units and 4 inner ones. C_b, C_d and C_e are placed common centroid about C_g, C_a and
C_c in the middle rows, the n half is the p half mirrored with p and n exchanged, and the
switches are mirrored beneath the array.

| cell | size (um) | area (um2) | configuration |
|---|---|---|---|
| tia_core | 57.60 x 196.00 | 11297 | `signoff/tia.toml` |
| tia_feedback | 54.95 x 32.25 | 1779 | `signoff/tia.toml` |
| bq_array | 173.26 x 145.78 | 25280 | `signoff/bq_array.toml` |

Both configurations ended SIGNOFF PASS on commit 583d05d (DRC, LVS, extraction, the layout fault
and the block row at all five corners). The TIA's row is the differential phase margin with the
2 pF photodiode and dummy, biased from sources at the bias cell's typical levels, at least 45
degrees, and it read 73.95 to 75.62 degrees. The array's row is the biquad's DC gain from a 42 us
step with ideal amplifiers and phases, 1.9 to 2.1, and it read 1.996 to 1.997. `make
layout-symmetry` found every p/n pair within 1.03% (the core's inputs, 23.09 and 23.33 fF) in
the TIA and within 0.07% in the array. The TIA core is 3.4 times as tall as it is wide, set by
the 80 sense units and the PMOS rows, and the array packs its 5555 um2 of MIM into 25280 um2 with
its dummy ring, wide gaps and switch rows. Both are first cuts.

The extracted cells replace the schematics in every bench of `signoff/gophase.toml`. A run of
`channel_fast`, `headroom`, `bq_settle` and `bq_response` at tt, ss_hot and ss_cold on commit
583d05d met every row: conversion gain 95.84 to 96.07 dBOhm at tt (95.84 to 97.12 over the three
corners), settling 0.058% at worst (ss_cold), DC gain 1.994 to 1.995, Q 0.7096 to 0.7099, and the
least saturation margin 55.4 mV (slow, ss_cold), down from 57.4 mV with the schematic TIA. The
drawn TIA slowed `channel_fast` by 16% at tt and 20% at ff_cold, and the drawn array slowed
`bq_response` by 6 to 15%, and the others within the run-to-run noise.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges, from `crossings/crossings.toml`, outside CI. The table is from its run on commit d9bc865
with the extracted `bq_ota` (9 CPU-minutes). It ends SIGNOFF OPEN: every row holds at every
crossing except the project's 63 dB aim for the fast OTA at ff, 1.62 V and 125 C (62.1 dB, the
60 dB row holds), which is listed in `signoff/pending` with its attempts.

| row | unit | ss, 1.62 V, -40 C, typical R and C | ff, 1.62 V, 125 C, low R and C | ss, 1.62 V, -40 C, low R and C | ff, 1.98 V, 125 C, high R and C |
|---|---|---|---|---|---|
| bias start-up, 1 us and 1 ms ramps | us | 0.53, 0 | 0.33, 0 | 0.48, 0 | 0.18, 0 |
| TIA differential PM, fast / slow | deg | 78.3 / 76.1 | 75.9 / 74.9 | 78.3 / 75.7 | 76.0 / 76.1 |
| TIA common-mode PM, fast / slow | deg | 77.2 / 74.2 | 63.5 / 62.2 | 76.5 / 73.1 | 62.7 / 69.9 |
| mixer pole | kHz | 72.2 | 86.2 | 94.9 | 51.8 |
| OTA DC gain, fast / slow | dB | 66.2 / 64.5 | 62.1 / 67.5 | 67.2 / 65.7 | 66.3 / 67.3 |
| OTA differential PM, fast / slow | deg | 72.6 / 74.4 | 71.5 / 70.0 | 71.9 / 73.9 | 71.4 / 68.8 |
| OTA common-mode PM, fast / slow | deg | 88.3 / 90.2 | 88.6 / 89.5 | 89.1 / 90.3 | 86.9 / 89.3 |
| clock non-overlap | ns | 8.36 | 7.07 | 8.36 | 4.99 |
| clock advance | ns | 2.84 | 2.08 | 2.84 | 1.39 |
| biquad DC gain | V/V | 1.997 | 1.995 | 1.998 | 1.996 |
| biquad Q, fclk/f0 | | 0.710, 98.14 | 0.710, 98.04 | 0.710, 98.10 | 0.710, 98.11 |
| saturation margin at the 10 uA peak, slow / fast | mV | 61.6 / 76.6 | 60.0 / 55.7 | 65.7 / 79.0 | 58.8 / 78.2 |
| conversion gain, fast, 0.5 and 5 uA | dBOhm | | 95.08, 94.84 | | |
| sum-frequency term, fast | dB | | -57.3 | | |
| supply current, fast | mA | | 1.15 | | |

The thinnest margins are the fast OTA's gain at ff, 1.62 V and 125 C, where the constant-gm bias
runs 1.5 times its typical current, and the mixer pole with slow transistors and low passives
(95 kHz against 100 kHz).

## Using it

You need the `signoff` command, ngspice 45, Magic 8.3 and the SKY130 PDK under `$PDK_ROOT`, which
no package brings. `.ci/run` installs the rest from Debian's packages when it is missing: make,
tclsh 8.6 (`tcl`), tcllib (csv and json for the scripts) and Icarus Verilog 13 (`iverilog`, for the
model). The plot targets install `gnuplot-nox` when gnuplot is missing. `signoff` is the
project's sign-off: its last line says the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

To run the channel at tt in both ranges and print its conversion gains, run `make`. To run the
tests and the whole sign-off as CI does, run `make test`.

| command | what it does |
|---|---|
| `make` | runs the whole channel at tt in both ranges and prints the conversion gains |
| `make test` | runs the measurement tests, draws and extracts the drawn cells, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and each bench's run time |
| `make layout` | draws `bq_ota`, `tia_core`, `tia_feedback` and `bq_array` in Magic into `build/gds/` |
| `make extract` | extracts the drawn cells, and merges the fingers of `bq_ota` and `tia_core` into `build/merged/` |
| `make layout-plot` | redraws the layout plots in `doc/` with KLayout (`$PYTHON_EXE`) |
| `make offset-100` | runs the dark benches with 100 mismatch samples at ss_cold |
| `make crossings` | runs the block benches at the crossings of the specification's ranges |
| `make column-slow` | runs the column in the slow range at tt, two mismatch draws |
| `make column-ss-hot` | runs the column in the fast range at ss_hot, two mismatch draws |
| `make column-overrange` | runs the column with the aggressor at a 10 uA overrange at tt, two draws |
| `make column-open-phase` | runs the column with victim 3's `ref` open in a patched copy, and fails unless the column rows fail |
| `make powerup` | runs the whole channel from a 1 us and a 1 ms supply ramp at tt and ss_cold in both ranges |
| `make psrr` | runs the channel with a 50 mV sine on `vdd` at fc, 2 fc and fclk/100 at tt and ss_hot in both ranges |
| `make ambient` | sweeps a DC photocurrent under the 0.5 uA tone at tt and ss_cold in both ranges and prints the ambient-light limit |

`make test` is what CI runs, through `.ci/run`. To run one bench at one corner while you design,
use `signoff sim signoff/gophase.toml BENCH --corner tt`.

## Model and datasheet

`doc/datasheet.md` is the user guide with the results of both ranges, typical and worst, and the
area. The real-number SystemVerilog model (`model/`, one module a block, run in Icarus Verilog 13)
takes its parameters at each corner from block runs in the `model` bench: the TIA and mixer
transfers from a 0 to 10 uA photocurrent sweep, the mixer's loaded gain and pole from a 5 uA step
into its clocked C_g branch (`bq_gin`), each OTA's gain from the loop bench with its CMFB bank
load and the bias cell, and the biquad capacitors from `cells/bq_array.spice` with the MIM values at the corner. In the CI
run of commit d9bc865 it matched the transistors' 5 uA gain within 0.021 dB at every corner in
both ranges. `make sweep` runs the carrier-offset sweep on the model.

The planted faults are a start-up injector left on a stray net
(`tests/faults/startup_injector_open.patch`, caught by `bias_startup`), mixer loads typed 124 um
long in place of 214 um (`tests/faults/mixer_load_length.patch`, caught by the model's own gain
row `model_conv_gain_fast_tt`), and the last active input-pair finger typed on `inn` in the
layout script's gate table where it belongs on `inp` (`tests/faults/pair_finger_swapped.patch`,
caught by LVS). Two more are layout slips caught by LVS in the new configurations: one Rf unit's
strap left out of the TIA script's table (`tests/faults/rf_unit_open.patch`) and the C_c
top-plate switch typed on x1n in the array script's switch table
(`tests/faults/array_switch_wrong_input.patch`). Another, victim 3's `ref` left open in the column
(`tests/faults/column_phase_open.patch`), is applied by `make column-open-phase` outside CI,
because each column run costs about 26 CPU-minutes a draw. gophase has no logic, so it has no
logic fault, no Icarus reset test and no OpenROAD flow.

| command | what it does (outside CI) |
|---|---|
| `make sweep` | carrier-offset and amplitude sweep on the model at tt, with its plot |
| `make waveform` | the 5 uA output waveform at tt in both ranges |
| `make plots` | the datasheet plots (installs gnuplot-nox when it is missing) |
| `make area` | the area estimate from device areas and the drawn `bq_ota` |
| `make bench-cost` | each bench's run time from the run folders of the last whole sign-off run |
| `make layout-symmetry` | the extracted capacitance of each p/n pair of the drawn cells' nets, failing beyond 3% |

## Files

| folder | contents |
|---|---|
| cells | one subcircuit a block: `bias`, `chbias`, `tia`, `mixer`, `bq_ota`, `clkgen` (leaf cells), and `bq`, `channel`, `gophase`, `column` |
| benches | ngspice testbenches, and their measurement includes |
| signoff | the configurations (`gophase`, `bq_ota`), the copy of the locked limits, `pending` |
| layout | the `bq_ota` layout script, the finger merge, the symmetry check and the layout plot |
| crossings | the configuration of the crossings run and its table script |
| tests | measurement checks (`measure`), the finger-merge and symmetry checks (`layout`), the model, area, run-time, plot and table checks, their known-answer inputs (`cases`), planted faults (`faults`) |
| doc | datasheet and its configurations (`datasheet.toml` for the waveform, sweep and power-up runs, `column.toml` for the column runs), design review, design notes, plots, the area estimate and the bench run-time table |

## Run time

A whole `bash .ci/run` in a fresh clone of commit 630a4e8, with the TIA and capacitor array drawn
and an empty HOME, took 56 minutes (3365 s) on all eight cores and printed "ci: total CPU time
207 min 51 s", with all four configurations SIGNOFF PASS (gophase 45 of 45 rows, faults 2 of 2).
That is over the 200 CPU-minute budget and stands in `signoff/pending`. The benches took 199
CPU-minutes of it, the column 4237 s (two draws of about 35 minutes), the channel benches 119 to
226 s a run and the dark benches 3641 s. A two-core run was not made at this commit, and at about
208 CPU-minutes it would take near 104 minutes, over the 100-minute aim.

A whole `bash .ci/run` in a fresh clone of commit 74cd53e, with an empty HOME and restricted to
two cores (`taskset -c 0,1`, so signoff runs two jobs), took 87 minutes (5195 s) and printed "ci:
total CPU time 168 min 54 s", with both configurations SIGNOFF PASS. The other six cores ran
layout and bench work meanwhile. The column bench took 3042 s of it, two draws of about 25
minutes each that signoff started 58 minutes into the run, against the 15 CPU-minute aim, which
stands in `signoff/pending`.

A whole `bash .ci/run` in a fresh clone of commit ed9b9f2 on four cores (`taskset -c 0-3`) took
61 minutes and printed "ci: total CPU time 174 min 34 s". One of commit d9bc865, before the
column, took 58 minutes on two cores and printed "ci: total CPU time 112 min 2 s", and 16 minutes
on all eight cores of the otherwise idle machine ("ci: total CPU time 100 min 21 s"). The same
checks took 94 minutes on two cores and 170 to 203 CPU-minutes at commit 73a8ec6. The CPU total
of one commit varies by up to a fifth from run to run, so judge a bench by its own run folders as
well.

`make bench-cost`, which CI runs after the sign-off, prints each bench's run time from the run
folders of the last whole run (the time from a run's command line to the last write of its log,
which equals its CPU time on one thread when no more runs than cores share the machine). The
table is from the two-core run of commit 74cd53e.

| bench | runs | total (s) | tt, one run (s) | ff_cold, one run (s) |
|---|---|---|---|---|
| bias_start | 5 | 8 | 2 | 1 |
| bq_response | 5 | 346 | 65 | 76 |
| bq_settle | 5 | 176 | 36 | 37 |
| channel_dark_fast | 50 | 1532 | 32 | 35 |
| channel_dark_slow | 50 | 1706 | 30 | 39 |
| channel_fast | 5 | 535 | 107 | 124 |
| channel_slow | 5 | 945 | 197 | 180 |
| clkgen_phases | 5 | 44 | 9 | 9 |
| column_fast | 2 | 3042 | 1521 | |
| dark_nominal_fast | 1 | 28 | 28 | |
| dark_nominal_slow | 1 | 27 | 27 | |
| headroom | 10 | 18 | 2 | 2 |
| mixer_pole | 5 | 2 | 0 | 0 |
| model | 5 | 815 | 134 | 193 |
| ota_fast | 5 | 59 | 13 | 13 |
| ota_slow | 5 | 26 | 5 | 5 |
| recovery_fast | 2 | 276 | 143 | |
| recovery_slow | 2 | 172 | 84 | |
| tia_fast | 5 | 9 | 1 | 2 |
| tia_noise | 1 | 0 | 0 | |
| tia_slow | 5 | 11 | 2 | 2 |

The fault runs (the model at tt and bias_start at every corner) and `bq_ota`'s own configuration
(its gain row on the block alone, 116 s over five corners, DRC, LVS and extraction) come on top.
The 100 dark samples are 54 of the 163 CPU-minutes of benches, and the column 51.

Two changes made the difference. Every clocked bench cost about four times as much at ff_cold
as at the other corners, because the clock generator's minimum-length n devices, with fingers
of 0.84 to 2 um, made it take four times the Newton iterations at ff and -40 C. Drawn as
fingers of 0.5 um or less, they cost about the same at ff_cold as elsewhere. The channel, dark, recovery,
bq_response and model decks then run with `.options trtol=20` (default 7), which cuts them by a
quarter to a half. It is used only where every figure moved by under 5% of its distance to the
row's limit at tt and at the bench's worst corner (the table is in `doc/design_notes.md`), so
bq_settle and channel_slow keep the default. The channel and dark benches use the KLU solver,
which is about a fifth faster there, and the other benches keep the default solver.
