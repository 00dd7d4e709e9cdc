Plan review
===========

The plan was reviewed before design work by hand calculation of concrete failing cases.
Each finding changed the plan, and each is covered by the test or run named in the last
column. Rows and benches are those of ``signoff/gophase.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ss_hot at 1.62 V and a 10 uA peak. With the VOCM_TIA drop and the mixer load drop made
       from the constant-gm current, VOCM_TIA reached 1.21 V, the TIA output 1.46 V against a
       1.32 V ceiling, and the lowest mixer output 0.80 V against a 1.0 V floor.
     - Breaks function at a locked corner
     - ``bias`` makes the temperature-flat current I_Z, which feeds the mixer tails and the
       VOCM_TIA drop.
     - ``conv_gain_fast`` and ``conv_gain_slow`` at every corner, and the ``headroom`` bench
       (row ``headroom_margin``) at every corner
   * - R2
     - Cross-coupled C_g bottom plates in the transfer phase move twice the charge, so K = 4
       and the gain is 102 dBOhm.
     - Breaks a locked row
     - The C_g bottom plates are shorted to each other in phase 1 and C_c resets its bottom
       plate to VCM_OUT, so both move half their differential voltage a side.
     - ``conv_gain_fast_tt``, ``conv_gain_slow_tt``, and the ``bq_response`` bench (rows
       ``bq_dc_gain`` and ``bq_f0_response``) at every corner
   * - R3
     - The clocked C_g loads R_L like a resistor 1/(fclk C_g), which costs 0.24 dB in the fast
       range and 0.03 dB in the slow range. A mixer characterised unloaded puts the model 0.24 dB off.
     - Degrades margin
     - The gain carries the factor 1/(1 + R_L fclk C_g), and G_mix straddles the two ranges.
       The mixer benches load it with the mean resistance of the clocked C_g.
     - ``conv_gain_fast_tt``, ``conv_gain_slow_tt``, ``mixer_pole`` (prints ``gmix_db``
       loaded), and ``model_gain_fast`` and ``model_gain_slow`` once the model exists
   * - R4
     - The offset rows hold at the worst corner, but a tt-only mismatch run misses the larger
       I R drops at ss_hot, where the budget summed to 27 mV.
     - Breaks a locked row
     - Ten samples at each of the five corners. R_L is three times the minimum area, and the
       first ``bq_ota`` is sized for 1 mV sigma.
     - ``offset_fast`` and ``offset_slow``
   * - R5
     - ff_cold, where R_L C_L is 0.75 of typical, puts an 80 kHz pole at 107 kHz, above a fifth
       of the slow clock.
     - Degrades margin
     - The pole is set at 70 kHz or below at tt.
     - ``mixer_pole`` bench, row ``mixer_pole`` at most 100 kHz at every corner
   * - R6
     - Slow range, ss_cold, 5 uA. The whole 10 uA peak leaves through one TIA output, and a
       12 to 16 uA tail clips that branch.
     - Breaks function in the slow range
     - The TIA tail and each output branch carry at least twice the peak in the slow range at
       ss_cold.
     - ``conv_gain_slow`` at ss_cold, and the ``headroom`` bench in the slow range
   * - R7
     - The CI budget did not add up and rested on no measured run time.
     - Degrades margin
     - The CPU time of ``channel_fast`` at tt is measured first and the segment lengths are set
       from it.
     - CPU time of each bench at tt in the README, and the wall time of ``.ci/run``
   * - S1
     - A start-up branch that fails on a 1 ms ramp leaves the core at zero current. Its final
       value is then a leakage current, so the start-up time reads 0 and passes.
     - Hides a dead chip
     - ``bias_start`` compares the settled core current and I_Z of each ramp with a stated
       window before it prints a time, and prints no time when either is outside.
     - ``bias_startup`` at every corner with both ramps
   * - S2
     - The biquad has two OTA loops. The first has the larger feedback factor over load, so it
       crosses about 30% higher and has the lower margin, but a bench of one loop reports the other.
     - Hides a missed locked row
     - ``ota_fast`` and ``ota_slow`` close both integrating-phase networks and print the smaller
       margin of the two.
     - ``ota_pm_fast``, ``ota_pm_slow``, ``ota_cm_pm_fast`` and ``ota_cm_pm_slow``

Checked without a fault: the gain chain value, the TIA input common mode, the biquad common
modes, the common-mode charge of the shorted-plate transfer, transmission gates at their node
voltages, aliasing at 20 fc, the sum-frequency rejection, the capacitor ratios, a stopped
``clk`` or ``ref``, and switch leakage at 125 C in the slow range.

Layout, model and CI review
===========================

