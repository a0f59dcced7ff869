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
- Fix: the modulator records (mod_dc, mod_tone, mod_overload) keep gear integration with reltol = 1e-3 and set trtol = 20. The whole mod_dc run at tt and +0.5 FS took 10.0 minutes of one thread with trtol = 20 and 8.0 minutes with trtol = 40, with the machine loaded.
- trtol = 40 was used first. In the sign-off run of the final circuit it stopped two of nine mod_dc runs with 'timestep too small' at node VCM (ff_hot at 0 FS at 0.499 us, ss_cold at +0.5 FS at 1.449 us). The ff_hot case ran through with trtol = 20 and with the default of 7, and with trtol = 40 once the comparators' VCM networks were taken out.
- Check against reltol = 1e-4 (tt, +0.5 FS, the circuit of the first landing, trtol left at its default, 100 ps largest step): the bitstream mean was 0.75260 (0.52% FS) in 31.6 minutes, against 0.75000 (0.00% FS) for the reltol = 1e-3 runs with trtol = 7, 20 and 40. The three bit sequences part within the settling cycles, so only their means can be compared, and 2 counts of 768 is the size of the counting error itself.

## Run time of mod_dc, third pass, and steps at VCM

The issue of the second pass stays open: one mod_dc run at tt and +0.5 FS takes about 10 minutes of one thread on a quiet machine and 13.5 minutes beside seven other runs, against 8 aimed at. Each of the runs below is the whole record at tt and +0.5 FS of the landed circuit (scratch runs of the sign-off deck, other runs beside them).

| change | run time (min) | outcome |
|---|---|---|
| none (trtol 20, 100 ps largest step) | 13.5 | bit mean 0.75000 |
| KLU instead of the sparse solver | 13.7 | bit mean 0.75000 |
| abstol 1e-10, chgtol 1e-13, vntol 1e-5 | | stopped at 1.396 us, time step too small at VCM |
| largest step 200 ps | | stopped at 0.294 us, time step too small at VCM |

