# Clocking and bias failures

## Bias current 22% high at tt

The first cut of the beta multiplier used a 29-square rppd resistor, sized from the strong-inversion rule gm = 1/R for K = 4 and a sheet of 260 ohm/sq. It gave 24.4 uA per output at tt instead of 20 uA.

- Cause: xmn1 runs at gm/ID of about 13, which is moderate inversion, so the strong-inversion rule underestimates the current. The sheet at tt came out at 253 ohm/sq.
- Fix: the resistor was lengthened to 33 squares (l=33u). The outputs now sink 21.2 uA at tt, 12.2 uA at ss_cold and 36.4 uA at ff_hot.

Note that the output current follows the constant-gm law, so it rises with temperature. The op-amps see a constant gm, not a constant current.

## Slow self-start without the start-up branch

With the start-up branch removed, the core still left the zero-current state through leakage, but it took 268 ns after the supply ramp at ss_cold. With xms1 to xms3 in place the currents settle within 10 ns at every corner, and the branch draws about 1 uA once the core runs.

## Comparison operator in the testbench control block

The first bias testbench used `>` inside a `let` expression. ngspice reads it as output redirection, so the expression was cut short and a file named after the right-hand side was written into the run folder. Every comparison in the control blocks now uses `gt` and `lt`.

## Window spread read as a unit error

The first clkgen_windows run at ss_cold printed spread_ps = 5.5e-12. The four window paths are identical and the frames repeat exactly on the 2 ps time step, so the true spread is zero and the printed value is arithmetic noise. The sign-off check took the tiny number for a figure printed in seconds and refused the row. The testbench now rounds the spread to 1 fs before printing it.

## Comparator clock edge searched one frame late

The C_k edge search first started at the same point as the window search, half a slot after the middle clock edge plus the window delay. Because C_k follows the clock sooner than a window does (401 ps against 457 ps at tt), every search found the edge of the next frame, and a start state with a late first window ran the last search off the end of the run. The search now starts half a slot earlier. The printed c_delay_ps did not change, since it is taken against the clock edge just before each C_k edge.

## Window spread from a state-dependent clock load

The first cut of the lighter clock generator used a 22-transistor flip-flop with a single local inverter, so the master and slave gates sat on the shared clock cki, and the D-pin dummies on P1 and P2 were clocked gates on ckn and cki. clkgen_windows gave spread_ps = 1.35 at tt and 1.7 at ss_cold, against 0 before.

- Cause: at each clock edge both edges of the windows moved together, by up to 1.2 ps, in a pattern that repeated every four edges. The gate charge of a transmission gate depends on the voltage of its channel, and the counter flip-flops and the clocked dummies hold a different state before each of the four edges, so cki switched at a slightly different time at each edge. We ruled out the DCLK load, the supply resistance and the decode timing (20 fF added on d0 to d3 changed nothing).
- Fix: every flip-flop now buffers CK through two local inverters (ckb, ckd), so cki sees only inverter gates, and the D-pin dummies became one off NMOS and one off PMOS with no clock. The half-slot latches stay on ckn and cki because each holds a complementary pair. The spread is now 0.01 to 0.03 ps at the three corners. The flip-flop grew to 24 transistors and the clock generator to 202.

## Window edges slow at ss_cold

With 10u/5u output inverters the worst window edge (WB falling) took 161 ps from 10 to 90% at ss_cold on the new replica loads (int1 and int2 gates, about 150 fF on WB). The outputs were widened to 14u/6u, and the master inverters and slave gates to 3u/1.5u and 1.5u so that the larger gates are still driven fast. The worst edge is now 143 ps at ss_cold.

## Start-up testbench that could not fail

With xms3's gate tied to VSS, bias_startup still settled in 263.75 ns at ss_cold against the 300 ns row. The testbench ramped the supply over 50 ns and nothing else, and the ramp couples enough charge into the core to start it without the start-up branch.

- Fix: the testbench now also holds a second copy of the bias cell at full supply with nb at VSS and pb at VDD, and releases it at time zero. It prints both settling times (settle_ramp_ns, settle_held_ns) and the later one as settle_ns. A copy that stays near zero current reads as the whole 1.5 us record, and two running copies that settle more than 2% apart give an Error line and no figure.
- With the branch disabled (tests/faults/startup_gate.patch) the released copy stays at zero at tt and ss_cold and the testbench prints settle_ns = 1500, which fails the row. At ff_hot leakage starts the disabled core in 67.75 ns.
- The first version printed an Error line and no figure for a stuck core. The sign-off tool counts a run without a figure as an error and not as a failed row, so the planted fault was not caught. The stuck core now gives a figure.
- With the branch in place the core settles in 17.2, 18.5 and 16.4 ns at tt, ss_cold and ff_hot (the held copy is the later one at every corner), and in 16.2 ns at ff_hot with 1.08 V and 17.2 ns at ss_cold with 1.32 V. The start-up circuit was not changed. Once the core runs, su sits 0.19 V below nb at ss_cold, so xms3 stays off and IB1 and IB2 keep 21.2, 12.2 and 36.4 uA.

