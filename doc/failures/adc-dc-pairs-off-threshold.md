# adc_dc level pairs beside the stage-1 thresholds

The staircase with one level pair 2 LSB either side of each stage-1 threshold failed its bracket check
at tt on the committed stage-1 cells (`signoff sim` of adc_dc at tt, schematic). No pair changed D1.
Every pair sat on the inner side of its threshold: the comparators flipped beyond 97.1, 277.4 and
457.7 mV in magnitude, while the pairs were centred on 94.0, 274.3 and 454.6 mV. The words themselves
were clean, with 0.71 LSB of largest error.

Cause: those thresholds came from the replica of the stage1 testbench, whose staircase moves 7.7 mV a
conversion, so each was known to about 4 mV. A pair reaches only 3.1 mV either side, so a threshold
anywhere in the outer part of its step escapes the pair.

Fix: the post script now fails when a pair does not step D1 by one, and the level generator reads the
thresholds of every corner from a table that any run printing thr1 to thr6 can rewrite
(`python3 scripts/adc_dc_levels.py --stage1-runs FOLDER`). The s1_comparators testbench steps its
ramps by 4 mV, which places a threshold within 2 mV. With its thresholds the staircase bracketed all six
at tt on the stage-1 cells with the sampling comparator and gave 0.64 LSB (schematic). The committed
table keeps the stage1 figures until the stage-1 comparator is final, so adc_dc fails its bracket check
until the table is rewritten from a run of that comparator.
