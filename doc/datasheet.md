# gophase datasheet

gophase is a heterodyne (lock-in) demodulation channel for a pixel or a column of an optical
sensor, in SKY130 on 1.8 V devices. A photocurrent tone on `pd` is converted by a fully
differential TIA, multiplied by the reference in a Gilbert mixer, and filtered by a fully
differential Fleischer-Laker switched-capacitor biquad (f0 = fclk/98.1, Q = 0.710, DC gain 2). The
output is a differential baseband voltage, held over each clock period. The `speed` pin selects a
fast range (200 kHz carrier, 4 MHz clock) or a slow range (25 kHz carrier, 500 kHz clock).

Each figure below names its run and its source. "CI" is the whole `signoff run` of `.ci/run` in a
fresh clone of commit 00e0a7f (SIGNOFF PASS for `signoff/gophase.toml` and `signoff/bq_ota.toml`).
Its transistor figures come from the drawn and extracted `bq_ota` (fingers merged back) with the
other blocks as schematics with estimated wire loads. The TIA and the biquad's capacitor array
have been drawn since, and the figures of their runs (the area, supply rejection and ambient light)
name them. "Model" figures come from the real-number SystemVerilog model with its parameters
taken from block runs at the same corner.

## Pins

| pin | direction | level | description |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | one supply, no power-down |
| pd | input | near VOCM_TIA, 0.97 V at tt | photodiode cathode, the photocurrent flows out of `pd` |
| pdd | input | as `pd` | matched 2 pF dummy |
| ref | input | CMOS, 0 to vdd | reference carrier, square wave at fc, 50% duty, in phase with the tone |
| clk | input | CMOS, 0 to vdd | master clock, square wave at exactly 20 fc, 50% duty |
| speed | input | CMOS, 0 to vdd, static | 1 for the fast range, 0 for the slow range |
| outp, outn | output | common mode vdd/2 | baseband, positive for a tone in phase with `ref` |

Every figure below was measured with `ref` and `clk` driven through 1 kohm from sources with
1 ns edges, and `speed` through 10 kohm. Faster edges are fine, while edges slower than a few
nanoseconds eat into the biquad's non-overlap (3.7 to 9.2 ns over the corners) and were not tested.
gophase has no power-down input: its bias runs whenever vdd is up, so you power it down by
removing vdd.

## Output

The outputs sit at VCM_OUT, which the bias cell makes as half the supply (0.9 V at 1.8 V). The
baseband is 2/pi Rf K A, about 0.32 V differential at A = 5 uA, so each side moves by about
0.16 V. Every figure was measured with 1 pF to ground on each side, and that is the load you can
drive. A resistive load takes charge from the held output and was not tested.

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
largest update of either integrator settles to 0.066% at worst (CI, `bq_settle`, ss_cold, the
first integrator) and 0.003% at tt before `clk` falls. The output carries a ripple at the
carrier, so average it over whole carrier periods. The dark-to-5 uA step settles to 1% in about
27 us (fast) and 197 us (slow) at tt, the figures of the release before (`recovery_fast` and
`recovery_slow` in CI hold twice those times).

## Results

Typical is tt. Worst is over tt, ss_cold, ss_hot, ff_cold and ff_hot (CI). The biquad OTA is the
drawn and extracted layout, and the other blocks are schematics with estimated wire loads.

