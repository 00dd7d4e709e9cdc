# gophase datasheet

gophase is a heterodyne (lock-in) demodulation channel for a pixel or a column of an optical
sensor, in SKY130 on 1.8 V devices. A photocurrent tone on `pd` is converted by a fully
differential TIA, multiplied by the reference in a Gilbert mixer, and filtered by a fully
differential Fleischer-Laker switched-capacitor biquad (f0 = fclk/100, Q = 0.7, DC gain 2). The
output is a differential baseband voltage, held over each clock period. The `speed` pin selects a
fast range (200 kHz carrier, 4 MHz clock) or a slow range (25 kHz carrier, 500 kHz clock).

Each figure below names its run and its source. "CI" is the whole `signoff run` of `.ci/run` in a
fresh clone of commit 256bb1b (SIGNOFF PASS for `signoff/gophase.toml` and `signoff/bq_ota.toml`).
Its transistor figures come from the drawn and extracted `bq_ota` (fingers merged back) with the
other blocks as schematics with estimated wire loads. "Model" figures come from the real-number
SystemVerilog model with its parameters taken from block runs at the same corner.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| pd | input | photodiode cathode, the photocurrent flows out of `pd` |
| pdd | input | matched 2 pF dummy |
| ref | input | reference carrier, CMOS square wave at fc, 50% duty |
| clk | input | master clock, CMOS square wave at 20 fc, 50% duty |
| speed | input | static level, 1 for the fast range, 0 for the slow range |
| outp, outn | output | baseband, positive for a tone in phase with `ref`, 1 pF load a side |

## Operating conditions

| parameter | fast | slow |
|---|---|---|
| carrier fc | 200 kHz | 25 kHz |
| clock fclk | 4 MHz | 500 kHz |
| photocurrent | A (1 + sin 2 pi fc t), A from 0.5 to 5 uA | the same |
| photodiode capacitance | 2 pF, with a 2 pF dummy on `pdd` | the same |
| supply and temperature | 1.62 to 1.98 V, -40 to 125 C | the same |

## Using the channel

Drive `ref` in phase with the tone and `clk` at exactly 20 times the carrier. The output moves while
`clk` is high (phase 1) and is held while `clk` is low, so sample it while `clk` is low. The
largest update settles to 0.019% at worst (CI, `bq_settle`, ss_hot) and 0.007% at tt before `clk`
falls. The output carries a ripple at the carrier, so average it over whole carrier periods. The
dark-to-5 uA step settles to 1% in 27 us (fast) and 197 us (slow) at tt (CI, `recovery_fast`,
`recovery_slow`).

## Results

Typical is tt. Worst is over tt, ss_cold, ss_hot, ff_cold and ff_hot (CI).

| parameter | fast typ | fast worst | slow typ | slow worst | source |
|---|---|---|---|---|---|
| conversion gain at 0.5 uA (dBOhm) | 96.07 | 94.81 to 97.18 | 95.94 | 94.62 to 97.11 | CI, channel benches |
| conversion gain at 5 uA (dBOhm) | 95.85 | 94.69 to 96.75 | 95.69 | 94.36 to 96.69 | CI, channel benches |
| sum-frequency term (dB re baseband) | -58.9 | -56.3 (ff_cold) | -45.1 | -44.3 (ff_cold) | CI |
| carrier ripple at fc (dB re baseband) | -31.1 | -28.9 (ff_cold) | -22.0 | -21.8 (ff_cold) | CI, `ripple_rel_db` of the channel benches |
| phase lag of the TIA at fc (deg) | 2.60 | 3.47 (ss_hot) | 0.39 | 0.52 (ss_hot) | CI, the model bench's TIA block run |
| supply current (mA) | 0.80 | 1.19 (ff_hot) | 0.25 | 0.28 (ff_hot) | CI, channel benches |
| offset, mean +- 3 sigma of 10 samples (mV) | -8.6 to 8.5 | -9.0 to 9.1 (ss_cold) | -9.4 to 9.5 | -10.4 to 10.6 (ss_cold) | CI, dark benches |
| TIA input noise at fc (pA/rtHz), estimate from .noise | 0.87 | | 1.10 | | CI, `tia_noise` |
| biquad OTA DC gain with the CMFB bank load (dB) | 65.4 | 61.2 (ss_hot) | 67.8 | 67.2 (ss_cold) | CI |
| biquad OTA differential PM (deg) | 77.5 | 76.2 | 76.9 | 74.4 | CI |
| biquad OTA common-mode PM (deg) | 82.2 | 79.1 | 85.6 | 83.9 | CI |
| TIA differential PM (deg) | 80.9 | 79.6 | 80.8 | 79.8 | CI |
| TIA common-mode PM (deg) | 66.7 | 60.8 | 66.8 | 58.0 | CI |
| bias start-up, 1 us ramp (us) | 0.31 | 0.53 (ss_cold) | | | CI, `bias_start` |
| model minus transistors at 5 uA (dB) | 0.013 | 0.0006 to 0.013 | 0.002 | -0.013 to 0.016 | CI, `model` |

