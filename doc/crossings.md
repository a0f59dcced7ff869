# Crossings, overload and mismatch

These results come from one `make crossings` run of 2026-12-23 (19:05 to 20:08, `signoff run crossings/dewkay_crossings.toml -j 6` on the schematic netlists, mod_dc and mod_overload with trtol = 20), on the circuit with the nulling loop's auxiliary stage and capacitor scaled by four (integrator notes). Every figure is from the schematic. The run ended SIGNOFF FAIL on the three mismatch sigma rows alone, which stand in signoff/pending as path_weight_mismatch.

The crossings put the process corner against the other end of the supply range, and the passives against the transistors:

| crossing | process | supply (V) | temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 | -40 | wcs |
| ff_hot_lv | ff | 1.08 | 125 | bcs |
| ff_hot_rc_slow | ff | 1.32 | 125 | wcs |
| ss_cold_rc_fast | ss | 1.08 | -40 | bcs |

## Short benches

| figure (row) | ss_cold_hv | ff_hot_lv | ff_hot_rc_slow | ss_cold_rc_fast |
|---|---|---|---|---|
| ota1 least VDS - VDsat (mV) | 9.9 | -17.0 | 26.9 | 8.5 |
| int2 phase margin (deg, at least 55) | 61.1 | 59.3 | 64.8 | 56.1 |
| int2 unity gain of A (MHz) | 809 | 1001 | 983 | 757 |
| bias settling (ns, at most 300) | 17.2 | 16.2 | 18.4 | 15.5 |
| comparator decision at 5 mV (ns, at most 0.8) | 0.326 | 0.326 | 0.239 | 0.671 |
| window width spread (ps, at most 2) | 0.08 | 0.66 | 0.76 | 0.77 |
| one against a zero, worst path (ps, at most 5) | 1.1 | 12.3 | 12.3 | -22.5 |
| mean charge width (ps) | 2564 | 2580 | 2566 | 2602 |
| comparator clock lead (ps, at least 1000) | 1428 | 1440 | 1390 | 1546 |

Every specification row holds at the crossings. ota1's own rows are in the next section, on the extracted int1. ota1 leaves saturation at ff, 1.08 V, 125 C (xmb5 17 mV out, as in the integrator notes), and its rows still hold there. The charge balance of a one against a zero misses at three of the four crossings, as it does at the corners.

## ota1 at the crossings of process, supply and temperature

int1_ac at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V and -40 and 125 C, the passives following the process, and at two more with the passives swapped. `make int1-crossings` (`signoff run crossings/int1_crossings.toml`) on the extracted int1 with Cc 0.80 pF, run of 2026-12-25, ended SIGNOFF PASS. Gain, unity gain and margin are ota1's with the loop broken at its input; the loop margin is the return ratio's of the closed integrator; int1_pm is the lesser of the two margins.

| process | supply (V) | temperature (C) | rppd, cap_cmim | DC gain (dB, at least 40) | unity gain (MHz, at least 300) | margin (deg) | loop margin (deg) |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | typical | 80.4 | 453 | 69.8 | 79.2 |
| tt | 1.08 | 125 | typical | 59.5 | 496 | 72.5 | 79.9 |
| tt | 1.32 | -40 | typical | 78.9 | 583 | 73.1 | 78.8 |
| tt | 1.32 | 125 | typical | 68.6 | 623 | 74.8 | 78.8 |
| ss | 1.08 | -40 | wcs | 81.6 | 334 | 72.3 | 82.1 |
| ss | 1.08 | 125 | wcs | 62.6 | 385 | 75.1 | 81.5 |
| ss | 1.32 | -40 | wcs | 81.3 | 459 | 76.1 | 80.6 |
| ss | 1.32 | 125 | wcs | 71.6 | 494 | 77.9 | 80.4 |
| ff | 1.08 | -40 | bcs | 79.3 | 613 | 66.2 | 76.5 |
| ff | 1.08 | 125 | bcs | 56.6 | 640 | 69.1 | 78.4 |
| ff | 1.32 | -40 | bcs | 76.7 | 748 | 69.4 | 77.2 |
| ff | 1.32 | 125 | bcs | 65.2 | 790 | 70.8 | 77.4 |
| ss | 1.08 | -40 | bcs | 81.4 | 455 | 64.6 | 79.9 |
| ff | 1.32 | 125 | wcs | 68.6 | 615 | 80.2 | 80.1 |

