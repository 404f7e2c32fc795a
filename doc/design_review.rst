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

Review of the first circuit
---------------------------

A review of the circuit as built read the netlists, testbenches and logic, and backed its numbers with
short single-block runs. Its cases, and the points taken from reading the runs, are below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bootstrap discharge device XMg1 between the boosted gate and gate_x sees about 3.1 V while the
       switch tracks 1.3 V at ff, 125 C, 1.98 V, and XMg3 3.1 V gate to source
     - High
     - The VDDA-gated XMg2 takes the boosted gate on its drain, with the clocked XMg1 and the PD device
       XMg3 below it. XMbot now lets go of the bottom plate only once the gate is up, because the
       floating plate fell 0.5 V below VSSA at the start of tracking and put 2.29 V on XMon
     - stress at every corner (row device_voltage, devices on the pumped nodes); a planted fault puts
       the old order back. The row is missed at ff_hot, where VDDA is 1.98 V itself and switching
       edges couple 20 to 50 mV onto the nodes held at a rail (2.027 V), and stays on the pending list
   * - Input common-mode window of about 25 mV at ss_cold: the outer stage-1 comparators weigh one pin
       against one tap (2.25 mV of threshold for each mV of common mode), and the stage-1 output common
       mode sits 58 mV low at ss_cold and 90 mV high at ff_hot
     - High
     - Stage 1 has its own comparator, brolift_s1_comparator, which holds each tap on a capacitor and
       compares (vinp - refp) with (vinn - refn) near VCM. A slow loop sets the CMFB reference so that
       the output common mode is VCM where stage 2 samples
     - s1_cm at every corner with the input common mode at 0.85 and 0.95 V (rows
       s1_output_common_mode, s1_threshold_margin, s2_threshold_margin); adc_dc_cm at ss_cold with the
       common mode at 0.85 V, a record outside CI (`make staircase-cm`)
   * - The adc_dc pairs sit at the nominal thresholds, 3 to 56 mV from the measured ones, so no pair
       brackets a threshold and the half-resolved decision is never exercised
     - Medium
     - One table of levels for each corner, a pair 2 LSB either side of each threshold measured at that
       corner (benches/stage1_thresholds.csv, written by scripts/adc_dc_levels.py from stage-1 runs), and a
       post script that fails when a pair does not step D1 by exactly one
     - adc_dc at every corner; tests/test_post_adc_dc.py
   * - Miller A0 falls to 52.6 to 55.0 dB at ff, 125 C, 1.62 V, gain errors of 0.6 to 1.2%, about
       0.17 mV rms that stage-1 calibration cannot remove
     - Medium
     - No change to the amplifiers. The line is carried in the SNDR budget (Converter top level, Back-end
       gain in the SNDR budget): 58.1 dB for the 12-bit word and 56.4 dB for the 10-bit code at that
       crossing. The pipeline model must take each stage's measured gain at its corner
     - loops at ff, 125 C, 1.62 V in the crossings table; the model's SNDR row is not built yet
   * - A PD pulse between two rising edges stops the bias but leaves VALID high and PRESET low
     - High
     - pd clears the wake-up state asynchronously, and only its release is synchronized
     - tests/brolift_logic_tb.sv applies an 80 ns pulse between two edges and checks PRESET for 8
       edges and VALID for 18; tests/test_logic.py plants the synchronous form and expects failures
   * - The transistor sine is judged on the 12-bit word alone, while the 10-bit code gave 57.29 dB
     - Medium
     - Project row conversion_10bit holds adc_sine.sndr10_db at 56 dB or more
     - adc_sine at tt
   * - The 300 um single-finger header XMhd stops plain ngspice with the kit's binned models
     - Low
     - XMhd is netlisted as the fingers that the layout will draw
     - tests/test_cells_plain_models.py runs every distinct device size of cells/ on the binned models
   * - benches/stage1.sp carries script-written PWL values with no generator named
     - Low
     - scripts/stage1_deck.py writes the deck and the deck says so at its top; the adc_dc stimulus
       names scripts/adc_dc_levels.py the same way
     - tests/test_stage1_deck.py

Review of the stage-1 change
----------------------------