The layout, model and CI plan was reviewed against the first cut as built, by reading its cells,
benches and the kit's model files and by hand calculation. L8 was also checked by simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ``bq_settle`` read 0.065% at ss_hot against 0.1%, so a 5% longer time constant after
       extraction would have left it at 0.094%.
     - Can break a locked row after extraction
     - The biquad OTA bias is 12.5 uA (from 10), which brings the schematic to 0.022% at worst
       (ss_cold) with 0.8 mA of supply current in the fast range.
     - ``bq_settle_fast`` at every corner on the schematic (``signoff sim``) and on the extracted
       OTA (CI)
   * - L2
     - Magic writes each finger as a device, so each ``bq_ota`` grows from 58 to 166 MOSFETs and the
       benches that hold the biquad ran 2.3 to 2.8 times longer at tt, which would have taken CI
       far past 200 CPU-minutes.
     - Breaks CI on a 2-core machine
     - ``layout/merge_fingers.tcl`` folds the extracted fingers back into nf devices, drops the
       shorted dummies and keeps every extracted capacitor. The models configuration reads that
       netlist (``extracted``), and ``bq_ota.toml`` keeps Magic's own.
     - ``tests/layout/merge_fingers_test.tcl``, and the CPU total that ``.ci/run`` prints
   * - L3
     - A model built from small-signal parameters spends half its 0.5 dB at 5 uA.
     - Can break a locked row (model_gain)
     - The model takes the TIA and mixer transfers from a photocurrent sweep of 0 to 10 uA
       through the TIA into the mixer, and the mixer's loaded gain from a 5 uA step with its
       clocked C_g.
     - ``model_gain_fast`` and ``model_gain_slow`` at every corner, the model's own 0.5 and 5 uA
       gains printed by the ``model`` bench, and ``tests/model/extract_test.tcl``
   * - L4
     - The loop benches probe ``x1.cmfb`` and ``x1.cmfb_ref``, which an extraction keeps only where
       the layout labels them.
     - Breaks the OTA rows after extraction
     - The layout labels ``cmfb`` and ``cmfb_ref`` in the top cell beside every port.
     - ``ota_fast`` and ``ota_slow`` on the extracted OTA (CI)
   * - L5
     - Unequal wiring between the two halves of ``bq_ota`` turns switch charge into a systematic
       offset that adds to every sample.
     - Degrades margin of a locked row
     - The halves are mirrored about one vertical axis. The load rows are common centroid, which
       leaves loadp and loadn 2.4 fF apart in the extraction.
     - ``dark_nominal_fast`` and ``dark_nominal_slow`` at tt without mismatch on the extracted
       OTA, at most 1 mV
   * - L6
     - One n-well for the tail and the input pair would short ``tail`` to vdd.
     - Breaks function
     - The pair and its dummies sit in their own n-well tied to ``tail``, 2.1 um from the vdd
       wells.
     - LVS of ``bq_ota`` in ``signoff/bq_ota.toml``
   * - L7
     - The first OTA was 2.1 to 2.4 mV, 6.4 to 7.1 mV after 1 + K, so the expected 3 sigma was 20
       to 22 mV and a 10-sample draw could exceed 25 mV.
     - Can break a locked row (offset)
     - The input pair is 240 um2 a side, the loads are W 8 L 2 a finger and the sinks L 6, which
       lowers the estimate for the first OTA to 1.4 mV.
     - ``make offset-100`` (100 samples at ss_cold in both ranges, recorded in the README), and
       ``offset_fast`` and ``offset_slow``
   * - L8
     - The CMFB bank loads each output like 1/(2 C_bank fclk), which took the OTA gain to 58.1 dB
       at ss_hot in the fast range.
     - Breaks a locked row once measured as operated
     - The loop benches add that resistance on each output. The bank is 35 fF, the output
       devices are longer and the bias is 12.5 uA, which gives 61.2 dB at ss_hot.
     - ``ota_gain_fast``, ``ota_gain_slow``, ``ota_pm_fast`` and ``ota_pm_slow``, and
       ``tests/measure/ota_loop_measure.tcl``, whose expected gain includes the bank

Repairs after the first cut
===========================

