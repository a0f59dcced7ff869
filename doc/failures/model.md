# Model failures

## model_sndr below 58 dB at ss_cold under mismatch

The first model bench read 54.4 to 57.8 dB at ss_cold over the five locked draws in the CI run of 2026-12-24 15:34, against 58 dB. tt read 58.0 to 59.6 dB and ff_hot 58.9 to 59.2 dB. Without mismatch ss_cold read 58.1 dB in a scratch run.

- Cause: the four paths differ in charge width (2588 to 2603 ps in ss_cold draw 1) and in Rfb1, and the mismatch folds quantisation noise from near fs/2 into the band. With the four paths of that draw made equal, the model rose from 54.0 to 58.0 dB (scratch model run). The window width sigma of 2.09 ps and the Rfb1 sigma of 0.086% are already pending against 1 ps and 0.05% (path_weight_mismatch).
- Fix: none yet, first cut. The row stands in the pending list with its figure. The model also lacks two losses that the transistor tone records show (the HD3 of the fast nulling loop and the ss_cold bias), which change with the next circuits.
- Attempt 2: the four window flip-flops get a cell of their own with the devices that write the slave nodes against the keepers made larger, and unequal output stages that keep the one and zero charge balance. Mismatch left on in one group of devices at a time (model_windows deck, ss_cold draws 1 to 3) put the flip-flop internals first (up to 4.3 ps sd of the per-path change), the extracted int1 next (2 to 3 ps) and the output stage third (up to 2 ps). In the model bench the one-width sd over the four paths at ss_cold fell from 4.6 to 5.9 ps to 2.3 to 4.3 ps, and model_sndr read 56.1 to 57.6 dB at ss_cold and 58.7 to 59.5 dB at tt (signoff sim of model on the branch with the extracted int1, five draws each, 2026-12-24 evening; the model takes its block figures from those simulations). Two draws fell by up to 1.1 dB, because their old width errors had partly cancelled their Rfb1 errors. window_charge_balance read 4.6, 14.0 and 1.3 ps at tt, ss_cold and ff_hot, and window_mismatch at tt over 30 draws 1.45 ps (W) and 0.94 ps (WB). With no mismatch at all the bench still reads a one-width sd of about 2.6 ps, because path 0 reads about 5 ps wider. The change is on the branch window-dff and is not yet on main, since mod_dc and CI have not run on it.

## Model against the tone records

The model reads 7.7 dB more SNDR than the schematic's tone record at tt (63.9 mean over ten tone phases against 56.2 dB) and 6.2 dB more at ss_cold (60.7 against 54.5 dB), with HD2 and HD3 8 to 12 dB lower (make tone and make tone-compare, 2026-12-24 18:55 to 21:08, datasheet, Behavioural model).

- Cause: mostly the fast nulling loop, which the model leaves out. A tt record with NUL held at G read 60.6 dB, HD2 -73.4 and HD3 -73.3 dBc, so the loop costs 4.4 dB and about 5 dB of HD3. The rest (3.3 dB and an HD2 gap of 8 dB with NUL held) is not traced. The op-amp settling at each output level and the voltage coefficient of the rppd units are not in the model.
- Fix: none yet. The nulling loop gets its tracking gear next, and the comparison is repeated on that circuit before the model gains another effect. The item stands in the pending list.