| parameter | fast typ | fast worst | slow typ | slow worst | source |
|---|---|---|---|---|---|
| conversion gain at 0.5 uA (dBOhm) | 96.16 | 94.91 to 97.25 | 96.05 | 94.72 to 97.19 | CI, channel benches |
| conversion gain at 5 uA (dBOhm) | 95.93 | 94.79 to 96.81 | 95.76 | 94.38 to 96.73 | CI, channel benches |
| sum-frequency term (dB re baseband) | -59.2 | -56.5 (ff_cold) | -45.1 | -44.3 (ff_cold) | CI |
| carrier ripple at fc (dB re baseband) | -31.0 | -28.9 (ff_cold) | -22.0 | -21.8 (ff_cold, ff_hot) | CI, `ripple_rel_db` of the channel benches |
| supply current (mA) | 0.816 | | 0.254 | | CI, channel benches |
| offset, mean +- 3 sigma of 10 samples (mV) | -10.8 to 14.4 | -11.3 to 14.9 (ss_cold) | -11.8 to 15.6 | -12.4 to 16.4 (ss_cold) | CI, dark benches |
| dark output without mismatch (mV) | 0.001 | | -0.006 | | CI, `dark_nominal_*` |
| TIA input noise at fc (pA/rtHz), estimate from .noise | 0.86 | | 1.02 | | CI, `tia_noise` |
| biquad f0 (fitted) | fclk/98.14 | fclk/98.09 to fclk/98.16 | the same | | CI, `bq_response` (fast range; f0 scales with fclk) |
| biquad Q (fitted) | 0.710 | 0.709 to 0.710 | the same | | CI, `bq_response` |
| biquad DC gain | 1.997 | 1.996 | the same | | CI, `bq_response` |
| biquad OTA DC gain with the CMFB bank load (dB) | 66.7 | 64.7 (ss_hot) | 67.4 | 63.6 (ss_cold) | CI |
| biquad OTA differential PM (deg) | 71.9 | 70.4 | 72.2 | 69.3 | CI |
| biquad OTA common-mode PM (deg) | 87.9 | 86.9 | 89.7 | 88.5 | CI |
| TIA differential PM (deg) | 76.9 | 75.5 | 76.1 | 75.0 | CI |
| TIA common-mode PM (deg) | 75.1 | 61.9 | 71.7 | 60.7 | CI |
| least saturation margin at the 10 uA peak (mV) | 109.0 | 55.8 (ss_hot) | 67.6 | 58.0 (ss_cold) | CI, `headroom` |
| bias start-up, 1 us ramp (us) | 0.31 | 0.53 (ss_cold) | | | CI, `bias_start` |
| model minus transistors at 5 uA (dB) | 0.012 | -0.000 to 0.012 | 0.000 | -0.013 to 0.003 | CI, `model` |

The noise is a `.noise` estimate of the TIA alone, because ngspice has no periodic noise analysis
and its devices are silent in transient. The supply rejection and the DC photocurrent that the
channel accepts have not been measured yet.

The channel's own bias mirrors (`chbias`) were split out of the bias cell after the run of
00e0a7f. In the CI run of commit ed9b9f2 the conversion gains at tt are within 0.01 dB of the
table, and the supply current is 0.828 mA (fast) and 0.268 mA (slow), because the reference
sinks and the channel's diodes add about 12 uA.

### Gain over amplitude

Model at tt (`make sweep`, the sweep bench of `doc/datasheet.toml`), run on the circuits of
256bb1b and not again since the OTA, mixer, TIA and C_e changed:

| amplitude (uA) | 0.5 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| fast (dBOhm) | 96.09 | 96.08 | 96.06 | 96.02 | 95.96 | 95.87 |
| slow (dBOhm) | 95.93 | 95.93 | 95.90 | 95.86 | 95.79 | 95.70 |

The gain falls at large amplitude because the photocurrent's DC part moves the mixer's operating
point to where its slope is lower.

### Offset over 100 samples

`make offset-100` at ss_cold, run once on commit d9bc865 (transistors, extracted `bq_ota`):

| range | mean (mV) | sigma (mV) | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| fast | 0.52 | 3.49 | -9.96 | 11.01 |
| slow | 0.51 | 3.90 | -11.18 | 12.20 |

### Recovery

CI, `recovery_fast` and `recovery_slow`, time until the carrier-period average is and stays
within 1% of its level. The limits are twice the tt settling time of the range.

| event | limit | tt | ss_hot |
|---|---|---|---|
| overrange of 10 uA for 15 us, fast | 53 us | 23.1 us | 20.5 us |
| `ref` held low for ten periods, fast | 53 us | 29.5 us | 30.5 us |
| `clk` held low for ten periods, fast | 53 us | 11.6 us | 2.8 us |
| change to the fast range | 53 us | 29.2 us | 30.1 us |
| change to the slow range | 393 us | 136.0 us | 138.6 us |

Runs outside CI at ss_cold, ff_cold and ff_hot were made on the circuits of 256bb1b only, where
they were also within these limits.

### Carrier-offset response

Model at tt (`make sweep`, on the circuits of 256bb1b, not run again). The baseband level relative to the in-phase gain is -4.4 dB (fast) and
-3.2 dB (slow) at an offset of f0, and -15.8 dB and -12.3 dB at 2 f0. At an offset of 5 f0 (one
carrier) the tone lands at DC or at 2 fc, where other mixing products fall on the same output
frequency, so the curve bends there.

![carrier-offset response](carrier_offset.png)

### Conversion gain over corners and the output at 5 uA

The first plot is from the CI run of commit 00e0a7f (`make plots` on its `values.csv`). The second
is from `make waveform` at tt on the cells of 256bb1b and was not drawn again.

![conversion gain over corners](conv_gain_corners.png)

![output at 5 uA](output_5ua.png)

### Power-up

