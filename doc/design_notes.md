# Design notes

Each entry is a failure met while designing gophase, with its cause and the fix.

## Bias

- The first start-up pull-up, a pfet_01v8 W 0.42 L 20, aborted at the ss corner ("Pclm is not
  positive") because that size falls in a model bin that is broken there. It is now two stacked
  L 10 devices.
- A plain pfet_01v8 mirror needed a V_SG of about 1.2 V at 2.5 uA, which leaves no room at 1.62 V.
  Every mirror in the cell is lvt.
- VOCM_TIA came out at 1.09 V at tt and 1.13 V at ss_cold, above the 1.07 V ceiling there. The
  replica (and the mixer input pair it copies) was an nfet_01v8_lvt W 4 L 1, whose V_GS at 10 uA
  is 0.61 V at tt and 0.66 V at ss_cold, well above the plan's hand estimate. Both devices are now
  W 30 L 0.5, which gives 0.97 V at tt and 1.04 V at ss_cold.

## TIA

- At ss_hot in the fast range, with the 10 uA peak, outp sat at 1.20 V and left 0.42 V for the PMOS
  folding source and cascode. They need about 0.23 V and 0.16 V to saturate there, and the cascode
  bias held the folding sources 86 mV into saturation, so the outp cascode XMPCP had 0.10 V across
  it and a margin of -103 mV. The cascodes and their replicas (XMPCB, XMPBC, XMA4C) are now twice
  as wide, the fixed folding sources have twice the W/L per unit and the controlled ones 1.5 times
  the width, which takes about 70 mV off the two V_DSAT together. XMPCA is three times as wide and
  holds the folding sources 25 to 100 mV into saturation. The TIA devices now keep at least 25 mV
  (XMCp at ss_cold in the slow range), and the least margin of the row is 12.8 mV, in the mixer
  tail at ss_hot in the slow range.
- Widening the cascodes together with their replica XMPCB left the margin at -102 mV. The folding
  source V_SD is the drop across XMPCA plus V_SG of XMPCB less V_SG of the cascode, and the wider
  replica raised the folding source V_SD by 31 mV. XMPCA had to be resized as well.
- A wider XMPCA raised vbpc, which also gates XMPN, so vbn fell and the NMOS sinks dropped out of
  saturation (-3.5 mV at ss_hot). XMPN is kept at half the width of XMPCA.
- Controlled folding sources at L 0.35, tried for a lower V_DSAT at the same gate area, had a V_SG
  of only 0.22 V at ff_hot, below their own V_SD. Their cascoded replica XMA4 cannot reach that
  V_SD, so the mirror ratio grew and the output common mode rose 40 to 80 mV above VOCM_TIA at
  ff_hot. With six fixed units it passed 100 mV, and the opened-loop bench failed its
  operating-point check. They are L 0.5. Note that XMA4C still runs in triode at ff_hot, which
  leaves the output common mode 45 to 62 mV above VOCM_TIA there with no photocurrent.
- XMA4 as a plain diode, without XMA4C, sat at a V_SD of 0.66 V at ss_cold against 0.17 V on the
  controlled sources. The mirror ratio fell from 4 to about 2, and the output common mode sat
  154 mV below VOCM_TIA, so the cascode stays.
- The common-mode loop margin was 50.8 deg at ff_hot in the fast range, and 50.4 deg once the loop
  benches took their bias from the bias cell, which gives 14.4 uA there instead of 10 uA. The pole
  at `cmctl` sat near 70 MHz against a 53 MHz crossover. The common-mode pair XMA1 and XMA2 is now
  L 2, which brings the crossover down to 32 MHz and the margin up to 60.8 deg (58.0 deg in the
  slow range).
- The longer common-mode pair cut the common-mode loop gain, and at the 10 uA peak in the slow
  range the output common mode fell 37 mV below VOCM_TIA at ss_hot, which left the mixer tail
  1.9 mV of margin. Five fixed folding units balanced the common-mode amplifier with no
  photocurrent, so the controlled sources had to carry all of it. Six units balance it at 5 uA in
  the slow range.

- With the mixer repaired, the TIA set the least margin of the headroom row: 24.6 mV (XMCp, ss_cold,
  slow) and 29.8 mV (XMPCP, ss_hot, fast). Doubling every NMOS mirror, the folding sources, the
  cascodes and their replicas took the folding sources to 122 mV but left XMPCP 19 mV, because
  only 0.39 V stays above outp at ss_hot and the wider replicas raised the folding V_SD. XMPCA is
  wider (W 9) to hand that voltage back to the cascode, and more of the folding current comes from
  the fixed sources (8 units).
- Controlled folding sources of W 135 met 53 mV everywhere but took the TIA common-mode margin to
  44.8 deg at ff_hot (slow), since the cmctl node's capacitance tripled. They are W 90, and the
  common-mode amplifier runs at twice its current and width, which gives 60.7 deg there and keeps
  every TIA device at least 55.7 mV.
- A headroom deck run by ngspice without the project's `.spiceinit` (`ngbehavior=hsa`) read
  XMPCP 15.7 mV against 29.8 mV under `signoff`. Hand-made decks must carry that file.

## Mixer

- The first R_s of 61 kohm gave a loaded G_mix of -1.5 dB. The lvt pair's gm at 10 uA was lower
  than the 2/gm = 10 kohm estimate. R_s was shortened, and set again when the pair was widened.

- With the conducting quad devices added to the headroom row, XM3 read -33.4 mV (fast) and
  -16.7 mV (slow) at ss_hot, and the tails (W/L 2, V_DSAT about 0.2 V) 12.8 mV. A wider lvt quad
  made it worse (-63 mV), because the conducting device's drain sits about 0.6 V below its gate at
  the peak, so its margin is set by V_T and body effect, not by overdrive. The quad is standard
  V_T, and the tails are W/L 16 at L 1, since the quad commutates tail mismatch to fc.
- A standard-V_T quad at 4/0.5 pulled the pair drains down and left the pair 15.9 mV at ss_cold
  (fast). The quad is 16/0.2, whose lower V_GS lifts the pair drains again. L 0.15 lost V_T to
  short-channel roll-off (19 mV on the quad) and L 1 left the quad 32 mV. Every mixer device now
  keeps at least 68 mV.

## Clock generator

- The first non-overlap was 2.5 ns at tt, below the 3 ns floor, and the advance was 1.0 ns at
  ff_cold, on its floor. The delay stages were lengthened to L 3 and L 1.6, which gives
  4.0 to 8.8 ns and 1.15 to 2.7 ns over the corners.
- The transients at ff_cold took two to four times the CPU of tt (bq_settle 100 s against 46 s,
  a dark sample 222 s against 64 s). With ideal phases the excess vanished, and the saved
  waveforms showed the clock generator's nodes and phase lines ringing from point to point under
  trapezoidal integration on the sharp ff_cold edges, with a NOR stack node parked at -0.65 V.
  The generator's nodes now carry 5 fF wire loads and the biquad's phase lines 60 fF, which is
  about their length across the array and both OTAs. A dark sample at ff_cold then took 132 s.
  The heavier loads stretched the non-overlap to 12.2 ns at ss_hot and the advance to 3.35 ns at
  ss_cold, so the delay stages were shortened to L 2.4 and L 1.35 (3.7 to 9.0 ns and 1.2 to
  2.8 ns over the corners).
- Every clocked bench still cost about four times as much at ff_cold as at the other corners
  (a dark sample 116 s against 25 to 31 s in the CI run of commit e66ba98), and a looser
  time-step tolerance saved nothing there. The cause was the minimum-length nfet_01v8 at ff and
  -40 C. With trtol=20 over 20 us, a lone inverter with a 2 um n device, driven by a 3 ns ramp,
  took 19604 Newton iterations at ff_cold against 8729 at tt, and the same inverter with both
  devices as four fingers took 8789. The generator alone, with the phase drivers' n devices as
  one 2 um finger, took 94542 iterations at ff_cold against 22196 at tt. The drivers' n devices are now drawn as four
  fingers and the n devices of the squaring and steering gates as two, which brought the
  generator to 22763 iterations at ff_cold against 20476 at tt. With the drivers' p devices also
  split, a dark sample at ff_cold took 47078 iterations (38 s) against 41876 at tt, but the
  biquad's settling error at ss_cold rose from 0.066% to 0.09% (V1 0.085%, output 0.091%), so the
  p devices stay one finger. The split n fingers raised the advance at ss_cold from 2.83 to about
  2.95 ns, near its 3 ns ceiling, and the advance stage was shortened from L 1.35 to L 1.3. That gives 1.21 to 2.84 ns of advance and 3.71 to 9.17 ns of non-overlap over
  the corners, and 0.066% settling error at ss_cold, as before. L 1.25 gave 0.081%.

## Biquad

- The first cut switched the top plate of C_e between VCM_IN and the first integrator input, as
  the other branches are. The dark output then spread with a sigma of about 45 mV over mismatch
  samples at tt, because each period sampled the first OTA's offset onto C_e, which multiplies
  that offset by (C_g + C_c + C_e)/C_c = 26 at the output. C_e is the unswitched damping
  capacitor of the E-circuit, so it now runs straight from the output to the first integrator
  input. The offset gain is 1 + K = 3, and ten samples at each corner now give a sigma of 4.3 to
  5.5 mV.

- At ss_cold in the fast range the channel gain read 98.5 dBOhm against 96.8 in the slow range,
  and the biquad alone gave 2.38 instead of 2. The bottom-plate switches of C_c and C_a work near
  0.8 V, where a standard transmission gate barely conducts at 1.62 V and -40 C, so C_c was not
  fully reset in a 110 ns phase and delivered too little charge. Those eight switches are lvt
  and twice as wide, which brings the fast range to 96.9 dBOhm at ss_cold. The top-plate
  switches stay standard, because they sit at VCM_IN where the NMOS has ample overdrive, and
  their leakage reaches the virtual grounds.

- With 23 units of C_e the E-circuit's poles sit at Q = 0.68 and f0 = fclk/98, which the single
  tone of the first response bench read as -3.20 dB at fclk/100 and passed. C_e is 22 units
  (Q = 0.711), and the response bench fits f0 and Q from DC and four tones.
- KLU ran the four-tone response bench about a quarter faster, but at ff_hot it left a wander of
  about 0.5 mV on the held outputs within each phase. The 80 kHz gain read 0.453 against 0.501 and
  the fit missed its points by 2% rms, so the bench refused to print. The bench keeps the default
  solver.

## Biquad OTA

- An ideal 10 uA bias source in a power-up transient pushed `ib` far above vdd and stopped the
  run with "timestep too small". The biquad benches take their bias from the bias cell, and the
  OTA benches use a source that cannot lift `ib` above vdd.
- The bias loop of the first cut sat in a zero state after the ramp, because every NMOS leg had
  a cascode gated by `vcn`, which needed those legs to run. The tail-gate leg has no cascode.
- The DC gain was 59 dB at first, with the PMOS cascode and load near triode and 0.22 V across
  the sinks. Both cascode gates now come from a diode over a triode device, and the sinks and
  PMOS cascodes are longer.
- With the clocks frozen, the CMFB node has no DC path, and a 10 Gohm hold lost against the
  off-switch leakage. The loop benches hold it through 100 Mohm at the level that the switched
  capacitors settle to.
- The loop benches froze the clocks and so left out the CMFB bank, which meets each output freshly
  reset twice a period and loads it like 1/(2 C_bank fclk), 2.5 Mohm a side with 50 fF banks in the
  fast range. With that resistance in ota_fast the DC gain read 58.1 dB at ss_hot against the 60 dB
  row. The sinks are now L = 6, the NMOS cascodes L = 2 and the PMOS cascodes L = 3 for output
  resistance, the bias is 12.5 uA (3.1 uA slow) for gm, and the bank units are 35 fF. That gives
  61.2 dB at ss_hot with the bank in the bench.
- A 25 fF bank gave 62.4 dB at ss_hot but raised the biquad settling error at ss_cold from 0.02%
  to 0.09%, so the bank was kept at 35 fF (0.022%) until the redesign below.
- The first cut of the offset repair made the loads W 4 L 4 a finger for a higher overdrive.
  Their V_SD,sat of 0.37 V at tt left them in triode under the cascode bias set for 0.3 V, and the
  gain fell to 55.6 dB at ss_hot. The loads are W 8 L 2 a finger (V_SD,sat 0.21 V), the sinks
  L 6, and the input pair is doubled to 240 um2 a side. From the kit's V_T mismatch coefficients
  that takes the first OTA's sigma(V_os) from about 2.3 mV to 1.4 mV. The 100-sample run at
  ss_cold then gave a 3 sigma of 10.4 mV (fast) and 11.9 mV (slow) at the output.
- Fed from the bias cell instead of ideal sources, the fast OTA read 61.3 dB at ss_hot and only
  55.1 dB at the ff, 1.62 V, 125 C crossing, where the constant-gm bias runs 1.5 times its typical
  current and the PMOS cascodes sat 15 mV from triode. With the switched bank load (3.6 Mohm a side
  at 35 fF) the bank alone capped the gain near 68 dB at ss_hot. The redesign widens the PMOS
  cascodes (6 units of 16 x 2), makes the sinks 6 x 4 a unit (W/L 24, 0.26 V of V_DSAT at that
  crossing instead of 0.38 V), makes the NMOS cascodes L 3, and cuts the bank to one 25 fF unit.
  The gain is then 64.4 dB at ss_cold and ss_hot on the schematic, and 60.6 dB at the crossing.
- Eight load units instead of six left the CMFB reference branch, one load unit at the current of
  one sink unit, at another current density from the loads. The SC CMFB copies that V_SG error
  into the output common mode, which moved by about 75 mV. The loads stay six units.
- With wider loads (144 um2 a side) and a 20 fF bank, the biquad settling error at ss_cold rose
  to 0.27%. The output common mode was still 250 mV low when the step came 5 us after power-up,
  because each bank refresh moves the CMFB node by only Cbank/(Cbank + Csense + load gate), about
  3% a half period. The loads went back to 96 um2 a side and the bank to 25 fF (0.033%).
- Gating half of each load from `cmfb_ref` halved the CMFB node's capacitance, but it also halved
  the CMFB gain, and the output common mode missed VCM_OUT by 87 to 110 mV at ff_hot in the slow
  range. Every load finger stays on `cmfb`.
- Once the settling bench sampled V1 as well, V1 was the worse integrator at ss_cold: 0.066% on the
  extracted OTA against 0.029% for the output. Like the 20 fF bank case above, the output common
  mode is still converging when the step comes 5 us after power-up. The row holds, and the bench
  was left as it is.
- The first extraction of the compact layout read 1.3% of settling error at ss_hot. The p2 clock
  bus coupled 0.13 fF to inp only. A vss shield over the pair took most of it, and moving the
  switch block up so the clock buses sit more than 8 um (Magic's coupling halo) from the pair's
  gate bus took the last 5 aF against 1 aF, which had still been worth 0.07%.
- The OTA loop benches read a phase margin of 432 deg on the extracted OTA, because the unwrapped
  phase of its loops starts one turn up below 1 kHz. The margins are brought into -180 to 180 deg.

## Model

- The mixer's transfer from a DC sweep at ngspice's default tolerance had a kink near zero: the
  gain read 1.053 at 25 mV and 1.059 at 50 mV on a curve that falls smoothly from 1.060. A sweep
  step that already meets reltol = 1e-3 on its first iteration stops there. The front-end deck
  (`model/frontend.cir`) tightens reltol to 1e-6 for its sweep and AC runs and returns to the
  default for its transient.
- The first model bench reused `benches/channel_measure.inc` for its transistor step, whose
  0.5 uA segment it cuts to 20 ns, and the run stopped on a log10 of a negative number. The bench
  has its own step measurement (`model/step_measure.inc`) with only the dark and 5 uA windows.
- The 5 uA gain of the transistors is 0.2 dB below the 0.5 uA gain because the photocurrent's DC
  part sets where the tone sits on the mixer's curve. At 5 uA the TIA's DC output is 0.245 V,
  where the unloaded mixer's slope is 1.043 against 1.059 at zero (tt). The model applies the
  odd polynomial fitted to the sweep to the whole waveform and reproduces the drop to 0.01 dB.
- Loading the mixer by its clocked C_g needed the biquad's input branch alone. It is now the
  subcircuit `bq_gin` inside `cells/bq_array.spice`, which the array instantiates and the model
  bench drives from the mixer with the top plates on VCM_IN.

## Column

- The bias cell's reference sinks, first plain copies of XMN1, carried about 5% more current than
  XMN1 itself because their drains sit near 1 V against XMN1's 0.55 V. With them the channel drew
  0.871 mA at tt in the fast range against 0.816 mA, with ib_ota1 at 12.54 uA against 11.93 uA and
  I_Z at 10.72 uA against 10.22 uA. The sinks are now 5% narrower (11.88 and 10.16 uA).
- The split added mirror stages between the bias core and the blocks, one for the constant-gm
  current and two for I_Z, and the spread over mismatch grew with them. Over 10 draws of
  `bias_start` at tt, sigma of ib_ota1 went from 0.78 to 1.03 uA (6.6% to 8.7%) and that of the
  mixer's I_Z from 0.22 to 0.50 uA (2.1% to 4.9%). Most of the ib_ota1 spread is the core's own
  (the two draws of `column_fast` drew 2.66 and 3.22 mA). The offset rows, judged over 10 draws at
  every corner, still hold, so the stages were left as they are.
- The five measurement cases with a stand-in bias cell failed (nine ota_loop checks and five
  tia_noise checks) once the benches took `bias_blocks`, the bias cell joined to one channel's
  mirrors. The stand-ins are now named `bias_blocks`, and the noise bench body moved into an
  include that its test reads without the real cell.
- signoff refuses a row with `samples = 1` ("needs samples, 2 or more"), so the column rows run
  two fixed draws, and both must hold.
- With mismatch the column ran 1.6 times slower than without (808 s against 485 s for a similar
  run), because the four clock generators no longer switch at the same instants and every edge is
  resolved four times.
- A time-step tolerance of 20 moved the cross-talk figure by 8 to 13 dB, far more than 5% of its
  margin, while every gain moved by under 0.02 dB. The victims' levels carry a solver floor of
  about 50 ppm of the aggressor's change (-86 dB), which the tolerance shifts, so the column
  benches keep the default. The table is from `signoff sim` of `column_fast` at tt on the
  netlists of commit 3a820a8, two draws each.

| tolerance | CPU, two draws (s) | gains (dBOhm) | worst cross-talk, draw 1 / 2 (dB) | victim drifts (dB) |
|---|---|---|---|---|
| default (7) | 3141 | 95.690 to 96.263 | -97.2 / -85.1 | -82.9 to -120.7 |
| 10 | 2646 | 95.693 to 96.253 | -82.6 / -86.5 | -83.3 to -101.5 |
| 20 | 1615 | 95.691 to 96.250 | -83.8 / -77.1 | -80.9 to -99.8 |

- The first timeline took the victims' level before the aggressor 40 us after their tone came on,
  still in the biquad's undershoot (32.05 mV against 32.10 mV at the end), which read a drift of
  -76 dB. It is now 50 us. The aggressor's dark segment after its pulse is 40 us, so that its own
  return (26.3 us) stays within 1% for a whole carrier period before the run ends.

## Power-up

- The fast runs stop 150 us and the slow runs 600 us after the end of the ramp. First runs at tt
  with a 1 us ramp and tails of 300 us and 1200 us settled at 29.7 us and 194.9 us, and cutting
  them to these tails moved the settled output by at most 0.009% and the time by at most 0.16 us.
- The fast deck runs at `trtol=20`, which moved the tt time after a 1 us ramp from 29.72 us to
  29.44 us (0.9%) and cut that run from 169 s to 98 s (commit 187c08d). The slow deck keeps the
  default, as channel_slow does. The tolerance was compared on the 1 us ramp only.
- The power-up benches read the OTA bias current inside the bias cell's mirror devices, which
  moved into `chbias` when the channel was split out, so their paths now run through
  `xdut.xch.xcb`. `make powerup` at commit 0f5abcd ran all eight cases with the new paths.

## Drawn TIA and capacitor array

- A via3 pad of the TIA sat too close to the sense MIM and broke capm.2b and capm.11. Its track
  was moved 4.2 um below the plate centre.
- A metal1 spacing error at XMNC came from its right-hand dummy tie, which was dropped.
- The headroom bench probes the TIA core's devices by name, and Magic names extracted devices by
  position. `layout/merge_fingers.tcl` now takes the schematic and gives each merged device its
  schematic name and drain orientation.
- The first array drawing broke DRC on the kit's 1.2 um from a bottom plate to other metal3
  (capm.2b), Magic's 1.34 um from a MIM to unrelated metal3 (capm.11), 0.4 um from wide metal3
  (met3.3d), and m1.2 at the axis switch's via1 pads. Gaps and rows were widened and the pads laid
  lengthwise.
- With the first extracted array `bq_settle_fast` read 0.24 to 0.32% against 0.1% (0.007% on the
  schematic). A C_c bottom-plate switch column sat beside an x2p column, and the C_g bottom-plate
  track crossed the x1p columns on one half only, giving one input 0.45 fF and 0.12 fF more
  coupling to plates that move in phase 2. The x2p track also stopped 1.04 um short of x2n's. The
  bottom-plate switches moved inside the top-plate ones, each input column got vcm_in or its own
  top plate beside it, the small units share one column, and every full-width track runs to the
  same depth on both halves. The row then read 0.058% at ss_cold.
- A C_d unit typed on the wrong side in the array's column table was the first planned fault, and
  the mirror undid it: one unit moved each way, the counts stayed 16 and 16, and LVS passed. The
  fault is a switch-table slip instead, which LVS catches.
- The array's step bench started with every phase low, so every plate floated and the operating
  point fell back to ngspice's transient method. Phase 2 now starts high.
- Magic's extraction adds the metal4-over-metal3 overlap inside each MIM plate as wiring
  capacitance (about 84 aF/um2, 29.7 fF beside each Cf, 4.5%, and about 5 fF on every 100 fF
  array unit). The overlap is shielded by the plate, so this is likely counted twice. It is equal
  on every array unit, so the ratios hold, and it is left in the extraction.

## Supply rejection and ambient light

- The first ambient sweep ran to 21 uA. Past the gain's collapse the baseband fell below the
  ambient level, the measure rightly gave no gain, signoff left the whole row out, and the limit
  script reported a point missing at 0 uA. The sweep stops at 12 uA, and the script says when a
  row is missing as a whole.
- At 12 uA of ambient light in the fast range at tt the least saturation margin was still 72 mV
  while the gain was down 2.6 dB. Probing the headroom deck showed the mixer's differential output
  clipping at about 0.7 V (0.49, 0.61 and 0.68 V against TIA outputs of 0.49, 0.64 and 0.78 V at
  10, 13 and 16 uA peak), which no margin of the bench covers.
- The supply rejection runs at tt with the default time-step tolerance moved the magnitudes by 7
  to 24% and turned the worst phase by about 180 degrees, so the datasheet gives magnitudes to
  about 0.3 nA and no phase.

## Simulation time

- The first whole-channel run at tt took 7 min 44 s of CPU for 200 us, against the plan's 3 min,
  and most of it went into evaluating about 430 transistors. Parallel unit devices of the TIA,
  the biquad OTA and the bias cell are now written as one device with nf equal to the unit count
  and the summed width. The kit bins on the finger width, so the figures did not move (the OTA
  gain stayed at 70.1 dB), and the mismatch draw scales with the whole area, as for the units.
  Merging without nf had moved the OTA gain to 67.8 dB, because a wide single finger falls in
  another model bin.
- The channel segments were shortened to 40 us of dark time and 45 us for each amplitude in the
  fast range (eight times that in the slow range), with the output averaged over one carrier
  period. The biquad settles to 0.1% in about 35 us. A dark run at tt settles to within 0.05 mV
  of its final offset 35 us after the start of the supply ramp, so the fast dark run stops at
  40 us and averages its last carrier period. The slow one stops at 280 us, which leaves the
  biquad's eight times slower settling its 240 us.

- With the drawn OTA, Magic's 166 separate fingers made the benches that hold the biquad 2.3 to
  2.8 times slower at tt (a dark sample 128 s against 51 s), which would have taken CI far past
  its budget. The benches now read the extraction with its fingers merged back into nf devices
  (59 s a sample), with every extracted capacitor kept.
- bq_settle pinned about 70% of its points to 1 ns, because a `tran` with no fourth argument takes
  the print step as its largest step. The step is capped at 4 ns, which halved the run at tt and
  left the figure within its resolution of about 0.005 percentage points.
- KLU was about a fifth faster than the default solver on the channel and dark benches with the
  same figures, but ran bq_settle ten times slower and read 0.034% there against 0.007%. Only the
  channel and dark benches select it.

- A deck taken from a signoff run folder and run by hand with plain `ngspice -b run.sp` misses
  the start-up file that signoff writes (`ngbehavior=hsa` among others). Dark sample 1 of the fast
  range at tt from the CI run of commit d9bc865 read 6.941 mV that way and 2.512 mV with
  `SPICE_USERINIT_DIR` set to the configuration's `spice` folder, as signoff gives it. Every
  comparison here was run through `signoff sim` or with that variable set.

### Time-step tolerance

A whole two-core CI run took 94 minutes, so the benches were checked with `.options trtol=20`
(default 7). Each bench was run at both settings through `signoff sim`, at tt and at its worst
or slowest corner (tt and ss_hot for the recovery rows, which run only there), on mismatch
samples 1 and 2 where the bench has samples, with the clock generator as it now stands. A
figure's change is judged against its own distance to the row's nearest limit, and the setting
is kept only where every change is under 5% of that distance. For the offset rows that
distance is taken as the whole row's margin, 10.1 mV (fast) and 8.6 mV (slow), from the worst
corner of the last whole run.

| bench | figure | corner | default | trtol=20 | change, % of its margin |
|---|---|---|---|---|---|
| channel_fast | conv_gain_db, 0.5 / 5 uA | tt | 95.928 / 96.163 | 95.933 / 96.173 | 1.2 / 3.0 |
| channel_fast | conv_gain_db, 0.5 / 5 uA | ff_cold | 94.784 / 94.911 | 94.789 / 94.917 | 0.4 / 0.4 |
| channel_fast | sum_rel_db | tt, ff_cold | -59.20, -56.45 | -59.21, -56.51 | 0.0, 0.2 |
| channel_fast | idd_ma | tt | 0.8154 | 0.8162 | 0.2 |
| channel_slow | conv_gain_db, 0.5 / 5 uA | tt | 95.763 / 96.044 | 95.771 / 96.029 | 3.0 / 3.3 |
| channel_slow | conv_gain_db, 0.5 / 5 uA | ff_cold | 94.572 / 94.721 | 94.567 / 94.731 | 0.5 / 0.8 |
| channel_dark_fast | offset_mv, samples 1 / 2 | tt | 2.497 / -2.769 | 2.512 / -2.770 | 0.1 / 0.0 |
| channel_dark_fast | offset_mv, samples 1 / 2 | ss_cold | 2.592 / -3.205 | 2.548 / -3.095 | 0.4 / 1.1 |
| channel_dark_fast | offset_mv, samples 1 / 2 | ff_cold | 2.643 / -2.726 | 2.635 / -2.729 | 0.1 / 0.0 |
| channel_dark_slow | offset_mv, samples 1 / 2 | tt | 2.705 / -3.514 | 2.713 / -3.491 | 0.1 / 0.3 |
| channel_dark_slow | offset_mv, samples 1 / 2 | ss_cold | 2.782 / -3.951 | 2.794 / -3.946 | 0.1 / 0.1 |
| channel_dark_slow | offset_mv, samples 1 / 2 | ff_cold | 2.855 / -3.442 | 2.866 / -3.427 | 0.1 / 0.2 |
| model | gain_err_fast_db | tt, ff_cold | 0.0107, 0.0133 | 0.0068, 0.0085 | 0.8, 1.0 |
| model | gain_err_slow_db | tt, ff_cold | 0.0045, -0.0017 | -0.0043, 0.0000 | 1.8, 0.3 |
| bq_response | bq_q | tt, ff_cold | 0.70958, 0.70912 | 0.70981, 0.70939 | 1.3, 1.4 |
| bq_response | bq_f0_ratio | tt, ff_cold | 98.108, 98.082 | 98.161, 98.082 | 4.8, 0.0 |
| bq_response | bq_dc_gain | tt, ff_cold | 1.9970, 1.9960 | 1.9979, 1.9980 | 0.9, 2.1 |
| recovery_fast | overrange, ref_stop, clk_stop (us) | tt | 23.10, 29.50, 11.62 | 23.10, 29.54, 11.70 | 0.0, 0.2, 0.2 |
| recovery_fast | overrange, ref_stop, clk_stop (us) | ss_hot | 20.50, 30.48, 2.78 | 20.46, 30.46, 2.76 | 0.1, 0.1, 0.0 |
| recovery_slow | to_fast, to_slow (us) | tt | 29.12, 136.0 | 29.40, 133.4 | 1.2, 1.0 |
| recovery_slow | to_fast, to_slow (us) | ss_hot | 30.08, 138.4 | 30.28, 139.7 | 0.9, 0.5 |
| bq_settle | settle_err_pct | tt, ss_hot | 0.0032, 0.0070 | 0.26, 0.20 | kept at the default |

Every bench takes the setting except bq_settle, whose error grew eighty-fold (compared on the
clock generator before its fingers were split), and channel_slow. channel_slow passes here, but on
the clock generator with its p drivers also split it moved its 5 uA gain at tt by 0.029 dB,
6.6% of that figure's distance to its limit, so it keeps the default. bq_response's fitted
clock over f0 at tt moved by 4.8%, the nearest to the rule. With six comparison runs on six
cores and a CI run on the other two, the dark, channel_fast and recovery runs took 27% to 46%
less time at trtol=20, and bq_response and the model a quarter to a third less.

The model bench's slow transistor run also used a 20 ns print step over 480 us, which capped its
time step at 20 ns and wrote 41331 time points. It now uses 160 ns, as channel_slow does, and
writes 14676 at tt.

Before the clock generator's n fingers were split (see the clock generator's notes), the same
comparison found no saving at ff_cold, where the generator's Newton iterations set the cost, and
dark offsets at ff_cold that moved by up to 0.42 mV. A run with reltol of 1e-4 and trtol of 1
showed then that both settings were 0.2 to 0.3 mV off at ff_cold. With the split fingers the
offsets at ff_cold move by at most 0.02 mV.

Three other savings were tried on the clock generator before the split and left out. Device
bypass (`.options bypass=1`) with trtol=20 moved a tt dark sample from 2.51 to 1.90 mV and saved
nothing measurable. Gear integration with trtol=20 cut a dark run's iterations at ff_cold by a
fifth but moved an ff_cold offset by 0.47 mV, 4.6% of the margin. Dark windows ending at 35 us
(fast) and 240 us (slow) with trtol=20 moved an ff_cold offset by 0.53 mV against the default,
5.2% of the margin. Delay stages built as an RC or at L 0.5 with a load capacitor still took
52 to 83 thousand iterations at ff_cold in the generator alone, because their slow edges drove
the same wide n fingers.

The planted faults do not depend on the setting. The start-up fault is caught by bias_start,
and the mixer-load fault by the model's own gain, whose parameters come from the front-end and
OTA decks that keep the default.

## Measurements

- The settling measurement took the final value at the next rise of the advanced phase 1, where
  the next update has already begun, and read ten times too much error on a known waveform. It now
  takes the final value where the advanced phase 2 starts to fall. The first cut of that fix
  sampled at the middle of the falling edges, where the gates already kick the output through the
  switches, and read 0.13% on a biquad that had settled to 0.03%.
- ngspice's `meas avg` returns a value for a window that runs past the end of the run instead of
  failing. The channel measurement checks the run's end time before it prints.
- Cutting the biquad response window to one period after 40 us of tone failed the known-answer
  case with Q = 1.4, whose tone transient had not decayed, so the bench keeps its two-period
  window from 110 us to 160 us.
- The sum-frequency projection leaked baseband at the window edges and read -62 dB for a -60 dB
  term. The mean is removed before the projection.
- The first headroom measurement with the quad counted only devices above 1 uA and dropped XM4,
  which carried 0.89 uA at the ff, 1.98 V, 125 C, high R and C crossing. The threshold is 0.1 uA.
- The power-up measurement first averaged the references and the bias current over a carrier
  period, as it does the output. In the slow range that 40 us window reads the bias as settled
  from the first window and gave 0 us. They are averaged over two clock periods, which hold 25
  print steps in either range.
- The channel's references are ports of the bias cell, so their nets are `xdut.vcm_out` and
  `xdut.vocm_tia`. The first power-up runs probed `xdut.xbias.vcm_out`, which holds no vector,
  and printed no figure.
