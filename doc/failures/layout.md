# Drawn first integrator

int1 is drawn by layout/int1.py from two placed groups. layout/ota1.py draws ota1 with its nulling path, taking every size from cells/ota1.spice when it runs, so a resized op-amp is redrawn without edits. layout/feedback.py draws Rin and the eight Rfb1 units in one common-centroid array, the sixteen window gates, C1 and the VCM decoupling. A wiring channel between the two groups carries VSS, VCM, S1, OUT1 and VDD on Metal3 with Metal4 drops.

## Phase margin lost to the drawn wiring

The first extraction of the drawn int1 (capacitance only, a device a finger) gave int1_pm 55.5, 57.8 and 53.8 deg at tt, ss_cold and ff_hot, against 60.7 deg at tt on the schematic without wire loads, and int1_ugb 308 MHz at ss_cold. The row fails at ff_hot.

- Cause: the drawn wiring puts 110 fF on X2, about 70 fF on each cascode source (D1, D2) and on X1, and 198 fF on OUT1, against 10 to 80 fF of estimated wire load. Schematic runs with those loads added one node at a time (scratch runs at tt) gave -1.4 deg for X2, -1.2 deg for OUT and -1.8 deg for D1, D2 and X1 together, and -4.4 deg with all of them.
- Fix: Rc went from 2 um to 2.6 um long, which moves the Miller zero down to take back the phase. A sweep on the extracted int1 (scratch runs of int1_ac at the three corners) gave 54.7, 55.2, 56.1, 56.4, 56.5 and 56.2 deg at ff_hot for 3, 2, 2.25, 2.4, 2.6 and 2.75 um on the merged view, and 53.8, 55.6, 56.0 and 56.0 deg for 2, 2.5, 2.75 and 3 um with a device a finger (46.7 deg at 4 um). At 2.6 um the CI run of 2026-12-24 10:00 read 59.4, 62.3 and 56.5 deg with 619, 356 and 926 MHz at tt, ss_cold and ff_hot.
- Open point: gm1 x Rc is now near 0.8 at tt and about 1 at ff_hot, where the gain floor above the zero (integrator notes) is close. At 4 um the crossing at ff_hot jumped to 1.2 GHz. The bias core at the pairs' inversion level will lower gm1 at ff_hot, and the first stage will be redrawn with it, with OUT1 and X2 kept short.

## Nulling offset moved by the drawn clock wiring

On the extracted int1, int1_offset at tt read +0.433% FS in the worst of 30 draws (one draw outside the 0.4% FS row, mean +0.12, sigma 0.19), against -0.33 to +0.26 on the schematic. Without mismatch the extracted int1 reads +0.17% FS and the schematic -0.02.

- Cause: CH and CHB couple unequally into the nodes of the output chopper. In the first drawing CHB reached QA with 4.1 fF and CH with 1.5 fF, and CH reached NUL with 3.0 fF and CHB with 1.0 fF. A kick that is not cancelled by the opposite clock moves NUL in step with the chopper, and the input chopper turns that ripple at S1 into an offset that the loop holds. Scratch runs without mismatch that dropped the extracted capacitors between the clocks and the output chopper nodes (13 fF) gave -0.02% FS, the schematic figure. Dropping those to the input chopper nodes gave +0.06.
- Attempt 1, the first drawing: +0.433% FS worst of 30, one draw outside.
- Attempt 2, the output chopper rows with G and NUL as the outer straps, so that the clock runs beside the rows lie along G and NUL and not along QA: QA's coupling became 0.6 fF to each clock, but the nominal offset went to -0.08 and the 30 draws to -0.52 to +0.19 (four outside, sigma 0.20).
- Attempt 3, as attempt 2 with the clock runs of the chopper rows held 1 um off the active: nominal -0.12, 30 draws -0.62 to +0.43 (three outside, sigma 0.26).
- Scratch runs that dropped single groups of clock capacitors from the attempt 3 netlist all stayed near -0.12, so what is left is spread over many small couplings and moves by 0.1 to 0.3% FS with small changes of the wiring.
- Attempt 2 is drawn. It misses the row by more draws than the first drawing, but its error without mismatch is nearer the schematic at both tt and ss_cold (int1_offset without mismatch at ss_cold: 1.02% FS against 1.41 for the first drawing and 0.92 on the schematic). With the first drawing, S1 sat 0.6 to 0.7 mV below VCM in mod_dc at ss_cold, and dc_every_corner read 2.08% FS at -0.5 FS in the CI run of 08:27 on a clean clone.
- Open: the row stands in the pending list with its figure. The row itself is marginal with any drawing, because 30 draws with a sigma of 0.17 to 0.2% FS reach about 0.4% FS. The nulling loop in two gears will be drawn again, and its chopper rows then need the two clocks routed as a pair that every chopper node sees alike.
