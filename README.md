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
1b2b1f0, run by `.ci/run` over tt, ss_cold, ss_hot, ff_cold and ff_hot, whose table is left in
`build/signoff/gophase/spec/table.md`. `bq_ota` is the drawn layout, extracted by Magic with its
fingers merged back (capacitance only), in every bench that holds it. The other blocks are
schematics with estimated wire loads. Rows not met yet are listed in `signoff/pending`.

| row | limit | tt, fast / slow | worst over corners | bench |
|---|---|---|---|---|
| conversion gain, 0.5 and 5 uA | 95.5 to 96.5 dBOhm at tt, 93.5 to 98.5 at every corner | 95.85 to 96.07 / 95.69 to 95.94 | 94.69 (fast, ff_cold) and 94.36 (slow, ff_hot) to 97.18 (fast) | channel_fast, channel_slow |
| sum-frequency term | at most -30 dB | -58.9 / -45.1 | -44.3 (slow, ff_cold) | channel_fast, channel_slow |
| dark offset, mean +- 3 sigma of 10 samples | within +-25 mV | | 9.09 fast, 10.60 slow (ss_cold) | channel_dark_fast, channel_dark_slow |
| dark output without mismatch | within +-1 mV at tt | -0.003 / -0.004 mV | | dark_nominal_fast, dark_nominal_slow |
| supply current | at most 1.2 mA fast, 0.35 mA slow (stretch), at tt | 0.803 / 0.250 mA | | channel_fast, channel_slow |
| TIA input noise at the carrier, from .noise | at most 1.5 pA/rtHz (stretch), at tt | 0.87 / 1.11 | | tia_noise |
| biquad OTA DC gain, with the CMFB bank load | at least 60 dB | 65.4 / 67.8 | 61.2 fast (ss_hot), 67.2 slow (ss_cold) | ota_fast, ota_slow |
| biquad OTA differential PM, worse loop | at least 55 deg | 77.5 / 76.9 | 76.2 fast (ff_cold), 74.4 slow (ff_hot) | ota_fast, ota_slow |
| biquad OTA common-mode PM, worse loop | at least 45 deg | 82.2 / 85.6 | 79.1 (fast, ss_cold) | ota_fast, ota_slow |
| biquad settling error, largest update | at most 0.1% | 0.007% | 0.019% (ss_hot) | bq_settle |
| TIA differential PM | at least 45 deg | 80.9 / 80.8 | 79.6 (fast, ff_hot) | tia_fast, tia_slow |
| TIA common-mode PM | at least 45 deg | 66.7 / 66.8 | 58.0 (slow, ff_hot) | tia_fast, tia_slow |
| bias start-up, 1 us and 1 ms ramps | at most 20 us | 0.31 and 0 | 0.53 (ss_cold) | bias_start |
| least saturation margin at the 10 uA peak | at least 0 mV | 60.6 / 47.6 | 12.8 (slow, ss_hot) | headroom |

The project's own rows check the plan review's cases on the blocks alone. Over the corners the
mixer load pole lies between 52 and 94 kHz (at most 100 kHz), the biquad DC gain between 1.995
and 1.997 with its response at fclk/100 3.20 to 3.21 dB below DC, and the clock non-overlap
between 3.7 and 9.0 ns with a 1.2 to 2.8 ns advance.

### Offset over 100 samples

`make offset-100` runs both dark benches with 100 mismatch samples at ss_cold. It was run once,
on the schematics, with the biquad OTA and bias of commit 46bcca8 (the drawn OTA has the same
devices) and with the TIA and clock generator as they stood before their later repairs. It was
not run again on the final netlists. It took 155 CPU-minutes.

| range | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| fast | -0.20 mV | 3.40 mV | -10.40 mV | 10.00 mV |
| slow | -0.12 mV | 3.92 mV | -11.89 mV | 11.65 mV |

The design aims at a 3 sigma of at most 15 mV over these 100 samples, so that a 10-sample mean
+- 3 sigma stays under 25 mV with good odds.

### Drawn biquad OTA