The sampled-tap comparator of stage 1 and the loop that sets the CMFB reference changed the architecture,
so one reviewer with no part in them read the requirements and the change, worked cases at ss_cold and
ff_hot with short single-block runs and hand calculation, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The output common mode at ff_hot and an input common mode of 0.95 V sits at 18.8 mV against the
       20 mV of its row, and the offset of the loop amplifier's pair (about 6 to 8 mV at 3 sigma, from
       an assumed Avt of 5 mV um) is not in any mismatch run
     - Medium
     - None yet. The error is the loop amplifier's own offset, multiplied by about 2.9 by the loop.
       At ff_hot and 0.95 V the loop puts vref 0.14 V under VDDA, where XMep2 leaves saturation and the
       amplifier's offset is +7.4 mV (DC sweep of the amplifier alone; -3.5 mV at 0.30 V under VDDA).
       The amplifier sees VCM in the sharing phase, so it integrates that offset unopposed there, and
       its input gets 0.74 of the held sample through the charge shared with its gate. The pair's
       3-sigma offset, multiplied alike, would take the whole 20 mV, so no sizing of this loop leaves
       room for it. Feeding the held sample in both phases brought the gain down but made the loop a
       period late at ss_cold (21.3 mV at 0.85 V). The loop needs its integration stopped in the
       sharing phase or an autozeroed amplifier
     - s1_cm at every corner (nominal only); on the pending list
   * - The first word flagged valid after wake-up is conversion 4 of the reference loop, whose output
       common-mode error is 22 to 25 mV at ss_cold 0.85 V and ff_hot 0.95 V, while the row counts from
       conversion 5. The stage-2 thresholds move about 55 mV, inside their 200 mV redundancy
     - Low
     - VALID rises 18 clocks after PD falls instead of 17, so the first valid word is conversion 5. The
       wakeup testbench at ss_cold had found the first valid word 1.25 LSB off with 17
     - wakeup at every corner checks the codes from the first valid word; the logic testbench checks
       the count of 18
   * - At ss_cold the tap switches of the sampled-tap comparator open 180 to 250 ps after p2 falls and
       the top-plate reset 320 ps after it, so the tap level's channel charge is stored, up to about
       10 mV at the 1.15 V tap
     - Low
     - The top-plate reset now opens on p2 and on the comparator's first local inverter of p2, and
       the taps on the third and fourth. At ss_cold the reset's PMOS opens 331 ps after p2 falls
       and the first tap 526 ps after it (one comparator, ideal p2 through 50 ohm). The thresholds
       of the stage1 testbench moved by at most 0.38 mV at the three corners. A first application was
       taken back when the s1_cm testbench took more than 18 CPU-minutes at ss_cold, a slowdown that
       came from the testbench's behavioural input sources; with their replacement the change ran in
       192 CPU-seconds there
     - stage1 at ss_cold and ff_hot (thresholds), s1_cm and s1_comparators
   * - The plates do not float while the latch decides: p1 falls 0.48 ns (ff_hot) to 0.97 ns (ss_cold)
       after p1e, and below 10 mV of overdrive the input switches open during regeneration. Decisions
       at 0.5 mV were right at ff_hot. The cell comment and notes said otherwise
     - Low
     - The text is corrected
     - s1_comparators decides 4 mV steps about each threshold
   * - The stage-1 note described an earlier version of the reference loop
     - Low
     - The note is rewritten from the cell
     - none needed

Cases that hold, from the same review: power-down current of the amplifier and the six comparators
0.19 uA at ff, 125 C, 1.98 V; p1e fall to cka rise 60 to 100 ps; comparator sampling 0.21 to 0.31 ns after
p1e at ff_hot, at most 6.7 mV at 4.9 MHz and -1 dBFS; decisions made before p1 falls at ss_cold; ladder
kickback under 0.3 mV by the end of p2; loop gain per conversion of about 1.3 to 1.5, below 2.

Review of the calibration engine and the pipeline model
-------------------------------------------------------