- Cause: 91% of the time goes into loading the device models (ngspice's rusage over the first 0.4 us: 9785 time points, 1475 rejected, four iterations a point). The step is set by the edges of every slot, so neither the solver nor the largest step is the lever, and a looser tolerance makes the run fragile.
- The two stopped runs, and three more variants of them, all stopped 1.4 to 1.6 ns after a rising clock edge. With ideal 190 ohm resistors in place of the rppd units in the comparators' VCM networks both settings ran through, but a longer rppd (10u by 7.04u) and a transmission gate in their place did not in the looser-tolerance setting. The networks are therefore not the whole cause, and the VCM item stays open in the pending list.
- The stops are repeatable. Mismatch draw 4 at tt and -0.5 FS stops at 1.13146 us in every run. With ideal 190 ohm resistors, or with a transmission gate (N 48u, P 96u at L = 0.5 um) in place of the rppd units, the same draw ran past that point to 1.25 us, where the test ended. A transmission gate tracks ota2's output with the process better than rppd does, but it brings several hundred fF of channel to VN, and its effect on the decision margin at ss_cold was not measured.
- rsil units (0.5u by 12.5u, 186 ohm at tt) in place of the rppd units ran past the stop points of three of the four draws that stopped in the mismatch run of 13:38 (draw 4 at -0.5 FS, draws 2 and 3 at +0.5 FS), but draw 4 at +0.5 FS then stopped at 1.65396 us instead of 2.08646 us. Every stop so far falls 1.46 ns after the start of a rising clock edge, about 0.16 ns after the clock has fallen. The resistor is therefore not the cause, and the event at that point of the slot is the next thing to look at.
- A simulator-side cure was tried on the same draws. gmin = 1e-10 left draw 4 at -0.5 FS stopping at exactly 1.13146 us. rshunt = 1e9 let it pass, and draw 3 at +0.5 FS too, but draw 4 at +0.5 FS then stopped at 0.62646 us, again 1.46 ns after a rising clock edge. From the comparator clock lead (about 1.4 ns before its window opens), that point falls shortly after a comparator's clock edge, while it decides. This is inferred from the timing and was not traced in a waveform.
- What was changed: comp_offset had no largest step, so it stepped at 10 ps over its 2 us ramp and took about a minute of one thread a draw (30 minutes of CPU in CI). With a 100 ps largest step a draw takes 19 s, and in three draws at tt the offset moved by less than one 0.5 mV step of the ramp (-3.75, 0.99 and 3.26 mV against -3.83, 0.54 and 3.19 mV).

## Steps at VCM in the tone records

With the nulling loop scaled for noise, `make tone` at tt stopped with a time step too small at node VCM at 2.379 us, and again at 1.609 us with a 95 ps largest step. The ss_cold record ran through. Every mod_dc and mod_overload record of the crossing run and of the nine mod_dc runs at the corners ran through.

- A rerun of the tt record that saved every node from 2.3775 us stopped at the same instant, 2.37896 us. The last accepted step was 28 ps long, and in it comparator 1's clock C1 rose from 0.43 to 0.72 V and its tail node fell from 0.49 to 0.15 V, with a kick of -19 mV on VN1 and -11 mV on OUT2. So the stops fall at the start of a comparator evaluation, 1.46 ns after a rising clock edge, where trtol = 20 lets the step grow over a fast edge.
- The input chopper switches at VCM are not the cause. The same record with them at 8u and 16u stopped at 2.984 us.
- Four variants of the tt record ran side by side from 19:53 (scratch copies of the mod_tone deck). Three ran through. The fourth, with reltol = 1e-4, was stopped after 102 minutes to free the machine for CI.

| variant | SNDR (dB) | SFDR (dB) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| breakpoint source (a PWL source into 1 kohm with corners every 50 ps from 0.15 to 0.45 ns after each falling clock edge) | 58.7 | 66.4 | -69.3 | -66.0 |
| 20 ps largest step | 58.6 | 67.1 | -67.7 | -69.3 |
| trtol at its default of 7 | 57.5 | 64.7 | -64.2 | -71.2 |

- The three records differ only in the simulator's time steps, yet HD2 and HD3 move by 5 dB between them. Harmonics near -65 to -70 dBc in one record of 4096 decisions are therefore within the numerical scatter of the transient, and the SNDR within about 1 dB.
- Open. The records in CI keep trtol = 20 and no breakpoint source. A cure in the benches needs the mod_dc figures and run time checked again.

## Late decision at ss_cold after the nulling loop was scaled

The nine mod_dc runs at the corners with the scaled nulling loop (scratch `signoff sim signoff/dewkay.toml mod_dc`) met every row except decision_margin, which read -0.114 ns at ss_cold and -0.5 FS. One decision of path 3 at 1.27 us was 10 ps after its window opened at the StrongARM and 114 ps at its reference driver.

- Cause: OUT2 crossed VCM just as comparator 3 began to evaluate (+2.7 mV, then -12 mV after the kick of its own clock edge). The StrongARM's outputs sat balanced near 0.505 V for about 1.2 ns, although OUT2 had moved to -20 to -35 mV, because at 1.08 V and -40 C both its 1u PMOS latch devices and its NMOS latch devices are near threshold at that point, so the latch regenerates slowly from a balanced start.
- Tried: PMOS latch devices of 2u. The same record then read 0.49 ns, comp_delay at ss_cold 0.664 ns (0.672 before) and comp_offset sigma 4.24 mV over 30 draws (4.48 before). In the CI run of 21:18 on that circuit, two of the nine mod_dc records at the corners (tt at -0.5 FS at 0.241 us, ff_hot at 0 FS at 1.542 us) stopped with a time step too small at node VCM, so the change was taken out again and the row stands in the pending list with its figure.
- Note that a late decision needs an input close to zero at the start of evaluation, so whether a record of 768 decisions shows one depends on the path the loop happens to take. The row is a sample of that tail, not a bound on it.


## Nulling loop judged by single steps of NUL

The first settling check in the mod_dc post script failed every run on the change of NUL over single chopper periods (0.5 mV, the limit that the free-running int1_offset used with int1 alone). In the modulator NUL takes random steps of up to 1.1 mV from one period to the next at tt, with no trend, because the auxiliary path sees what is left of the shaped noise at S1 after its filter.

- A second check compared the mean of NUL over the first and last eight chopper periods of the counted record, with 2 mV allowed. It passed at tt (0.2 mV), but at ss_cold and +0.5 FS a settled loop read 1.9 mV, because NUL wanders by about 2 mV within a few hundred ns there.
- Fix: the post script compares the mean of v(S1) - VCM over the second half of the counted record, in whole chopper periods, with that over the first half, and fails the run above 0.2 mV (about 0.2% FS). Every run of the final circuit so far reads between -0.09 and +0.05 mV. The first merged ota1 read -0.40 to -0.49 mV at ss_cold, with NUL still moving by 3.4 to 4.8 mV, and is failed by the check.

## Nulling loop too weak at ss_cold

With the first merged ota1, the nulling loop at ss_cold was still moving after 2.6 us in mod_dc (NUL drift 3.8 mV at -0.5 FS) and int1_offset read 1.56% FS with S1 0.72 mV below VCM (one nominal run each, schematic).

- Cause: the chopper switches were 0.5 um transmission gates at VCM, and at 1.08 V and -40 C both halves sit near threshold, so the auxiliary inputs hardly follow the chopper and the loop gain collapses.
- Fix: NMOS 2u and PMOS 4u in both choppers. int1_offset at ss_cold then read 1.02% FS with S1 at -0.21 mV, and at tt 0.010% and at ff_hot -0.50% FS against 0.026% and -0.49% before (one nominal run each). mod_dc at ss_cold and -0.5 FS drifted 0.9 mV and held S1 between -0.2 and -0.5 mV.
- Open: the residual at ss_cold includes the window charge of a one against a zero (clocking notes), which int1_offset counts because its windows run with the pattern 1, 0, 1, 0.

## Late decision from comparator kickback

At ss_cold and -0.5 FS one decision in 768 reached its reference driver 29 ps after its window opened (decision_margin -0.029 ns). OUT2 was 3.6 mV above VCM at the sampling instant, yet the StrongARM took 1.44 ns to resolve, where comp_delay gives 0.65 ns at 5 mV. The next latest decision in that run had 0.52 ns to spare.

- Cause: the clock edge of a StrongARM pulls both its inputs through the input pair's gate-drain capacitance. VCM is held by 2.3 pF and its source, but OUT2 shows 160 to 195 ohm between 0.5 and 2 GHz (an .ac run of int2 at ss_cold), so the kick of 15 to 20 mV landed on OUT2 alone and became a differential input of the size of the signal.
- Fix: each comparator takes VCM through about 190 ohm with 175 fF to VSS, so its two inputs see about the same source and the kick is common mode. Two runs at ss_cold with it gave 0.417 ns at +0.5 FS and 0.215 ns at -0.5 FS (0.377 and -0.029 ns without). A late decision on an input within a fraction of a millivolt of zero can still occur, because the StrongARM's regeneration time grows as the input falls. The design has about 0.5 ns in hand for a 3.6 mV input at ss_cold, and the tail below that is not measured.

## DC error at ss_cold over 2% FS

The first landing read 2.34% FS at ss_cold and -0.5 FS, with Rfb1 made 3.2% long to match the window charge at tt alone.

- Cause: the charge per window moves with the corner (mean charge width 2571, 2609 and 2563 ps at tt, ss_cold and ff_hot in clkgen_windows), and a zero carries about 30 ps more than a one at ss_cold (clocking notes). ota1's offset added to it before the nulling loop.
- Fix: Rfb1 is two 10.37 kohm units, sized for a charge width of 2593 ps, which balances the worst error over the three corners and both signs of input in a calculation from the measured one and zero widths (0.86% FS worst predicted). The CI run of 2026-12-23 08:41 read 1.82, 0.78 and 0.26% FS at -0.5, 0 and +0.5 FS at ss_cold, which meets the 2% row but not the 1% aimed at. The rest of the ss_cold error is the one-zero difference and S1 sitting 0.2 to 0.3 mV below VCM, and it stays open with the window charge balance.

## Steps at VCM with the extracted int1

With the extracted int1, mod_dc at tt stopped with a time step too small at node VCM at 0.581 us (+0.5 FS, 100 ps largest step), and in the clean-clone CI run of 08:27 at 0.599 us (-0.5 FS, 50 ps largest step). The other eight records of that run went through.

- Scratch runs of the record at +0.5 FS with the machine loaded: a 50 ps largest step ran through in 15.6 minutes, trtol = 10 in 18.2, trtol = 7 in 19.9 and a 20 ps largest step in 21.4. The record at -0.5 FS ran through with trtol = 10 and a 50 ps largest step in 25.8 minutes beside ten other runs. Nine records with a 20 ps largest step beside three other runs did not finish within the bench's 30 minutes.
- What was changed: mod_dc runs at trtol = 10 with a 50 ps largest step, and its bench time-out is 45 minutes, because CI runs nine records side by side. The cause of the stops is still open (pending vcm_timestep).


## Run time of mod_dc with the extracted int1

With the extracted int1 at trtol 10 and a 50 ps largest step, one mod_dc record took 18 to 20 minutes beside eight others in the CI run of 2026-12-24 10:45, and the nine records ran in two waves on eight cores, so mod_dc alone set 38 minutes of CI. The plan gives a record 8 minutes.

- Cause: the time goes into the device models. ngspice's rusage over 0.38 to 0.6 us of the tt record at 0 FS (scratch runs of the sign-off deck, four beside each other) gave 1841 equations, 18956 accepted and 3501 rejected time points, 3.7 iterations a point and 172 of 193 s in loading the models. The circuit holds 482 transistors, 250 of them in clkgen, and the capture flip-flops add 96 more.
- Tried on the same span: trtol 20 took 16% less time, a 100 ps largest step 7% less, both together 26% less, trap in place of gear 12% less, and abstol 1e-10 or vntol 1e-5 nothing. trtol 20 is the setting that stopped at VCM with the extracted int1, and the others are too small to bring a record to 8 minutes.
- Open: a record within 8 minutes needs fewer devices that switch in every slot or fewer time points per slot. The record length is fixed by the DC rows (0.4 us of start-up, 32 settling and 192 counted cycles). The CI time stands in the pending list.

## CI time with every row built

The clean-clone CI run of 2026-12-24 15:34 took 71 minutes on eight cores, and the official run of the same circuit 70 minutes (4202 s), against the 30 aimed at.

- Cause: CI is bound by CPU, not by the order of the runs. The simulation folders of that run give these minutes of one thread, from the first to the last file of each run.

| bench | runs | CPU minutes |
|---|---|---|
| mod_dc | 9 | 209 |
| model_dc | 5 | 138 |
| int1_offset | 35 | 88 |
| model | 15 | 15 |
| clkgen_windows | 3 | 13 |
| comp_offset | 30 | 7 |
| dec_flow and the rest | | 3 |

- The 473 CPU minutes fill eight cores for 59 minutes, and the planted faults add 8 minutes after them (the model fault reruns 15 model runs two at a time). The fourteen transistor records of the modulator alone (347 minutes) fill 43 minutes. A CI run of 30 minutes would need each record at about 8 minutes beside seven others, a third of what it takes, while 89% of a record goes into the device models and the record length is fixed by the DC rows.
- Recorded attempts: the clock generator cut from 424 to 202 transistors with reltol 1e-3 and gear (first pass), trtol 20 with a 100 ps largest step (second pass), KLU, looser abstol, vntol and chgtol and a 200 ps largest step (third pass), the extracted int1 merged to one instance a device (458 to 74 transistors), and trtol 20 on the extracted int1 (it stopped at VCM). Each is in the notes above and in the layout notes.
- The remaining levers are small against a factor of three. Lighter flip-flops for the four capture and two chopper-divider stages would remove about 72 of 578 transistors (about 11% of a record), and a shorter model_windows deck about 20 s of each model run.
- Open. The CI time stays in the pending list with the figure of the run of 15:34.
- A clean-clone CI run of 2026-12-24 20:47 was started while three make tone records and two scratch studies shared the machine (load about 11 on eight cores). The three ss_cold mod_dc records ran through in about 41 minutes with the figures of the run of 15:34, but the five tt and ff_hot records that started with them reached the bench time-out of 45 minutes, so the run was stopped. CI must have the machine to itself.

## Late decision at ss_cold after the capture flip-flops

With the four capture flip-flops on the comparator clocks and the decision lines, the CI run of 2026-12-24 15:34 read decision_margin -0.198 ns at ss_cold and +0.5 FS and -0.003 ns at 0 FS. The same three ss_cold records read 0.18 to 0.30 ns in the CI run of 10:00 without the flip-flops.

- Cause: the flip-flops add a small load on each C_k and BIT_k line, and the records took other paths (the DC figures changed too, for example 1.82 to 1.56% FS at -0.5 FS). A late decision needs OUT2 within a few tens of uV of VCM at the start of evaluation, about 4e-4 per decision at ss_cold from the StrongARM's regeneration time (design review, finding 33), so one record of 768 decisions shows it or not by chance. This is inferred from the figures. The late decisions of this run were not traced in the waveforms.
- Fix: none yet. The row is back on the pending list. The late-decision rate and a faster regeneration at ss_cold belong to the late-decision work (v_late).

## Steps at VCM traced, and the mod_dc setting

The record of the extracted int1 that stopped at 0.581 us (tt, +0.5 FS, trtol 20, 100 ps largest step) was of the circuit of 2026-12-24 08:15. On the present circuit (ota1 drawn with the straps of attempt 2, capture flip-flops) the same record ran to the end. Two others stopped: trtol 40 with a 200 ps largest step at tt and +0.5 FS at 0.756511 us, and trtol 20 with 100 ps at tt and -0.5 FS at 0.95896 us. Both stops repeat to the last digit, in batch ngspice and in libngspice. These are scratch copies of the sign-off deck, in build/scratch/vcm.

- Trace. The record that stopped at 0.756511 us was rerun in libngspice with 'save all' over its last 10 ns and a sync callback that logs every step attempt. The accepted steps before the stop were 48, 51 and 53 ps. From 756.5109 ns, an attempt of 58.12 ps failed in Newton. Eleven more attempts from the same point followed, each an eighth of the one before (7.3 ps down to 2e-21 s, the least step), and all failed. The step does not shrink by truncation error. The whole collapse happens at one time point.
- At that point comparator 0 is halfway through its decision: C0 at 1.035 V, tail at 0.026 V, on and op at 0.728 and 0.782 V, OUT2 at 0.5759 V, VN0 at 0.5675 V, VCM at 0.5977 V and i(vcmsource) at -46 uA. Nothing at VCM or in its networks is unusual.
- After each failed attempt, ngspice's show gives NaN for the terminal voltages of 380 of the 382 PSP transistors, in all twelve attempts. With itl4 set to 1 for the first attempt alone, the NaN is already in its first Newton solution. From the same 756.5109 ns state, set from the callback, steps of 40, 57.5 and 58.6 ps converged, and so did 80 ps (rejected for truncation error, then 59.6 ps accepted), and each record ran past the point. The NaN needs a step between 57.5 and 58.6 ps, and of those only 58.12 ps was tried.
- The record that stopped at 0.95896 us failed the same way. At 958.9595 ns comparator 1 is starting its evaluation: C1 at 0.71 V, tail at 0.149 V, on and op still at 1.205 and 1.209 V. An attempt of 29.8 ps gave NaN at 380 of 382 transistors, and eleven eighths followed.
- Cause: the simulator's, in three parts.
  1. One step length, at the start of or during a comparator evaluation, makes the first linear solve NaN. That the Jacobian is singular, or nearly so, at that one step is inferred from how narrow the band is. The likely place is where gm works against C/h in the regenerating latch and the flip-flops clocked with it. The matrix itself was not examined.
  2. ngspice cannot back out of it. The OSDI devices (PSP103, and r3_cmc in rppd) are evaluated at the last iterate (CKTrhsOld), and after the failure that iterate holds NaN. The transient loop does not restore the last accepted solution before it retries, so every shorter attempt starts from NaN, down to the least step.
  3. VCM is named because ngspice's convergence test reports the first failing node in node order. VCM is the first node that no source sets (vdd, vrefp, vrefn and vcmsrc come before it), and every node is NaN.

  So the comparators' VCM networks, rppd, the chopper switches and VCM itself play no part. That is why ideal resistors, a transmission gate, rsil, rshunt and gmin moved the stops without curing them.
- Mend: none in the circuit or the testbench. No device or node goes wrong before the NaN, and the NaN appears everywhere in one solve.
- A stop needs a step in the evaluation window close to one of these singular steps. trtol sets the length of the steps there, not the largest step, because the edges hold them shorter than the largest step. At trtol 20 with 100 ps (the record at +0.5 FS), 6.0 steps a slot between 1.40 and 1.75 ns after a rising CLK edge were longer than 30 ps, and 1.9 a slot longer than 40 ps.
- A breakpoint source (a PWL source into 1 kohm with corners every 50 ps from 1.40 to 1.70 ns of each slot) holds the steps there to 20 ps. With it, the record that had stopped at 0.756511 us (trtol 40, 200 ps) ran through. trtol 20 and 40 move the bitstream means by 2 to 3 counts with or without the source, however, so the source is not used.
- Setting: mod_dc keeps trtol 10, and its largest step goes from 50 to 200 ps. Its means at tt are within one count of trtol 10 with 50 ps at all three levels, and within one count of reltol 1e-4 at -0.5 FS. Run side by side on a quiet machine (load about 2 on eight cores), the tt record at 0 FS took 14.7 minutes of CPU against 16.3 at 50 ps, 10% less.

Records at tt, run three at a time. Until 05:00 other workers' runs shared the machine (load 3 to 8 on eight cores), so CPU minutes compare only within a row or between rows run at the same hours. The last rows ran on a quiet machine, three at a time (load about 2 to 3). trtol 15 gains nothing on trtol 10 at a 200 ps largest step. The count is the bitstream mean times 768. CPU is the user time from /usr/bin/time, in minutes of one thread.

| setting | count at -0.5 / 0 / +0.5 FS | CPU (min) at -0.5 / 0 / +0.5 FS | ran through |
|---|---|---|---|
| trtol 10, 50 ps (before) | 191 / 385 / 578 | 20.5 / 20.0 / 19.4 | yes |
| trtol 10, 49 ps (control) | 191 / - / - | 19.9 | yes |
| reltol 1e-4, trtol at its default, 50 ps | 190 / - / - | 48.5 | yes |
| trtol 10, 100 ps | 191 / 385 / 577 | 17.1 / 17.0 / 16.6 | yes |
| trtol 10, 200 ps (chosen) | 190 / 385 / 577 | 14.8 / 14.5 / 15.2 | yes |
| trtol 15, 200 ps (quiet machine) | 191 / 383 / 578 | 14.8 / 15.0 / 14.8 | yes |
| trtol 20, 100 ps | stopped at 0.959 us / 384 / 575 | 5.9 to the stop / 14.2 / 14.2 | no |
| trtol 20, 200 ps, breakpoint source | 192 / 383 / 575 | 15.5 / 14.7 / 14.8 | yes |
| trtol 40, 100 ps | 194 / 386 / 577 | 10.4 / 11.4 / 12.0 | yes |
| trtol 40, 200 ps | - / - / stopped at 0.757 us | 3.1 to the stop | no |
| trtol 40, 200 ps, breakpoint source | 194 / 386 / 578 | 14.2 / 14.4 / 15.8 | yes |
| side by side at 0 FS: trtol 10, 50 ps | - / 385 / - | 16.3 | yes |
| side by side at 0 FS: trtol 10, 200 ps | - / 385 / - | 14.7 | yes |

- The means follow trtol rather than the path a record takes. Both trtol 40 settings read 194 at -0.5 FS and 386 at 0 FS. The control with a 49 ps step read 191, like the 50 ps record, although 250 of its 768 decisions differ. The end state of int1 moves the count by less than one in every record (C1 times the change of OUT1 minus S1 over the counted windows, against the charge between a one and a zero). So the steps of 2 to 3 counts are a DC error of the coarser settings, not counting noise.
- Chosen setting at the corners: the six records at trtol 10 and 200 ps ran through. ss_cold read 1.56, 1.04 and 0.52% FS at -0.5, 0 and +0.5 FS; ff_hot read 1.04, 0.52 and 0.26% FS. Those are within the 2% row and near the CI run of 15:34 (1.56, 1.30, 0.52 and 1.04, 0.78, 0.26). They took 15.2 to 16.4 minutes each, and trtol 10 with 100 ps also ran through at ss_cold at all three levels.
- The ss_cold record at +0.5 FS read decision_margin -0.033 ns. That is one decision of path 2 at 1308.1 ns, with OUT2 within a few mV of VCM while comparator 2 evaluates. The next latest decision in that record had 0.45 ns in hand. This is the tail of late decisions already in the pending list (-0.198 ns in the CI run of 15:34 at trtol 10 and 50 ps). trtol 10 with 100 ps read +0.115 ns at the same corner and level. The remaining rows were met: decision_margin 0.24 to 1.08 ns elsewhere, captured words without error, and capture setup and hold of 1.16 ns or more against 0.75.

### A stop at trtol 10 after the Cc change

With ota1's Cc at 0.80 pF (integrator notes, unity gain measured through C1), the ss_cold record at +0.5 FS stopped at 0.334764 us with the same signature, at trtol 10 and 200 ps (`signoff sim signoff/dewkay.toml mod_dc --corner ss_cold --at dcin=-0.5,0,0.5`, 2026-12-25). A scratch copy of that deck run to 0.45 us stopped at the same time to the last digit, and the same copy at 190 ps ran through. The records at -0.5 and 0 FS ran through.

- Cause: as above, one step length that the new circuit's step sequence now tries.
- What was changed: dewkay/mod_dc.py runs a record that stops with a time step too small once more at a 190 ps largest step. It prints largest_step_ps and the time of the stop (stop_200ps_us), with a note, and keeps the stopped log as mod_dc_stopped_200ps.log. Any other failure, or a stop at 190 ps, still fails the record. tests/test_mod_dc.py holds these cases with a stand-in simulator.

## CI time with one record for each corner and level

The review's run of 0953b65 took 59 minutes on eight cores with the machine to itself (400 minutes of one thread), and the CI run of 2026-12-24 15:34 took 71. Fourteen modulator records set it: nine mod_dc records at 19.9 minutes each and five model_dc records at 22.2, in two waves on the eight cores, with 35 int1_offset draws at 2.0 minutes and the planted faults 6 minutes after the rest.

- One record for each corner and level. mod_dc is now a command bench (dewkay/mod_dc.py). It runs the record and its analysis at every corner, and at tt it also runs the model at the same level on block figures of its own decks and prints dev_pct_fs. The tt levels -0.5, 0 and +0.5 FS serve the DC rows and model_agreement alike, so CI runs 11 records in place of 14. The model's decks add 1.3 to 1.5 CPU minutes to each tt record.
- Largest step of 200 ps at trtol 10 (steps at VCM traced, above). Side by side on a quiet machine, a tt record took 14.7 CPU minutes against 16.3 at 50 ps.
- Light flip-flops for the four capture stages and the two chopper divider stages (clocking notes). Side by side, a tt record took 17.4 CPU minutes against 19.1, and the record holds 546 transistors against 578.
- int1_offset from two held points of NUL (integrator notes). The 35 draws took 29.3 CPU minutes at `-j 3` against 71.0 for the 0.565 us run.
- The record's start-up is unchanged, 0.72 us before the count.
- signoff runs twelve jobs on the eight cores (Makefile, SIGNOFF_JOBS). With eight, the three records of the second wave would run beside short testbenches that finish early, and by an estimate from the CPU minutes most cores would sit idle in the last 15 minutes (not run). With twelve, the short testbenches fill those cores while the records run, and each planted fault gets four cores in place of two.

`make ci-time RUN=...` reads the run folders. The span of a run is the time from its first to its last file, and a command bench that prints cpu_total_s also gives its CPU minutes. With twelve jobs on eight cores a span is up to 12/8 of the run's CPU time. The CI run of 2026-12-25 05:38 (`bash .ci/run` on a clean clone of 88cd459 with an empty HOME, the machine to itself) took 37.5 minutes in all, 33.1 of them in the spec check and 3.0 in the planted faults:

| bench | runs | span (min) | longest span (min) | CPU (min) |
|---|---|---|---|---|
| mod_dc | 11 | 284.1 | 28.4 | 187.7 |
| int1_offset | 35 | 42.1 | 1.7 | |
| model | 15 | 20.8 | 1.6 | 13.3 |
| clkgen_windows | 3 | 14.5 | 5.0 | |
| faults/ota2_miller | 15 | 11.0 | 0.8 | 11.0 |
| comp_offset | 30 | 7.9 | 0.4 | |
| dec_flow | 1 | 3.6 | 3.6 | |
| the rest | 24 | 0.4 | | |

- The records' CPU minutes with the machine full were 15.1 to 16.5 at tt (the model included), 16.7 to 17.5 at ss_cold and 16.1 to 16.7 at ff_hot.
- The DC figures are within one count of 768 of the CI run of 2026-12-24 15:34 at every level they share: 0.26, 0.26 and 0.26% FS at tt (0.26, 0.26 and 0.52 before), 1.56, 1.04 and 0.52 at ss_cold (1.56, 1.30, 0.52) and 0.78, 0.78 and 0.52 at ff_hot (1.04, 0.78, 0.26), at -0.5, 0 and +0.5 FS. model_agreement read 0.26 to 0.52% FS at the five levels (0.52 to 0.78 before).
- decision_margin read -0.563 ns at ss_cold and +0.5 FS, the tail of late decisions that stands in the pending list.
- Open. 37.5 minutes is within 40 but not the 30 aimed at. The records are about 16 CPU minutes each, and 30 minutes needs about 11.

### A slower machine and the record time-out

The CI run of 2026-12-25 14:50 (clean clone of e6a9250, ota1's Cc at 0.80 pF) failed on time-outs alone: every record of the first wave ran past the 40 minutes that dewkay/mod_dc.py allowed one record. The next, of 2026-12-25 15:57 (clean clone of d66a428, 70 minutes a record and 110 for the bench), passed in 72.2 minutes with the machine to itself:

| bench | runs | span (min) | longest span (min) | CPU (min) |
|---|---|---|---|---|
| mod_dc | 11 | 528.2 | 52.1 | 352.2 |
| int1_offset | 35 | 99.5 | 3.5 | |
| model | 15 | 29.5 | 2.4 | 20.0 |
| clkgen_windows | 3 | 29.4 | 10.0 | |
| faults/ota2_miller | 15 | 21.6 | 1.6 | 21.6 |
| comp_offset | 30 | 13.7 | 0.6 | |
| dec_flow | 1 | 4.8 | 4.8 | |
| the rest | 16 | 1.0 | | |

- Cause: the machine. The records took 29 to 35 CPU minutes against 15.1 to 17.5 in the run of 05:38. A tt record at 0 FS run to 1.0 us, side by side on that machine, took 9.0 CPU minutes with Cc 0.80 pF and 9.4 with 0.94 pF, so the circuit change did not lengthen them. The ss_cold record at +0.5 FS stopped at 0.334764 us at 200 ps and ran again at 190 ps (above).
- Open. A run on a machine like this one takes about 72 minutes, within the two hours of CI but not the 30 aimed at (pending ci_time).
