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

The figures below are from the schematic (transistors with estimated wire loads). The tt columns
come from `signoff sim signoff/gophase.toml BENCH --corner tt`, and the worst-corner column from
the whole `signoff run` of `make test` over tt, ss_cold, ss_hot, ff_cold and ff_hot, whose table
is left in `build/signoff/gophase/spec/table.md`. Rows not met yet are listed in `signoff/pending`.

| row | limit | fast, tt | slow, tt | worst over corners | bench |
|---|---|---|---|---|---|
| conversion gain, 0.5 uA | 95.5 to 96.5 dBOhm at tt, 93.5 to 98.5 at every corner | 96.08 | 95.94 | 94.38 (slow, ff_hot) to 97.18 (fast) | channel_fast, channel_slow |
| conversion gain, 5 uA | as above | 95.87 | 95.71 | as above | channel_fast, channel_slow |
| sum-frequency term | at most -30 dB | -58.9 | -45.1 | -44.3 (slow, ff_cold) | channel_fast, channel_slow |
| dark offset, mean +- 3 sigma of 10 samples | within +-25 mV | | | 17.7 fast, 19.7 slow (ss_cold) | channel_dark_fast, channel_dark_slow |
| supply current | at most 1.2 mA fast, 0.35 mA slow (stretch), at tt | 0.724 | 0.231 | | channel_fast, channel_slow |
| TIA input noise at the carrier | at most 1.5 pA/rtHz (stretch), at tt | 0.87 | 1.11 | | tia_noise |
| biquad OTA DC gain | at least 60 dB | 70.1 | 66.9 | 66.5 fast (ss_hot), 64.8 slow (ss_cold) | ota_fast, ota_slow |
| biquad OTA differential PM, worse loop | at least 55 deg | 84.5 | 83.0 | 81.9 (slow, ff_hot) | ota_fast, ota_slow |
| biquad OTA common-mode PM, worse loop | at least 45 deg | 79.2 | 84.4 | 75.6 (fast, ss_cold) | ota_fast, ota_slow |
| biquad settling error, largest update | at most 0.1% | 0.004 | | 0.065 (ss_hot) | bq_settle |
| TIA differential PM | at least 45 deg | 82.0 | 82.6 | 81.5 (fast, ff_hot) | tia_fast, tia_slow |
| TIA common-mode PM | at least 45 deg | 61.8 | 65.1 | 50.8 (fast, ff_hot) | tia_fast, tia_slow |
| bias start-up, 1 us and 1 ms ramps | at most 20 us | 0.23 and 0 | | 0.48 (ss_cold) | bias_start |

The project's own rows check the plan review's cases on the blocks alone. Over the corners the
mixer load pole lies between 52 and 94 kHz (at most 100 kHz), the biquad DC gain between 1.994
and 1.997 with its response at fclk/100 3.20 dB below DC, the clock non-overlap between 4.0 and
9.96 ns with a 1.15 to 2.67 ns advance. The least saturation margin of the TIA output devices and
the mixer pair at the 10 uA peak is 52 mV at tt but -103 mV at ss_hot in the fast range, which is
open in `signoff/pending`.

## Using it

You need the `signoff` command, ngspice 45, tclsh 8.6 and make, and the SKY130 PDK under
`$PDK_ROOT`. `signoff` is the project's sign-off: its last line says the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs the whole channel at tt in both ranges and prints the conversion gains |
| `make test` | runs the measurement tests, then `signoff run` on `signoff/gophase.toml`, and prints `signoff/pending` |

`make test` is what CI runs, through `.ci/run`. To run one bench at one corner while you design,
use `signoff sim signoff/gophase.toml BENCH --corner tt`.

## Not built yet

The real-number SystemVerilog model and its comparison with the transistors, the drawn and
extracted `bq_ota`, the planted faults and the datasheet are not built yet, and each stands in
`signoff/pending`. gophase has no logic, so it has no logic fault, no Icarus reset test and no
OpenROAD flow.

## Files

| folder | contents |
|---|---|
| cells | one subcircuit a block: `bias`, `tia`, `mixer`, `bq_ota`, `clkgen` (leaf cells), and `bq`, `gophase` |
| benches | ngspice testbenches, and their measurement includes |
| signoff | the configuration, the copy of the locked limits, `pending` |
| tests | measurement checks (`measure`), their known-answer circuits (`cases`) |
| doc | design review, design notes |

## Run time

CPU time of each bench at tt on one thread, from the runs above: channel_fast 2 min 36 s,
channel_slow 2 min 51 s, bq_response 2 min 46 s, bq_settle 50 s, ota_fast 17 s, ota_slow 9 s,
clkgen_phases 10 s, and tia_fast, tia_slow, tia_noise, bias_start, headroom and mixer_pole under
4 s each. A channel_dark_fast sample of 60 us took about 80 s, and the dark runs now stop at 40 us
(fast) and 280 us (slow). The offset rows run ten samples at each of five corners in both ranges,
100 runs in all, which is most of a CI run. A whole `bash .ci/run` in a fresh clone took 32 min
on 8 cores and 190 CPU-minutes, so on 2 cores you should expect about an hour and a half.
