# Crossings, overload and mismatch

These results come from one `make crossings` run of 2026-12-23 (08:24 to 09:18, `signoff run crossings/dewkay_crossings.toml` on the schematic netlists of the final circuit, mod_dc with trtol = 20). We stopped the run at 09:18, before its last mismatch draws and the window and Rfb1 mismatch draws had run, so that CI had the machine. The mod_dc records were read again with the final post script, which judges the nulling loop by the drift of S1 (the run itself still used a check on NUL). Every figure is from the schematic.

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
| int1 DC gain (dB, at least 40) | 79.1 | 56.7 | 68.3 | 81.1 |
| int1 unity gain (MHz, at least 300) | 424 | 640 | 601 | 448 |
| int1 phase margin (deg, at least 55) | 64.4 | 57.7 | 63.9 | 56.8 |
| ota1 least VDS - VDsat (mV) | 9.9 | -17.0 | 26.9 | 8.5 |
| int2 phase margin (deg, at least 55) | 61.1 | 59.3 | 64.8 | 56.1 |
| int2 unity gain of A (MHz) | 809 | 1001 | 983 | 757 |
| bias settling (ns, at most 300) | 17.2 | 16.2 | 18.4 | 15.5 |
| comparator decision at 5 mV (ns, at most 0.8) | 0.326 | 0.326 | 0.239 | 0.671 |
| window width spread (ps, at most 2) | 0.08 | 0.66 | 0.76 | 0.78 |
| one against a zero, worst path (ps, at most 5) | 0.8 | 11.8 | 12.2 | -22.9 |
| mean charge width (ps) | 2565 | 2580 | 2566 | 2602 |
| comparator clock lead (ps, at least 1000) | 1428 | 1440 | 1390 | 1546 |

Every specification row holds at the crossings. ota1 leaves saturation at ff, 1.08 V, 125 C (xmb5 17 mV out, as in the integrator notes), and its rows still hold there. The charge balance of a one against a zero misses at three of the four crossings, as it does at the corners.

## Modulator at -0.5 FS

| run | DC error (% FS, at most 2) | latest decision (ns, at least 0) | S1 drift (mV) | power (mW) |
|---|---|---|---|---|
| ss_cold_hv | 0.00 | 1.00 | 0.005 | 3.45 |
| ff_hot_lv | 0.52 | 1.04 | 0.018 | 5.14 |
| ff_hot_rc_slow | 0.78 | 1.09 | 0.000 | 6.54 |
| ss_cold_rc_fast | 1.56 | 0.41 | -0.314 | 2.43 |
| tt with a 100 ohm VCM source | 0.26 | 1.02 | 0.016 | 4.03 |
| ss_cold with a 100 ohm VCM source | 1.56 | 0.002 | 0.088 | 2.05 |

- At ss_cold_rc_fast the average of S1 wanders by about 0.6 mV between groups of eight chopper periods, so the post script fails the run (S1 drift above 0.2 mV). The DC error read without that check is 1.56% FS. The wander comes from the nulling loop, whose noise is open in the pending list.
- With a 100 ohm VCM source at ss_cold the latest decision came 2 ps before its window. The row holds, but with no margin to speak of.

## Overload

The input was held at +1.5 FS from 0.72 us and at -1.5 FS from 1.72 us, then returned to zero at 2.72 us (mod_overload). Recovery is the number of frames after the return until every later 32-frame bitstream mean is within 2% FS of ideal.

| corner | recovery (frames, aim at most 64) | largest OUT1, OUT2 - VCM in overload (mV) | largest OUT1, OUT2 - VCM from 64 frames after the return (mV) |
|---|---|---|---|
| tt | 15 | 609, 605 | 121, 90 |
| ss_cold | 87 | 549, 544 | 88, 69 |

Both integrators run into the rails during overload at both corners. The modulator recovers within 15 frames at tt but needs 87 at ss_cold, over the 64 aimed at. This is listed in signoff/pending.

A second run of the same deck at ss_cold (a scratch copy with trtol = 40 that also saved S1, NUL and G) read 95 frames and shows where the time goes. The integrators are back near VCM about 0.2 us after the return, but the offset-nulling loop has wound up during the overload.

| time (us) | S1 - VCM (mV) | NUL - G (mV) | OUT1 - VCM (mV) |
|---|---|---|---|
| 1.50, in +1.5 FS | 47.2 | 512.6 | -538 |
| 2.50, in -1.5 FS | -44.7 | -335.8 | 529 |
| 2.90 | 13.7 | -155.7 | 5 |
| 3.10 | 7.5 | -57.4 | 5 |
| 3.30 | 2.2 | -18.4 | -1 |
| 3.50 | 1.1 | -8.5 | 3 |

- Cause: with the op-amp saturated, S1 leaves VCM by about 45 mV, and the auxiliary stage integrates that onto NUL at its full current until NUL is several hundred mV from G. The nulling pair is then steered fully to one side, so after the return ota1 carries an offset of 10 to 20 mV at S1 (10 to 20% FS) until NUL has come back, which takes about 0.6 us at ss_cold.
- Not fixed. The loop needs an anti-windup, for example a clamp of NUL - G just outside the range that the worst mismatch draw needs, or a hold of the auxiliary output while the filtered S1 is far from VCM. A clamp adds leakage on NUL, which int1_offset_hot would have to show harmless at 125 C.

## Mismatch

- DC error over five fixed-seed draws at tt, run again on its own (`signoff sim crossings/dewkay_crossings.toml mod_dc --corner tt --samples 5`, 13:38 to 14:22, the circuit of this table): six of the ten records read 0.26% FS, one bit of 768, against the 1% row. Four stopped with a time step too small at node VCM, at the same point as in the first run where they overlap, so the row is not measured.

| draw | -0.5 FS (% FS) | +0.5 FS (% FS) |
|---|---|---|
| 1 | 0.26 | 0.26 |
| 2 | 0.26 | stopped at 2.041 us |
| 3 | 0.26 | stopped at 1.681 us |
| 4 | stopped at 1.131 us | stopped at 2.086 us |
| 5 | 0.26 | 0.26 |

- Window width and Rfb1 path weight: not reached in this run. The clock generator's own run of window_mismatch over 30 draws at tt gave 2.14 ps (W), 1.84 ps (WB) and 0.078% (Rfb1), against 1 ps and 0.05% (clocking notes).