## Held state lost under uic

The first held copy set .ic on every node of the copy and ran the transient with uic. The kit's OSDI devices did not keep the given node voltages at the first time point (pb read 0.11 V instead of 1.08 V, nb -0.14 V), so the disabled core started by itself in 14 ns and the fault went unseen. The testbench now gives .ic for nb and pb only and runs without uic. The operating point is then solved with both nodes held, and the transient releases them.

## Window loads that no longer existed

clkgen_windows loaded the windows with gate sizes from an earlier int1 and int2. It now loads them with the int1 and int2 cells themselves, biased from the bias cell, with VCM and VIN through 50 ohm, D and E from refdrv cells and the four comparators on C0 to C3. Each comparator sees a 50 MHz square wave through 50 ohm, so every path carries a one and a zero in turn. The window lines also got 20 fF of estimated route each in clkgen.

With the real loads the W edge of a path moves by about 1.2 ps between a one and a zero, because the gate capacitance of the driver gate depends on the voltage of its channel. The width spread now reads 0.11 to 0.77 ps instead of 0.02 ps, still inside the 2 ps row.

## Window charge of a one and a zero

clkgen_windows now integrates VCM minus F over one frame around every window of int1 and divides by the ideal level of that bit (VCM - VREFN for a one, VREFP - VCM for a zero). This is the charge that the path delivers into S1, expressed as a width. With the flip-flop as it is (14u/6u output inverters), the schematic gives these figures from `signoff sim signoff/dewkay.toml clkgen_windows`:

| corner | W high (ps) | WB low (ps) | one (ps) | zero (ps) | one - zero, worst path (ps) | mean (ps) |
|---|---|---|---|---|---|---|
| tt | 2556.4 | 2463.6 | 2573.2 | 2566.7 | 6.6 | 2569.9 |
| ss_cold | 2598.7 | 2436.4 | 2593.6 | 2623.1 | -30.1 | 2608.3 |
| ff_hot | 2529.7 | 2477.5 | 2568.6 | 2555.5 | 13.1 | 2562.0 |

We first tried to remove Delta (t_HL - t_LH of the window flip-flop) with its output stage. It did not balance the two bits, and these runs were made in a scratch copy with the same testbench:

- NMOS of the output inverters 10u instead of 6u: W high 2538 ps at tt, one - zero -6.3 ps at tt and -39.5 ps at ss_cold.
- NMOS 16u and PMOS 12u: W high 2512 and WB low 2508 ps at tt, so both halves conduct within 12 ps of Ts. One - zero read -22.2, -46.5 and -39.6 ps at tt, ss_cold and ff_hot, and the mean 2561.8, 2593.7 and 2563.3 ps.
- A cross-coupled inverter pair (4u/2u) between Q and QB: -1.9 ps at tt and -38.5 ps at ss_cold.

So with nearly symmetric windows a zero carries 22 ps more than a one at tt and 46 ps more at ss_cold. The waveforms of F show where. With the 10u output NMOS at ss_cold, a zero opened about 30 ps later than a one, because WB falls after W rises, but after the close F returned to VCM more slowly from VREFP than from VREFN. The tail after the close added about 66 ps to a zero and 35 ps to a one. F returns through the return gates xrn and xrp of int1, whose gate drive at VCM is close to threshold at ss_cold, and through the skew between W and WB it either floats or fights the driver gate for a few tens of ps at each edge. The Delta of the present flip-flop lets the NMOS half conduct longer, which offsets the difference at tt and ff_hot but not at ss_cold.

Tripling both return gates in a scratch copy of int1 cut the mean at ss_cold from 2609 to 2554 ps, but left one - zero at -65 ps with the present flip-flop and at -56 ps with a stronger cross-coupled pair (8u/4u), because the stronger NMOS return fights the NMOS driver while W and WB are skewed, and a one loses the most.

We kept the present output stage, since every variant above gave a larger one - zero at ss_cold. The charge balance cannot be closed in the clock generator alone, and the aim of a few ps at every corner is not met (own row window_charge_balance, pending). The mean charge width moves by 46 ps between corners, so one Rfb1 length cannot serve all three yet.

## Window width and Rfb1 mismatch over budget

window_mismatch runs the clock generator with both integrator loads and every path carrying a one, next to a second int1 with every window open and S1 held at VCM, so that each path's two-unit Rfb1 is read as int1 draws it. Over 30 fixed-seed draws at tt it gave these sigmas, so neither got a row:

| figure | sigma | budget |
|---|---|---|
| W width of path 0 minus the mean of four (ps) | 2.14 | 1 |
| WB width of path 0 minus the mean of four (ps) | 1.84 | 1 |
| Rfb1 of path 0 against the mean of four (%) | 0.078 | 0.05 |