The phase lag is the TIA's own, from its AC run at the carrier. It sets the channel's phase error,
because the mixer's LO path adds only its gate delays. The noise is a `.noise` estimate of the TIA
alone, because ngspice has no periodic noise analysis and its devices are silent in transient.

### Gain over amplitude

Model at tt (`make sweep`, the sweep bench of `doc/datasheet.toml`, on the circuits of
256bb1b):

| amplitude (uA) | 0.5 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| fast (dBOhm) | 96.09 | 96.08 | 96.06 | 96.02 | 95.96 | 95.87 |
| slow (dBOhm) | 95.93 | 95.93 | 95.90 | 95.86 | 95.79 | 95.70 |

The gain falls at large amplitude because the photocurrent's DC part moves the mixer's operating
point to where its slope is lower.

### Offset over 100 samples

`make offset-100`, run on the cells of 256bb1b (transistors, extracted `bq_ota`):

| corner, range | mean (mV) | sigma (mV) | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| tt, fast | 0.25 | 3.28 | -9.58 | 10.07 |
| tt, slow | 0.26 | 3.64 | -10.67 | 11.20 |
| ss_cold, fast | 0.24 | 3.46 | -10.13 | 10.61 |
| ss_cold, slow | 0.26 | 3.97 | -11.65 | 12.18 |

### Recovery

CI, `recovery_fast` and `recovery_slow`, time until the carrier-period average is and stays
within 1% of its level. The limits are twice the tt settling time of the range.

| event | limit | tt | ss_hot |
|---|---|---|---|
| overrange of 10 uA for 15 us, fast | 53 us | 22.7 us | 18.6 us |
| `ref` held low for ten periods, fast | 53 us | 30.2 us | 31.1 us |
| `clk` held low for ten periods, fast | 53 us | 11.6 us | 2.6 us |
| change to the fast range | 53 us | 26.8 us | 22.0 us |
| change to the slow range | 393 us | 139.3 us | 141.7 us |

Runs outside CI at ss_cold, ff_cold and ff_hot were also within these limits (longest 24.3 us for
the overrange and 14.3 us for the clock stop at ff_cold, 27.8 us for the change to fast at ss_cold).

### Carrier-offset response

Model at tt (`make sweep`). The baseband level relative to the in-phase gain is -4.4 dB (fast) and
-3.2 dB (slow) at an offset of f0, and -15.8 dB and -12.3 dB at 2 f0. At an offset of 5 f0 (one
carrier) the tone lands at DC or at 2 fc, where other mixing products fall on the same output
frequency, so the curve bends there.

![carrier-offset response](carrier_offset.png)

### Conversion gain over corners and the output at 5 uA

The first plot is from the CI run of commit 6926373 (`make plots`), whose conversion gains equal
those of 256bb1b. The second is from `make waveform` at tt on the cells of 256bb1b.

![conversion gain over corners](conv_gain_corners.png)

![output at 5 uA](output_5ua.png)

## Area

`bq_ota` is drawn: 250.2 x 130.9 um, `bq_ota.area_um2` = 32789 (CI). The rest is an estimate from
device areas (`make area`, `doc/area.tcl`), with MIM area times 1.3 and every other device area
times the drawn OTA's ratio of cell to device area (9.56). Routing between blocks is not included.

| block | estimate (um2) |
|---|---|
| bias | 21114 |
| tia | 21974 |
| mixer | 32145 |
| clkgen | 677 |
| two bq_ota, drawn | 65578 |
| biquad capacitors and switches | 8056 |
| total, estimate | 149543 |

![bq_ota layout](bq_ota_layout.png)