`layout/bq_ota.tcl` draws `bq_ota` with the kit's Magic device generators, and `make layout`
writes `build/gds/bq_ota.gds`. The input pair is a common centroid in two rows (ABBA over BAAB)
in its own n-well tied to `tail`, the sinks, loads and cascodes are interdigitated with dummies
at every row end, the CMFB capacitors sit in one row with end dummies, and the two halves are
mirrored about one vertical axis. The cell is 250.2 x 130.9 um (`bq_ota.area_um2` = 32789).
`signoff/bq_ota.toml` passes DRC (the KLayout deck and Magic), LVS, and the OTA gain row on
Magic's own extraction at all five corners (SIGNOFF PASS in the run above).

![bq_ota layout](doc/bq_ota_layout.png)

Magic writes each finger as its own device (166 MOSFETs against 58), which made the benches that
hold the biquad 2.3 to 2.8 times slower. `make extract` therefore runs `signoff extract` and then
`layout/merge_fingers.tcl`, which folds the fingers back into nf devices with their summed width
and junctions, drops the 16 shorted dummies and keeps all 326 extracted capacitors.
`signoff/gophase.toml` reads that netlist.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's
ranges, from `crossings/crossings.toml`, outside CI. The table is from its run on commit 1b2b1f0
(SIGNOFF PASS, 20 CPU-minutes). Every row holds at every crossing.

| row | unit | ss, 1.62 V, -40 C, typical R and C | ff, 1.62 V, 125 C, low R and C | ss, 1.62 V, -40 C, low R and C | ff, 1.98 V, 125 C, high R and C |
|---|---|---|---|---|---|
| bias start-up, 1 us and 1 ms ramps | us | 0.53, 0 | 0.33, 0 | 0.48, 0 | 0.18, 0 |
| TIA differential PM, fast / slow | deg | 82.3 / 81.2 | 79.9 / 79.8 | 82.2 / 80.9 | 80.2 / 80.9 |
| TIA common-mode PM, fast / slow | deg | 70.1 / 70.3 | 62.6 / 59.3 | 69.0 / 69.1 | 61.9 / 61.1 |
| mixer pole | kHz | 72.2 | 86.2 | 95.0 | 51.8 |
| OTA DC gain, fast / slow | dB | 66.3 / 67.2 | 60.5 / 66.5 | 66.3 / 67.2 | 63.9 / 68.0 |
| OTA differential PM, fast / slow | deg | 78.0 / 78.7 | 77.5 / 75.0 | 77.8 / 78.5 | 77.2 / 74.8 |
| OTA common-mode PM, fast / slow | deg | 80.7 / 84.8 | 84.2 / 85.6 | 82.4 / 85.7 | 81.3 / 84.3 |
| clock non-overlap | ns | 8.20 | 7.01 | 8.20 | 4.96 |
| clock advance | ns | 2.82 | 2.10 | 2.82 | 1.40 |
| biquad DC gain | V/V | 1.996 | 1.996 | 1.997 | 1.995 |
| biquad response at fclk/100 | dB | -3.20 | -3.23 | -3.20 | -3.20 |
| saturation margin at the 10 uA peak, slow / fast | mV | 27.6 / 38.0 | 11.0 / 35.1 | 30.8 / 39.5 | 8.1 / 37.2 |
| conversion gain, fast, 0.5 and 5 uA | dBOhm | | 95.00, 94.79 | | |
| sum-frequency term, fast | dB | | -57.2 | | |
| supply current, fast | mA | | 1.13 | | |

The thinnest margins are the OTA gain at ff, 1.62 V and 125 C (0.5 dB) and the mixer pole with
slow transistors and low passives (95 kHz against 100 kHz).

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
| `make test` | runs the measurement tests, draws and extracts `bq_ota`, then `signoff run` on `signoff/gophase.toml` and `signoff/bq_ota.toml`, and prints `signoff/pending` |
| `make layout` | draws `bq_ota` in Magic into `build/gds/bq_ota.gds` |
| `make extract` | extracts the drawn `bq_ota` and merges its fingers into `build/merged/bq_ota.spice` |
| `make layout-plot` | redraws `doc/bq_ota_layout.png` with KLayout (`$PYTHON_EXE`) |
| `make offset-100` | runs the dark benches with 100 mismatch samples at ss_cold (about 155 CPU-minutes) |
| `make crossings` | runs the block benches at the crossings of the specification's ranges |