To find what sets the width we shifted the threshold of one device of the path 0 window flip-flop by 10 mV, through a source in series with its gate, in nominal runs at tt. The W width error moved by 1.65 ps for the output NMOS (6u), 1.37 ps for the output PMOS (14u), 0.79 ps for the slave PMOS (1.5u), 0.73 ps for the master inverter PMOS (3u), 0.64 ps for its NMOS (1.5u) and 0.33 ps for the slave NMOS (1.5u). With the kit's threshold mismatch these six give about 1.1 ps, and the rest comes from the keepers, mobility and the width and length errors of the short devices. The clock inverters cancel, because both edges of a window follow the same clock edge. About four times the gate area in these devices would be needed for 1 ps, which was not tried. The Rfb1 units belong to int1 and would need about 2.4 times their area for 0.05%.

## Capture and divider flip-flops

The four capture flip-flops and the two chopper divider stages used the window flip-flop, whose local clock inverters, differential slave and 14u/6u outputs are there for the window lines. They now use dff_light, a static master-slave flip-flop of 18 transistors. CK drives one local inverter and both transmission gates directly, each latch holds its state with a weak keeper (0.15u at l=1u), and the outputs are 1u/0.5u for a 10 fF word line. These stages are clocked by C_k and DCLK, so a clock load that changes with the stored state moves no window edge. The window and counter flip-flops keep dff.

CH and CHB are the heavier loads, not the lighter ones. Each switches about 190 fF of ota1 chopper gates and wiring in the extracted int1 (charge of one edge with both lines moving, scratch run at tt), more than a window line. The divider therefore drives them through two inverters in clkgen with the old 14u/6u output stage, and the next divider stage takes its D from the flip-flop output ahead of that driver.

- The first cut had master gates of 0.3u and keepers of l=0.5u. In a scratch testbench of the cell alone at ss_cold (D from a comparator-sized driver, C_k-sized clock buffer), it lost every rising D that left its source 250 ps ahead of the clock source. With 0.5u gates and keepers of l=1u the nominal cell kept it, but one of 40 fixed-seed mismatch draws lost it again. In that draw the PMOS half of the master gate had lifted m to only about 0.77 V when the gate closed, and the keeper's NMOS pulled it back. Keepers of l=2u did not help, and a clocked master feedback (two devices more) gained about 50 ps.
- Fix: the master gates are 1u with keepers of l=1u, and the slave gate's PMOS is 1u so that s rises about as fast as it falls. The same testbench then passed every one of 40 draws at ss_cold and 40 at ff_hot, with D leaving its source 300 ps ahead of the clock (about 260 ps at the pin) or 80 ps after it, and with CK held high and then low for 100 ns each while D toggled. The nominal cell at ss_cold lost a rising D 150 ps ahead at the source and kept it at 200 ps, and dff, whose master closes only after its two local clock inverters, kept it at 150 ps. This is well inside the loop's timing, since with a comparator lead of 1555 ps and a decision margin of -0.198 ns at ss_cold (CI run of 2026-12-24 15:34) the latest decision still came about 0.75 ns ahead of its capture edge.

The clock generator rows did not move. These are `signoff sim signoff/dewkay.toml clkgen_windows --corner C` runs of 2026-12-25 (01:20 to 01:24 before the change, 02:15 to 02:32 after), with the extracted int1 and every other block as schematic:

| figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| window_spread (ps) | 0.192 | 0.192 | 0.462 | 0.462 | 0.722 | 0.722 |
| window_charge_balance (ps) | 9.90 | 10.11 | 22.60 | 22.51 | 15.48 | 15.58 |
| comparator_lead (ps) | 1429.9 | 1429.2 | 1555.2 | 1554.2 | 1382.3 | 1381.8 |
| chopper_period (ns) | 40.000 | 40.000 | 40.000 | 40.000 | 40.000 | 40.000 |
| chopper_duty | 0.5016 | 0.5016 | 0.5027 | 0.5027 | 0.5010 | 0.5008 |
| CH behind DCLK (ps) | 288 | 393 | 468 | 635 | 210 | 291 |
| CHB rise against CH fall (ps) | -58 | -62 | -97 | -85 | -37 | -42 |

CH now follows DCLK one stage later. int1_offset without mismatch read -0.084% FS before and -0.080% FS after at tt, and -0.666 and -0.670% FS at ff_hot (`--samples 0`, same day), so the new chopper edges leave the nulling path's offset where it was.

The modulator record has 546 transistors instead of 578. mod_dc (extracted int1, other blocks as schematic) at tt and +0.5 FS read err_pct_fs 0.52 before and 0.26 after (bit_mean 0.7526 and 0.7513, one count of 768 apart), capture_setup 1.24 and 1.31 ns and capture_hold 1.21 and 1.13 ns, since the new flip-flop's clock to Q is shorter. Run side by side on the loaded machine (2026-12-25 03:05), the two records took 19.1 and 17.4 minutes of one thread (user time of `signoff sim`), and 18.5 and 16.5 minutes in earlier runs at different load. At ss_cold and +0.5 FS the new circuit read err_pct_fs 0.78 (bit_mean 0.7539), decision_margin 0.356 ns, no capture errors, capture_setup 1.35 ns and capture_hold 1.03 ns.
