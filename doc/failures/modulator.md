# Modulator

## DC error of 2.3% FS at zero input

The first whole-modulator runs at tt (mod_dc, schematic, reltol 1e-4 and 1e-3) gave a bitstream mean of 0.5117 at zero input, 0.7461 at +0.5 FS and 0.2747 at -0.5 FS. That is an offset of +2.3% FS and a feedback charge 6.1% above Vr*Ts/Rfb1, so -0.5 FS read 4.9% FS off.

- Cause: the far end F of each Rfb1 is left at a rail when its window closes and must return to VCM through the return gate, which sits at mid-rail with little gate drive (2u/4u at L = 0.5, 5.7 kohm at ss_cold). About a fifth of the charge on F then flows into S1 after the window. From the saved waveforms, the charge after a window was -3.3 fC after a one and +7.7 fC after a zero, against 72 fC inside the window. The return PMOS was weaker than the NMOS, so F came back from VDD more slowly than from ground, and the driver gate (12u NMOS against 40u PMOS) put more charge on F at turn-off from its PMOS side. Both favour a positive offset.
- Fix: the driver gate is 16u NMOS with 30u PMOS, and the return gate is 4u NMOS with 16u PMOS at L = 0.5. In a short scratch bench of int1 alone (tt, fixed bit pattern, 150 ps window edges) the offset fell from 1.55% to 0.51% FS. With these gates and the lighter clock generator, mod_dc at tt gave means of 0.2578, 0.5026 and 0.7422, an offset of about 0.5% FS and a feedback charge 3.2% above Vr*Ts/Rfb1.

## Feedback charge per window above Vr*Ts/Rfb1

The windows of the lighter clock generator are 2551 ps wide at tt (2589 ps at ss_cold, 2528 ps at ff_hot), against a slot of 2500 ps, and F still returns from the rail over a few hundred picoseconds. Together they put 3.2% more charge into S1 per window than Vr*Ts/Rfb1 at tt, which read 1.56% FS off at +/-0.5 FS.

- Fix for the first cut: each Rfb1 is two 10.32 kohm units (l = 79.6 um) instead of two 10 kohm units, so that full scale is VDD/4 at tt. The signoff run on the schematic then gave 0.52, 0.26 and 0.26% FS at -0.5, 0 and +0.5 FS at tt.
- Open: the width error comes from unequal rise and fall delays of the window flip-flop (clock to Q rise 200 ps and fall 252 ps at tt, 324 and 413 ps at ss_cold, in the delay table of doc/sizing) and belongs in the clock generator, where a common error of 10 ps was planned. At ss_cold the windows are 38 ps wider than at tt, the VCM return is weaker and the gate plus driver is 119 ohm, so ss_cold reads 2.34% FS at -0.5 FS against the 2% row.

## Run time of mod_dc

The first mod_dc run at tt took 49.9 minutes of one thread for its 2.64 us record with about 620 transistors, against a budget of 10 minutes.

- Cause: the clock generator held 424 transistors, and the record needs about 90,000 time points at 10 ms each.
- Fix: the clock generator was reduced to 202 transistors, and the sign-off runs use reltol = 1e-3 with gear integration. At zero input the bitstream mean was 0.5117 at both reltol 1e-4 and 1e-3. Note that int2 also changed between those two runs (C2, Rfb2, Rz and the ota2 Miller capacitor), so the comparison is not of the tolerance alone.

## Run time of mod_dc, second pass

With the largest step set to 100 ps (it had defaulted to the 20 ps output step), one mod_dc run at tt and +0.5 FS still took 14.5 minutes of one thread, with other runs beside it on the machine.

- Cause: the step is set by the truncation error at the many clock and logic edges of every slot, not by the largest step. A 0.25 us piece of the record took 8963 time points with 1938 rejected, and 92% of the time went into loading the device models.
- What was tried on that piece (tt, other runs beside it): KLU instead of the sparse solver saved 8% and a looser vntol and abstol nothing. trtol = 12, 20 and 40 gave 7172, 5979 and 4341 time points, and trapezoidal integration with trtol = 20 gave 4108.
- Fix: the modulator records (mod_dc, mod_tone, mod_overload) keep gear integration with reltol = 1e-3 and set trtol = 40. The whole mod_dc run at tt and +0.5 FS then took 8.0 minutes of one thread with the machine loaded.
- Check against reltol = 1e-4 (tt, +0.5 FS, the circuit of the first landing, trtol left at its default, 100 ps largest step): the bitstream mean was 0.75260 (0.52% FS) in 31.6 minutes, against 0.75000 (0.00% FS) for both reltol = 1e-3 runs with trtol = 7 and with trtol = 40. The three bit sequences part within the settling cycles, so only their means can be compared, and 2 counts of 768 is the size of the counting error itself.
