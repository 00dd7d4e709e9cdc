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
