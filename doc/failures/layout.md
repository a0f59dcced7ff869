# Drawn first integrator

int1 is drawn by layout/int1.py from two placed groups. layout/ota1.py draws ota1 with its nulling path, taking every size from cells/ota1.spice when it runs, so a resized op-amp is redrawn without edits. layout/feedback.py draws Rin and the eight Rfb1 units in one common-centroid array, the sixteen window gates, C1 and the VCM decoupling. A wiring channel between the two groups carries VSS, VCM, S1, OUT1 and VDD on Metal3 with Metal4 drops.

## Phase margin lost to the drawn wiring

The first extraction of the drawn int1 (capacitance only) gave int1_pm 55.5, 57.8 and 53.8 deg at tt, ss_cold and ff_hot, against 60.7 deg at tt on the schematic without wire loads, and int1_ugb 308 MHz at ss_cold. The row fails at ff_hot.

- Cause: the drawn wiring puts 110 fF on X2, about 70 fF on each cascode source (D1, D2) and on X1, and 198 fF on OUT1, against 10 to 80 fF of estimated wire load. Schematic runs with those loads added one node at a time (scratch runs at tt) gave -1.4 deg for X2, -1.2 deg for OUT and -1.8 deg for D1, D2 and X1 together, and -4.4 deg with all of them.
- Fix: Rc went from 2 um to 3 um long, which moves the Miller zero down to take back the phase. Extracted int1_ac then read 59.4, 62.1 and 56.0 deg with 561, 323 and 844 MHz at tt, ss_cold and ff_hot. Rc 2.5, 2.75 and 4 um gave 55.6, 56.0 and 46.7 deg at ff_hot.
- Open point: gm1 x Rc is now near 0.9 at tt and above 1 at ff_hot, where the gain floor above the zero (integrator notes) is close. At 4 um the crossing at ff_hot jumped to 1.2 GHz. The bias core at the pairs' inversion level will lower gm1 at ff_hot, and the first stage will be redrawn with it, with OUT1 and X2 kept short.