The first cut as a whole (cells, benches, a tt waveform of ``channel_fast`` and a CI run in a
fresh clone) was then reviewed, which gave these repairs before the layout.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - ss_hot, fast range, 10 uA peak. The TIA outp PMOS cascode (XMPCP) was 103 mV short of
       saturation, with VOCM_TIA at 0.90 V on a 1.62 V supply.
     - Breaks a project row
     - The TIA cascodes and folding sources are twice as wide for a lower V_DSAT, and the triode
       device that places the folding sources' drains is wider, so they sit 25 to 100 mV into
       saturation instead of starving the cascode.
     - ``headroom_margin`` at every corner in both ranges (at least 12.8 mV), with the
       conversion-gain rows
   * - C2
     - The OTA loop benches froze the clocks and left out the CMFB bank's switched load.
     - Breaks a locked row once measured as operated
     - See L8.
     - ``ota_fast`` and ``ota_slow``
   * - C3
     - The offset rows read 17.7 and 19.7 mV from 10 samples, against a predicted 3 sigma of 20 to
       22 mV and a 24% scatter of a 10-sample estimate.
     - Can break a locked row
     - See L7. The mixer loads were left as they were, because the first OTA dominated.
     - ``make offset-100``: 3 sigma of 10.4 mV (fast) and 11.9 mV (slow) at ss_cold on the
       schematic, recorded in the README
   * - C4
     - The TIA loop benches held VOCM at 0.9 V with an ideal bias current, and the common-mode
       margin was 50.8 deg at ff_hot in the fast range.
     - Degrades margin of a locked row
     - The TIA loop benches take the bias current and VOCM_TIA from the bias cell. The
       common-mode amplifier pair is L 2 for less gm, which moves the crossover from 53 to 32 MHz
       at ff_hot.
     - ``tia_cm_pm_fast`` and ``tia_cm_pm_slow`` (at least 58.0 deg over the corners)
   * - C5
     - Settling read 0.065% at ss_hot before any wiring was drawn.
     - Can break a locked row after extraction
     - See L1.
     - ``bq_settle_fast`` on the schematic and on the extracted OTA
   * - C6
     - CI took 190 CPU-minutes, and every transient bench ran two to four times longer at
       ff_cold than at tt.
     - Breaks CI on a 2-core machine
     - The ff_cold excess came from the clock generator, whose sharp edges rang under
       trapezoidal integration. Its nodes and the biquad's phase lines now carry their wire
       loads. The channel and dark benches use the KLU solver, the extracted OTA runs with its
       fingers merged, and ``bq_settle`` caps its step at 4 ns.
     - The CPU total that ``.ci/run`` prints, recorded in the README

Release review
==============

The release (both configurations SIGNOFF PASS) was reviewed by reading its cells, benches, layout
script and GDS, model and documents, by a CI run in a fresh clone, and by simulating the OTA
benches with the bias cell's currents.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - With 23 units of C_e the E-circuit's poles sit at Q = 0.68 and f0 = fclk/98, read as
       -3.20 dB at fclk/100. One point in a -4 to -2.3 dB window also passes a 10% error of f0.
     - Misses the specified Q
     - C_e is 22 units (Q = 0.711). ``bq_response`` fits f0 and Q from DC and four tones.
     - Rows ``bq_q`` (0.686 to 0.728) and ``bq_f0_ratio`` (97 to 103) at every corner, and
       ``tests/measure/bq_response_measure.tcl``
   * - V2
     - ``bq_settle`` sampled only the output, so charge that the first OTA leaves behind showed
       only as a shift of f0 and Q.
     - A locked row judged half the filter
     - The bench samples V1 as it samples the output and reports the worse.
     - ``bq_settle_fast``, and ``tests/measure/settle_measure.tcl`` with the pick in both orders
   * - V3
     - The OTA loop benches took behavioural bias currents and an ideal VCM. With the bias cell
       the fast OTA read 61.3 dB at ss_hot and 55.1 dB at the ff, 1.62 V, 125 C crossing, where
       the bias runs 1.5 times its typical current.
     - Degrades margin of a locked row
     - The benches take their currents, VCM_IN and VCM_OUT from the bias cell. The OTA has wider
       PMOS cascodes, sinks of W/L 24, NMOS cascodes of L 3 and a 25 fF bank unit.
     - Rows ``ota_gain_margin_fast`` and ``ota_gain_margin_slow`` (at least 63 dB at every
       corner, 63.6 dB at worst), and ``make crossings``. The fast OTA reads 62.1 dB at the ff,
       1.62 V, 125 C crossing, short of 63 dB, and is listed in ``signoff/pending``.
   * - V4
     - The headroom row held ``ref`` high only and left out the quad. With it, the conducting
       XM3 was in triode at ss_hot (-33.4 mV fast, -16.7 mV slow), and the tails had 12.8 mV.
     - Hides a device out of saturation
     - The bench judges the conducting quad devices with ``ref`` high and then low. The quad is
       standard V_T at 16/0.2 and the tails W/L 16.
     - Row ``headroom_margin`` (at least 50 mV) at every corner, ``make crossings``, and
       ``tests/measure/headroom_measure.tcl``
   * - V5
     - The greedy track assignment gave p and n nets different neighbours (outp 49.0 fF against
       outn 47.2 fF to all nets), and the NMOS-cascode bias units were not mirrored.
     - Degrades offset and common-mode rejection
     - ``bq_ota`` is redrawn with mirrored track orders and a supply track between the halves.
     - ``make layout-symmetry`` (p/n pairs within 0.5%), rows ``dark_nominal_fast`` and
       ``dark_nominal_slow`` (0.001 and -0.006 mV)
   * - V6
     - One sink row of 39 fingers set a 250 um cell width, with 223 um folding buses.
     - Area, and margin of settling
     - Sinks in four short common-centroid rows, the cell within 10,000 um2 at 2:1.
     - ``bq_ota.area_um2`` (9953 um2, 79.96 x 124.5 um), ``bq_settle_fast``
   * - V7
     - The layout script was 590 lines of general generators with a channel router, and the
       pair's dummies were separate diffusions.
     - A rule of the plan
     - One script for this cell from explicit tables, pair rows as one diffusion with tied-off
       end fingers, one MIM unit size.
     - DRC and LVS of ``signoff/bq_ota.toml``, its OTA row, and reading ``layout/bq_ota.tcl``
   * - V8
     - ``signoff/datasheet.toml`` sat in ``signoff/`` but CI ran only the two other
       configurations.
     - A check that is not run
     - The datasheet runs moved to ``doc/datasheet.toml``, and ``make signoff`` runs every
       configuration in ``signoff/``.
     - ``.ci/run``
   * - V9
     - Two records of the 100-sample offset, results from an older commit, a noise figure not
       called an estimate, a set-up without Icarus Verilog and tcllib, and untrue comments.
     - Documents that are not true
     - One offset record from the committed netlists, every figure from the release run, the
       comments made true.
     - Reading README, datasheet, the cells and the fault patch
   * - V10
     - The datasheet lacked pin levels, output common mode and swing, measured f0 and Q, and a
       statement on power-down, and scaled the area by the first cut's utilisation.
     - A datasheet a customer can't design with
     - Those rows are added, and the area comes from the drawn cell and a stated estimate. The
       power-up time, PSRR and the DC photocurrent range come with later benches.
     - Reading the datasheet
   * - V11
     - ``make`` in a fresh clone did not build the extraction, printed "not measured" for every
       row and exited 0.
     - The main command fails silently
     - ``channel`` depends on the extraction, fails when a run fails or prints no gain within
       its window, and reports each range as it starts and ends.
     - ``make`` in a fresh clone

