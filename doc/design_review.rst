Design review
=============

Two reviews of the plan, made by reading and hand calculation before design work, found the faults
below. The first worked concrete cases through ordinary operation, limits and mode changes, and the
budgets. The second read the plan against the specification. Each fault was shown with a failing case. The last
column names the bench or test that now covers it, or says plainly that the part is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Stage-1 decisions registered 2 ns after the latch edge, inside the decision window; a level next
       to a threshold is taken half-resolved at ss_cold, one D1 step off
     - High
     - An SR latch behind every StrongARM. Odd-stage bits are registered on clk rising and even-stage and
       flash bits on clk falling, about 50 ns after their latch edge. The stage-1 DAC drivers are gated
       by PHI2.
     - adc_dc at every corner, with levels 2 LSB either side of each stage-1 threshold; adc_sine at tt;
       the logic testbench in tests/ checks the capture edges
   * - CMFB capacitors preset during power-down hold the wrong charge, because the live control bias is
       off; wake-up reaches 2.0 to 2.6 us
     - High
     - A two-clock preset after the bias is up (the logic holds PRESET for 8 clocks after PD falls),
       with Cs/Cc of at least 1/2
     - wakeup at every corner, from the power-down state, DC input at +0.12 Vref
   * - Stage-1 headroom is worst hot, because the beta multiplier's current rises with temperature and
       every Vdsat with it
     - High
     - Stack sized in moderate inversion and checked at ss, -40 C, 1.62 V and at ff, 125 C, 1.62 V
     - stage1 (residue_gain, residue_settling) at every corner; the stage-1 note lists the operating
       point at both crossings
   * - Stage-1 thresholds could not be centred on the input common mode, so a four-input StrongARM
       threshold moves 24 to 85 mV at ss_cold
     - Medium
     - A 16-segment ladder with tap pairs symmetric about 0.9 V, early PHI1 advance of at most 0.5 ns,
       comparator offset at most 30 mV (3 sigma)
     - stage1 prints the six measured thresholds; the model's SNDR row with mismatch is not built yet
   * - DOUT wrapped to 0 at full scale
     - Medium
     - A 14-bit signed D, a saturating DOUT and an OVR flag
     - adc_dc points at +-1.0 and +-1.05 FS; the logic testbench
   * - The forced calibration decision asked for +-4
     - Medium
     - D1 clamped to +-3, and the level taken from the 127 non-zero PRBS7 states
     - stage1 converts levels 1, 64 and 127 plain and with the step; the calibration engine is not built
       yet
   * - Power-down during calibration corrupted the kept coefficients
     - Medium
     - A calibration-valid bit with each sample; PD aborts calibration and restores the coefficients
       latched at cal_start
     - not built yet (calibration engine)
   * - The noise budget left out the bottom-plate total and the Miller amplifiers
     - Medium
     - The budget is corrected to 185 uV at tt
     - noise bench (stretch row)
   * - The SNDR budget had no line for the uncalibrated back end
     - Medium
     - A0 of at least 50 dB for stages 3 to 7
     - loops prints each amplifier's A0; the model's SNDR row is not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No transistor run uses calibration mode, so drivers gated by PHI2 alone would let the array float
       while it should sample level j, and a reversed step or miswired split block would pass
     - High
     - The stage-1 DAC drivers are enabled in PHI1 too while CAL is high
     - stage1 converts levels 1, 64 and 127 plain and with the step in both directions and prints the
       step size and the largest calibration residue; the measured step weight is not yet passed to a
       model (not built yet)
   * - The wake-up figure passed over wrong codes flagged VALID
     - High
     - wake_us is taken at the first VALID code, and the bench fails if that code or any later VALID code
       is more than 1 LSB from the settled code
     - wakeup (benches/post/wakeup.py and its tests)
   * - A bias generator that never starts passes the start-up row, because its current is compared with
       its own final value
     - High
     - The bench finds the operating-point current separately and fails any ramp or PD release that does
       not end within 5% of it
     - bias at every corner
   * - The binding SNDR row leaves out sampling distortion at the slow and fast corners
     - Medium
     - The model is to take the sampling harmonics from the sampler bench at each corner
     - not built yet (pipeline model); the sampler bench prints sfdr_db
