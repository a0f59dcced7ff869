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