A reviewer with no part in them read the requirements, the calibration and model sections of the plan,
the logic with its engine, the model, its runner and the logic testbench, and worked cases with short
Icarus and model runs of its own, among them an ngspice run at tt of the stage-1 decode cell over all 128
levels plain and stepped (6144 checks, all matching the engine), a sweep of 103 PD events over a
calibration and nineteen slips planted in copies of the logic. The last rows are faults found while the
parts were built.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - The model's decisions were clean 1 ns after each latch edge and never unknown. A logic that
       captures the even stages and the flash on the rising edge, 1.5 ns after the stage-2 latch in the
       circuit, converted every model sample, and the logic testbench caught it only through the order
       in which Icarus ran two events at the same instant (moving its flip window 0.1 ns gave 0 failures)
     - Medium
     - Every decision of the model is unknown for 4 ns from its latch edge, so a capture inside that
       window makes the word unknown. The same slip now gives 29434 failures
     - rtl (logic_bench), with the slip applied to a copy of the logic
   * - The typical parameter file put the stage-1 thresholds at +-92, +-278 and +-450 mV, against
       +-103, +-309 and +-507 mV in the converter's threshold table, and the model note cited figures
       that no run had made. The file's stage-3 to 7 noise has no testbench behind it
     - Low
     - The thresholds come from the tt row of the converter's table with draws of one comparator
       sigma, and the note says that the later stages' noise is an estimate
     - rtl, which runs on that file; model and model_gain run on block simulations
   * - PD that rises in the last two clocks of cal_busy keeps the finished coefficients, although the
       plan says that PD during calibration restores the start values, and cal_busy falls the same way
       after an abort and after a finished calibration
     - Low
     - The calibration note states the exception and the 200 ns that a host must leave
     - none in CI; the reviewer's PD sweep ran it
   * - The forced decision of the first engine was cast to 5 bits in its rounding, so calibration drove
       the model's SNDR to 51 dB
     - High
     - The width is corrected (failure note on the forced decision's width)
     - rtl checks the forced decision of all 127 levels
   * - The back end resolves the residue in steps of 2^-7 Vref, 1.065 10-bit LSB at the input for
       G1 = 3.756, so the 10-bit code misses about 1024 (1 - G1/4) codes, 63 at tt, with a DNL of -1
       there. Calibration cannot fill them
     - Low
     - None: the stage count and the redundancy are the specification's, and no row holds the DNL.
       The datasheet states the missing codes, and the SNDR rows include them
     - `make model-linearity` (63 missing codes, INL within 0.91 LSB on the typical file)
   * - On the capacitors that the model's block simulation measures on the extracted array at tt, the
       step group is 33.73 fF against 4/128 of the 1074.4 fF sampling array, 0.46% heavier, because
       its units carry more wiring than the units of the blocks (8.43 against 8.39 fF a unit). The
       calibration drives the step to its nominal weight, so it leaves eta1 0.43% under the stage-1
       inverse (0.26392 against 0.26507), and the 10-bit code lost 0.3 dB to calibration there
     - Medium
     - None in the drawing yet. The coefficient row holds the error under 0.5% at every corner, and
       the 10-bit row on the model stands on the pending list
     - model (calibration_coefficient_error, conversion_10bit_calibrated, sndr_calibrated)
   * - The model's block simulations released PRESET at 100 ns, before the bias had started in some
       mismatch samples, so the Miller stages' CMFB took a wrong charge and a stage-2 output common mode
       of 0.41 V, which the fit read as a gain of 1.958 and cost a sample 3 dB of SNDR
     - High
     - PRESET now lasts four clocks and the first conversion follows it, as the logic's eight clocks
       do in the converter
     - model, with mismatch at every corner
   * - Amplifier fitted on calibration levels alone, no input-path gain, transistor gain read before
       the CMFB loop settled: 0.53% at tt, 0.80% at ss_cold
     - Medium
     - Input conversions and two mid-range levels fitted; gain read in conversions 8 and 9
     - model_gain
   * - With the logic's inputs seen 20 ns late and xtrtol = 7, the delayed PD edge of the wake-up
       testbench at ff_hot fell into the bias start, where ngspice stepped back behind the logic three
       times, which voids a run
     - Medium
     - The wake-up testbench keeps the logic's inputs at 50 ps and trtol at 1 (failure note on the
       co-simulation's time reversals)
     - wakeup at every corner

Cases that hold, from the same review: the level bits, forced decision, thermometer order and step
polarity against the decode cell on transistors; the five-edge tag latency against stage A; no overflow of
the sums, x3 or D at G1 from 3.2 to 3.9 with the cubic term up to 300 times the typical one; coefficient
errors of 0.006 to 0.33% and 10-bit SNDR of 56.1 to 57.5 dB over that window; every one of 103 PD events
ending at exactly the start or the finished coefficients, with cal, cal_busy and VALID low within 0.5 ns;
cal_start held through wake-up and ignored in PD; the charge equation, kT/C of the summing node (106 uV),
the back-end stage equations, flash and digit weights of the model against the circuit.

Review of the stage-1 tail
--------------------------

The tail under the stage-1 pair changed the amplifier's architecture, so one reviewer with no part in it
read the requirements, the plan and the change, and worked cases with 22 stage-1 transients of its own on
the extracted and schematic blocks, small loop and DC decks, and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Tail-less pair: a 0.95 V input common mode cut its gm, 53.9 ns settling at ss, 1.62 V, 125 C
     - High
     - Regular-Vt tail (failure note on stage-1 settling with a high input common mode)
     - stage1, 0.85 and 0.95 V, every corner and ss, 1.62 V, 125 C
   * - The loads' start value was not rescaled for the tail, so after PRESET the output common mode
       started 204 to 258 mV low at ss_cold and still read 31.0 to 35.5 mV there from the fifth
       conversion (s1_cm, extracted, with XMref at 20 um)
     - Medium
     - XMref is halved to 10 um, which puts the replica at about twice the loads' current density and
       starts the loop 140 to 186 mV low at ss_cold and 31 to 96 mV high at ff_hot. From the fifth
       conversion the error is 15.0 to 16.8 mV at ff_hot and 16.4 to 21.1 mV at ss_cold (run H), and
       the 21.1 mV stays on the pending list
     - s1_cm at every corner
   * - The reference loop's integration current came from one 1.2/0.15 um regular-Vt device with a
       17.2 mV Vt sigma. With its gate shifted by 3 sigma at ss_cold and 0.85 V the loop rang between
       +122 and -79 mV or crawled from -179 mV, where the old 2.4 um low-Vt device gave at most 70 mV
     - Medium
     - Two stacked 1.8/0.15 um devices carry IB/4 with three times the area. Two stacked 2.4 um
       devices (IB/3) let the loop overshoot to 46.8 mV at ss_cold and 0.85 V
     - s1_cm at every corner, nominal only; no mismatch run holds the loop's offset
   * - The loops testbench's resistive servo on the stage-1 CMFB control lost to the control node's
       leakage at 125 C, so at ff_hot it measured the amplifier with its outputs at 0.40 V and an A0 of
       24.2 dB
     - Low
     - The servo holds the control through a 1e9 H inductor, which the AC analysis does not see, and
       the testbench fails when the stage-1 output common mode is more than 50 mV from VCM. At ff_hot it
       now reads 0.902 V, 100.8 and 94.6 deg and 35.1 dB
     - loops at every corner
   * - Summing-node switches drawn as four 2 um fingers: at ss_cold, with vsum at 0.78 V, they have
       1.7 kohm, and the sampler testbench as drawn gave 61.4 dB SFDR
     - High
     - Four 4 um fingers, netlisted as drawn
     - sampling_network_sfdr at every corner

Cases that hold, from the same review: settling on the extracted block of 32.0 ns at ss_cold and 0.95 V,
31.3 ns at ss, 1.62 V, 125 C and 0.95 V and 36.8 ns there with XMbias shifted by 3 sigma; gains of 3.59 to
3.76; headroom at ss_cold and 0.95 V with the tail at 43 mV against a 55 mV Vdsat (triode, as stated), the
pair at 153 mV and the PMOS loads and cascodes at 169 and 180 mV; at ff, 1.62 V, 125 C a calibration step
of 30.68 LSB on the schematic against 29.49 for the tail-less amplifier; summing-node switches of 976 ohm
at ss_cold as one 8 um device (the last row); vsum up 0.2 us before PRESET ends after a power-down release
at ss_cold; power-down current of the stage-1 testbench 1.834 uA at ff, 1.98 V, 125 C against 1.846 uA
before; stage-1 loop margins of 111.8 and 101.7 deg at ss_cold.