The time from power-up to a valid output is measured on the whole channel with a 0.5 uA tone on
`pd` from the start, from a supply ramp of 1 us and of 1 ms, with `ref`, `clk` and `speed` rising
with the supply (`make powerup`, the power-up benches of `doc/datasheet.toml`). It is the time until
the carrier-period average of the output is and stays within 1% of its settled value. The table is
from `make powerup` at commit 0f5abcd, with the channel's own bias mirrors. Times are in
microseconds from the start of the ramp.

| corner | range | ramp | output valid | VCM_OUT within 1 mV | VOCM_TIA within 1 mV | bias current within 5% |
|---|---|---|---|---|---|---|
| tt | fast | 1 us | 29.1 | 19.2 | 3.2 | 1.2 |
| tt | fast | 1 ms | 912 | 999 | 992 | 901 |
| tt | slow | 1 us | 194.6 | 62.6 | 4.4 | 2.8 |
| tt | slow | 1 ms | 962 | 1000 | 992 | 901 |
| ss_cold | fast | 1 us | 31.3 | 21.1 | 3.9 | 1.4 |
| ss_cold | fast | 1 ms | 931 | 999 | 993 | 923 |
| ss_cold | slow | 1 us | 194.7 | 78.0 | 5.0 | 3.0 |
| ss_cold | slow | 1 ms | 993 | 999 | 993 | 923 |

After a fast supply ramp the biquad sets the time, not the references. The bias current is within
5% by 3 us and VOCM_TIA within 1 mV by 5 us, VCM_OUT settles with the biquad at 19 to 21 us
(fast) and 63 to 78 us (slow), and the output follows at about five (fast) and four (slow) of the
biquad's time constants. After a 1 ms ramp the output is valid before the ramp ends, from 91% to
99% of it, and the references and bias follow the supply. Allow 32 us (fast) and 195 us (slow)
after the supply is up before you read the output. The split of the bias mirrors into each
channel moved these times by less than 1 us after a fast ramp (29.4, 31.7, 195.0 and 193.9 us
from the same benches at commit 187c08d, before the split).

### Supply rejection

A 50 mV sine on `vdd` at fc, at 2 fc and at fclk/100, with a 0.5 uA tone on `pd`, moves the
settled output by the amounts below, referred to the input as a photocurrent through the run's own
conversion gain (`make psrr` on commit 88f3ad9, drawn TIA, capacitor array and `bq_ota`, no
mismatch). The figure is the worst over the sine's phase, from three phases 120 degrees apart for
fc and 2 fc and 25 positions over one period for fclk/100. The dB figure is the output change over
the 50 mV on the supply.

| range, corner | at fc (nA, dB) | at 2 fc (nA, dB) | at fclk/100 (nA, dB) |
|---|---|---|---|
| fast, tt | 0.96, -58.2 | 0.52, -63.7 | 0.79, -60.0 |
| fast, ss_hot | 1.60, -52.8 | 0.71, -59.8 | 0.88, -58.0 |
| slow, tt | 1.85, -52.6 | 0.60, -62.4 | 1.26, -55.9 |
| slow, ss_hot | 1.69, -52.3 | 0.69, -60.1 | 1.33, -54.4 |

The bench resolves about 0.3 nA (its tt runs with a 1 uV sine, before the TIA and array were drawn,
read 0.1 to 0.3 nA), so read
these figures as 1 to 2 nA for 50 mV at worst, about 0.4% of a 0.5 uA tone. With no mismatch the
supply sine is mostly common mode, so a real die can be worse. The phase of the worst case is not
resolved, because a tighter time step turned it by about 180 degrees.

### Ambient light