`make test` is what CI runs, through `.ci/run`. To run one bench at one corner while you design,
use `signoff sim signoff/gophase.toml BENCH --corner tt`.

## Model and datasheet

`doc/datasheet.md` is the user guide with the results of both ranges, typical and worst, and the
area. The real-number SystemVerilog model (`model/`, one module a block, run in Icarus Verilog 13)
takes its parameters at each corner from block runs in the `model` bench: the TIA and mixer
transfers from a 0 to 10 uA photocurrent sweep, the mixer's loaded gain and pole from a 5 uA step
into its clocked C_g branch (`bq_gin`), each OTA's gain from the loop bench with its CMFB bank
load, and the biquad capacitors from `cells/bq.spice` with the MIM values at the corner. In the CI
run of commit 256bb1b it matched the transistors' 5 uA gain within 0.016 dB at every corner in
both ranges. `make sweep` runs the carrier-offset sweep on the model.

The planted faults are a start-up injector left on a stray net
(`tests/faults/startup_injector_open.patch`, caught by `bias_startup`), mixer loads typed 124 um
long in place of 214 um (`tests/faults/mixer_load_length.patch`, caught by the model's own gain
row `model_conv_gain_fast_tt`), and an input-pair finger wired to the other input
(`tests/faults/pair_finger_swapped.patch`, caught by LVS). gophase has no logic, so it has no
logic fault, no Icarus reset test and no OpenROAD flow.

| command | what it does (outside CI) |
|---|---|
| `make sweep` | carrier-offset and amplitude sweep on the model at tt, with its plot |
| `make waveform` | the 5 uA output waveform at tt in both ranges |
| `make plots` | the datasheet plots (installs gnuplot-nox when it is missing) |
| `make area` | the area estimate from device areas and the drawn `bq_ota` |

## Files

| folder | contents |
|---|---|
| cells | one subcircuit a block: `bias`, `tia`, `mixer`, `bq_ota`, `clkgen` (leaf cells), and `bq`, `gophase` |
| benches | ngspice testbenches, and their measurement includes |
| signoff | the configurations (`gophase`, `bq_ota`), the copy of the locked limits, `pending` |
| layout | the `bq_ota` layout script, the finger merge and the layout plot |
| crossings | the configuration of the crossings run and its table script |
| tests | measurement checks (`measure`), the finger-merge check (`layout`), their known-answer inputs (`cases`), planted faults (`faults`) |
| doc | design review, design notes, the layout plot |

## Run time

The CI run of commit 256bb1b, with the model bench, the recovery benches and three faults, passed
(gophase SIGNOFF PASS, 37 of 37 spec items, faults 2 of 2; bq_ota SIGNOFF PASS) and printed
"ci: total CPU time 165 min 6 s (limit 200 CPU-minutes)". The earlier runs below are kept for
their bench costs.

A whole `bash .ci/run` in a fresh clone of commit 1b2b1f0, with an empty HOME, took 25 min 47 s
on 8 cores and printed a total of 169 min 27 s of CPU time, against a budget of 200 CPU-minutes.
A second run on commit 6926373, which changed only the layout script's structure (the same GDS)
and the documents, took 21 min 48 s and 142 min 3 s of CPU time with the machine otherwise idle,
and gave the same verdicts. On a 2-core machine you should expect about 85 minutes. The 100 dark samples are about two
thirds of it.

The CPU time of the longer benches on one thread, from `signoff sim` on the final netlists with
up to six runs sharing the machine, is given below. The ota, tia, bias_start, clkgen_phases,
mixer_pole and headroom benches take under 25 s each.

| bench | tt | ff_cold |
|---|---|---|
| channel_fast | 139 s | 316 s |
| channel_slow | 147 s | 334 s |
| dark_nominal_fast (one dark sample) | 41 s | 91 s |
| dark_nominal_slow (one dark sample) | 49 s | 106 s |
| bq_response | 208 s | 416 s |
| bq_settle | 40 s | 65 s |

ff_cold still costs about twice tt, where it cost two to four times before the clock
generator's wire loads. The channel and dark benches use the KLU solver, which is about a fifth
faster there, and the other benches keep the default solver.
