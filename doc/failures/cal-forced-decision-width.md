# Forced calibration decision cut to five bits

## Seen

The first run of the calibration engine on the pipeline model (`python3 scripts/model_run.py
tests/cases/model_params_tt.txt`, hand-written typical parameters) moved the coefficients away from
their start values instead of holding them near the ideal: eta1 went from 0.2662 to 0.2572 and eta3
from 0.00008 to 0.0214, and the calibrated sine gave 51.0 dB against 59.7 dB at start coefficients.

## Cause

The forced decision rounds the level as (j + 8) >> 4. The sum was cast to five bits, `5'(prbs) + 5'd8`,
which drops the top two bits of the seven-bit level, so cal_d1 stayed at 000000 (D1 = -3) for nearly
every level. Stage 1 then amplified residues of several volts, the back-end word clipped at +-255, and
the pairs gave errors that the LMS followed.

## Fix

The sum is formed in eight bits, `8'(prbs) + 8'd8`. The self-checking logic bench
(`python3 scripts/logic_bench.py`) checks the forced decision of every calibration sample against
clamp(round((j - 64)/16), -3, 3) computed in real arithmetic. A copy of the logic that rounds the level
down instead gave 10095 failures.