A DC photocurrent under the 0.5 uA tone (ambient light, on top of the tone's own DC) is accepted
until the conversion gain moves by 1 dB (`make ambient` on commit 88f3ad9, drawn TIA and capacitor
array). In every case the gain moved by 1 dB before a saturation margin of the headroom bench
reached zero. The limit is the mixer's output swing of about 0.7 V, which clips first and which
the headroom bench does not see.

| range | tt | ss_cold |
|---|---|---|
| fast | 9.62 uA | 8.88 uA |
| slow | 8.89 uA | 7.63 uA |

The DC photocurrent also comes out at fc as ripple on the baseband, because the square-wave
reference moves it to fc and the biquad takes only about 28 dB off there. The ripple's fc
component over the settled baseband:

| ambient DC (uA) | DC over tone amplitude | fast, tt (dB) | fast, ss_cold (dB) | slow, tt (dB) | slow, ss_cold (dB) |
|---|---|---|---|---|---|
| 0 | 1 | -31.0 | -32.5 | -22.0 | -22.3 |
| 2 | 5 | -17.0 | -18.7 | -8.0 | -8.3 |
| 4 | 9 | -11.9 | -13.6 | -2.8 | -3.1 |
| 6 | 13 | -8.6 | -10.3 | +0.5 | +0.3 |
| 8 | 17 | -6.1 | -7.7 | +3.1 | +3.1 |
| 10 | 21 | -3.8 | -4.9 | +5.4 | +5.9 |

In the slow range the ripple equals the baseband at about 13 times the tone's DC, so average the
output over whole carrier periods there when ambient light is strong.

## Column

`column` is four channels on one bias cell, its references and one supply. Each channel takes
the constant-gm current and I_Z from its own pair of the bias cell's sinks and makes its block
currents with its own mirrors, so a drop along the supply moves no channel's bias, and it keeps its
own clock generator. VOCM_TIA, VCM_IN and VCM_OUT are shared and decoupled at the bias cell. Each
channel carries 12.8 pF of supply decoupling in the upper MIM over its blocks.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | as for the channel, through the package |
| speed, ref, clk | input | as for the channel, shared by the four channels |
| pd1 to pd4, pdd1 to pdd4 | input | photodiode and dummy of each channel |
| outp1, outn1 to outp4, outn4 | output | baseband of each channel, 1 pF load a side |

The figures were measured with 1 ohm and 2 nH on each of `vdd` and `vss`, and with the wire loads
of four channel pitches of about 252 um on `clk`, `ref`, the references and the supply rails.
Channels 1, 3 and 4 carry a 0.5 uA tone, and channel 2 is pulsed from dark to 5 uA and back. The
cross-talk is the victim's level with the aggressor on less the mean of its levels before and
after, over the aggressor's own change. Each run holds two mismatch draws.

| parameter | fast, tt (CI) | fast, ss_hot | slow, tt |
|---|---|---|---|
| worst cross-talk (dB) | -97.2 and -85.1 | -87.5 and -92.2 | -77.8 and -90.1 |
| conversion gain of each channel (dBOhm) | 95.69 to 96.26 | 96.45 to 97.38 | 95.43 to 96.08 |
| column supply current (mA) | 2.66 and 3.22 | 2.71 and 3.19 | 0.79 and 0.95 |

The CI figures are from the CI run of commit ed9b9f2. The ss_hot and slow-range figures are from
`make column-ss-hot` and `make column-slow` on commit ed9b9f2. The supply current differs by
0.56 mA between the two draws because the bias core's current spreads with mismatch (sigma
8.7% of the OTA bias over 10 draws of `bias_start`). A cross-talk figure below about -80 dB is
the solver's floor, not a property of the circuit. In an encoder, a fraction e of channel A in
channel B moves the interpolated angle by up to e radians, so -60 dB keeps that error under
1/6000 of a period.

When the aggressor is driven to 10 uA for 30 us (`make column-overrange` at tt, commit 0f5abcd),
the worst cross-talk is -96.0 and -93.6 dB, no victim moves by more than 0.036 mV, and the
aggressor's own output is back within 1% 26.0 us after the overrange ends. If a channel's `ref`
input is left open (`make column-open-phase`, the same commit), that channel moves by -49 mV with
its tone instead of about +31 mV, its gain and the worst cross-talk are not given, and the
column's rows fail.

## Area

`bq_ota`, the TIA's core and feedback network and the biquad's capacitor array are drawn, and
their areas are the bounding boxes that signoff reports (`*.area_um2`). The other blocks are not
drawn yet, and their figures are an estimate from device areas (`make area`, `doc/area.tcl`).
MIM area is taken times 1.3, and every other device area times the drawn `bq_ota`'s own ratio of
cell area to MOS and resistor area (2.66). Routing between blocks is not included.

| block | how | area (um2) |
|---|---|---|
| two bq_ota | drawn, CI of commit 74cd53e | 19906 |
| bq_array (biquad capacitors and switches) | drawn, `signoff/bq_array.toml` on commit 583d05d | 25280 |
| tia_core and tia_feedback | drawn, `signoff/tia.toml` on commit 583d05d | 13076 |
| mixer (33 pF of C_L) | estimate | 24522 |
| bias (references and decoupling) | estimate | 14099 |
| channel bias mirrors | estimate | 614 |
| clkgen | estimate | 188 |
| total | drawn and estimate | 97685 |

The drawn capacitor array is 3.4 times its device estimate of 7419 um2, because its 5555 um2 of
MIM sits in a ring of dummy units with wide gaps and switch rows beneath, and the drawn TIA is 9%
under its estimate of 14351 um2. A column takes one bias cell and four channels of 83586 um2
each, about 348,000 um2 before routing.

![bq_ota layout](bq_ota_layout.png)

![TIA core and feedback network layout](tia_layout.png)

![bq_array layout](bq_array_layout.png)