Column review
=============

The plan's column and redraw sections were reviewed by hand calculation before the column was
built, and a prototype of four channels on one package was run. Each finding below changed the
plan and is covered by the test or run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With dark victims and no mismatch every shared disturbance is common mode, so a victim's
       differential output reads the numerical floor (about -100 dB) whether it works or not, and
       a victim with an open phase line passes too. A single-step victim change of -78 dB with
       the package and -73 dB without, of opposite signs, was the references' settling.
     - A row that can't fail, or that reads settling as cross-talk
     - Victims carry a 0.5 uA in-phase tone and each channel's gain has its own row. The rows
       run with mismatch, the aggressor is pulsed (dark, 5 uA, dark) and cross-talk is the level
       with it on less the mean of before and after. No figure is given when a victim drifts
       above -70 dB.
     - Rows ``column_xtalk`` and ``column_gain_1`` to ``column_gain_4`` on ``column_fast``,
       ``tests/measure/column_measure.tcl``, and ``make column-open-phase``, which must see the
       rows fail with victim 3's ``ref`` open
   * - P2
     - One clock generator driving four biquads adds about 0.9 pF on p1, which moves the advance
       from 2.82 to about 3.8 ns and the non-overlap to about 9.8 ns at ss_cold.
     - Breaks a project row
     - Each channel keeps its own clock generator, and only ``clk`` and ``ref`` run along the
       column.
     - Rows ``clk_nonoverlap`` and ``clk_advance`` on ``clkgen_phases`` with its unchanged load
   * - P3
     - Four channels cost at least four channel runs at each corner, and the prototype took 816 s
       for 85 us at tt, nine times a channel's cost per microsecond.
     - CI over budget
     - CI runs the column in the fast range at tt only. The slow range, ss_hot and the overrange
       are recorded make targets.
     - ``.ci/run``'s CPU total, ``make bench-cost``, and ``make column-slow``,
       ``make column-ss-hot`` and ``make column-overrange``
   * - P4
     - The CI budget summed to exactly 200 CPU-minutes with estimated costs, before the drawn TIA
       and capacitor array slow the benches that hold them.
     - CI over budget
     - Each bench's cost is measured before it is added, with an aim of 180.
     - ``.ci/run``'s CPU total and ``make bench-cost``
   * - P5
     - VCM_OUT was taken to settle in about 0.5 ms. It settles in tens of microseconds, but the
       time from power-up to a valid output was not stated.
     - A start-up the datasheet doesn't state
     - The whole channel is run from a 1 us and a 1 ms supply ramp, and the time until its output
       stays within 1% is stated.
     - ``make powerup`` at tt and ss_cold, ``tests/measure/powerup_measure.tcl``
