# Model failures

## model_sndr below 58 dB at ss_cold under mismatch

The first model bench read 54.4 to 57.8 dB at ss_cold over the five locked draws in the CI run of 2026-12-24 15:34, against 58 dB. tt read 58.0 to 59.6 dB and ff_hot 58.9 to 59.2 dB. Without mismatch ss_cold read 58.1 dB in a scratch run.

- Cause: the four paths differ in charge width (2588 to 2603 ps in ss_cold draw 1) and in Rfb1, and the mismatch folds quantisation noise from near fs/2 into the band. With the four paths of that draw made equal, the model rose from 54.0 to 58.0 dB (scratch model run). The window width sigma of 2.09 ps and the Rfb1 sigma of 0.086% are already pending against 1 ps and 0.05% (path_weight_mismatch).
- Fix: none yet, first cut. The row stands in the pending list with its figure. The model also lacks two losses that the transistor tone records show (the HD3 of the fast nulling loop and the ss_cold bias), which change with the next circuits.