The least unity gain is at ss, 1.08 V, -40 C and the least margin at the same crossing with bcs passives, where cap_cmim and so Cc are smallest and gm1/Cc lies highest against the second pole.

## Modulator at -0.5 FS

| run | DC error (% FS, at most 2) | latest decision (ns, at least 0) | S1 drift (mV) | power (mW) |
|---|---|---|---|---|
| ss_cold_hv | 0.26 | 0.98 | -0.045 | 3.52 |
| ff_hot_lv | 0.52 | 1.04 | -0.022 | 5.26 |
| ff_hot_rc_slow | 0.52 | 1.10 | 0.000 | 6.69 |
| ss_cold_rc_fast | 1.30 | 0.36 | -0.036 | 2.47 |
| tt with a 100 ohm VCM source | 0.00 | 1.05 | -0.010 | 4.12 |
| ss_cold with a 100 ohm VCM source | 1.82 | 0.46 | 0.041 | 2.09 |

- With the first nulling loop the average of S1 wandered by about 0.6 mV at ss_cold_rc_fast and the post script failed the run. With the scaled loop it holds within 0.04 mV.
- The 100 ohm VCM source at ss_cold reads 1.82% FS, which is what the ss_cold corner read with 50 ohm at -0.5 FS in the CI run before the loop was scaled.

## Overload

The input was held at +1.5 FS from 0.72 us and at -1.5 FS from 1.72 us, then returned to zero at 2.72 us (mod_overload). Recovery is the number of frames after the return until every later 32-frame bitstream mean is within 2% FS of ideal.

| corner | recovery (frames, aim at most 64) | largest OUT1, OUT2 - VCM in overload (mV) | largest OUT1, OUT2 - VCM from 64 frames after the return (mV) |
|---|---|---|---|
| tt | 12 | 605, 606 | 110, 80 |
| ss_cold | 35 | 546, 544 | 88, 72 |

Both integrators run into the rails during overload at both corners, and the modulator is back within 12 frames at tt and 35 at ss_cold.

With the first nulling loop the ss_cold record needed 87 frames. A scratch copy of the deck that also saved S1, NUL and G showed why: with the op-amp saturated, S1 left VCM by about 45 mV, the auxiliary stage drove NUL several hundred mV away from G, and after the return ota1 carried 10 to 20 mV at S1 until NUL had come back, about 0.6 us. The scaled auxiliary stage has four times the current on four times the capacitor, so its slew rate is the same. We have not saved NUL in the new record, so what shortened the recovery is not shown. The loop still has no anti-windup.

## Mismatch

- DC error over five fixed-seed draws at tt (row dc_mismatch, at most 1% FS): every one of the ten records ran through and read 0.00 or 0.26% FS, one bit of 768 at most.

| draw | -0.5 FS (% FS) | +0.5 FS (% FS) |
|---|---|---|
| 1 | 0.00 | 0.00 |
| 2 | 0.00 | 0.26 |
| 3 | 0.26 | 0.26 |
| 4 | 0.26 | 0.00 |
| 5 | 0.26 | 0.00 |

- Window width and Rfb1 path weight over 30 draws at tt (window_mismatch): 2.09 ps (W), 1.86 ps (WB) and 0.086% (Rfb1), against 1 ps and 0.05%. They stay in signoff/pending as path_weight_mismatch.
- With the first nulling loop four of these ten records had stopped with a time step too small at node VCM. None did here, but two tone records of 10.6 us did (modulator notes), so the stops are not gone.
