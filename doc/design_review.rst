Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and with small loop models, and
simulated no circuit. A second review of the plan added one case on the stability of the second
integrator (row 12). A third round read the first transistor landing and reran its short testbenches
with the bias cell's currents and under the kit's mismatch (rows 13 to 21 and 27), and a fourth read
the offset-nulling change (rows 22 to 26). The table keeps each failing case, its severity, what we
did, and the run or test that covers it. Figures are from the schematic, from the CI run of
2026-12-23 08:41 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Summing the four bits before a sinc3 by 16 at 100 MHz leaves single zeros at fs/4 and
       fs/2 and folds their noise into the band (42 dB against 64 dB on the same stream).
     - serious
     - The decimator must compute the exact sinc3 over 64 of the 400 MHz stream, four steps per
       100 MHz clock, with 19-bit registers.
     - dec_bench compares every output of rtl/dec_sinc3.sv with the exact 400 MHz sinc3 in
       dewkay/sinc3.py on a tone and a DC bitstream of the model, and fails a decimated SNDR more
       than 1 dB below the bitstream's in-band SNDR (0 failures in the CI run of 2026-12-24 15:34).
       The planted fault dec_comb_short is caught by it. A sum of the four bits with a sinc3 by 16
       gave 41.5 dB against 74.3 dB on one ideal-loop stream (doc/decimator.md).
   * - 2
     - Windows decoded from the phases take their two edges from different outputs, so a 10 ps
       lag between Q and QB gives unequal window widths and costs about 12 dB of SNDR.
     - serious
     - clkgen uses four identical window flip-flops that load the decoded state, with equal loads
       on every phase line.
     - clkgen_windows prints the four widths and their spread, held to 2 ps at every corner by
       the project's row window_spread. The model takes each path's charge widths from its own
       short clkgen run at the same corner and draw.
   * - 3
     - OTA2 at 300 MHz delivers only 78% of the Rz step half a slot after the edge, and both
       integrators lose gain.
     - serious
     - dewkay/loop.py fits Rfb2 and Rz with both op-amp responses in the loop, using the gain and
       unity gain that int1_ac and int2_ac measure at each corner. With the bias cell's current
       OTA2 reaches 891, 589 and 1215 MHz at tt, ss_cold and ff_hot and OTA1 546, 326 and 791 MHz,
       not the 1 GHz and 500 MHz first aimed at (row 19).
     - int2_ac and int1_ac print ugb_mhz and the return-ratio crossover. The step response inside
       the loop is only seen through the DC rows of mod_dc and the tone records.
   * - 4
     - The RC corners move B/A and C/A, and at RC 0.82 OUT2 swings past VCM +/- 0.3 V.
     - serious
     - loop.py picks the NTF (peak gain 2.5 to 3) with the lowest worst-case in-band noise whose
       swings stay in range at RC 0.82, 1.00 and 1.20. C2 was doubled to 0.5 pF for the OUT2 swing.
     - ``make loop`` prints noise and swings at the three RC values. tests/test_loop.py checks a
       known NTF and fails a swapped comparator sign.
   * - 5
     - The path weight sigma is 0.137%, not 0.1%, and the worst of five draws is 3 dB worse.
     - moderate
     - Rfb1 is made of 2 um wide units. The window flip-flops are identical cells.
     - window_mismatch over 30 fixed-seed draws at tt (make crossings) gave 2.09 ps for the window
       width and 0.086% for Rfb1, against 1 ps and 0.05%. model_sndr over five draws reads 54.4 to
       57.8 dB at ss_cold (CI run of 2026-12-24 15:34), and equal paths lift the worst draw by about
       4 dB, so both stay on the pending list.
   * - 6
     - With OTA1 at 40 dB and 0.3 mV offset the DC error reaches the 1% typical limit.
     - moderate
     - OTA1 now reaches 77, 81 and 65 dB at tt, ss_cold and ff_hot, and its offset is removed by
       the nulling path (row 14).
     - dc_typical on mod_dc (0.26% FS worst at tt), which also prints s1_offset_mv (-0.04 to
       +0.01 mV at tt).
   * - 7
     - A dummy gate in series with Rin adds a 1.95% FS gain error at ss_cold.
     - serious
     - No dummy gate. The driver gate of int1 is 16 um NMOS with 30 um PMOS. With the reference
       driver it measures 95 ohm at tt and 119 ohm at ss_cold in mod_dc, so ss_cold is over the
       100 ohm aim. Rfb1 is sized on the charge measured through the gate (row 18), so the gate
       resistance is inside that figure.
     - mod_dc prints gate_ohm at every corner. The ss_cold excess is open.
   * - 8
     - A comparator that is stuck or late inside the loop moves the DC rows by at most one count.
     - serious
     - mod_dc prints the latest decision against its window opening.
     - The project's row decision_margin, at least 0 ns at every corner and DC level.
       model_agreement compares the model with the transistors at five DC levels at tt. With the
       capture flip-flops, decision_margin read -0.198 ns at ss_cold in the CI run of 2026-12-24
       15:34 and is back on the pending list. Comparator kickback made one decision late at ss_cold
       during this work, and each comparator's VCM input now sees the source impedance of OUT2
       (modulator notes). A later decision at ss_cold, on an input that crossed zero as the
       comparator began to evaluate, is open in the pending list (modulator notes).
   * - 9
     - A bias that settles after the record starts passes a loose start-up row.
     - moderate
     - bias_startup is held to 300 ns. The mod_dc post script fails the run when the op-amp bias
       net moves by more than 5 mV between 0.4 us and the end.
     - bias_startup at every corner (row 16), and tests/test_mod_dc_post.py with an unsettled
       bias.
   * - 10
     - A 1 kohm VCM source moves VCM by 6 mV at x = 0.5, a 3.4% FS error.
     - moderate
     - Every bench drives VCM through 50 ohm, and int1 holds 2.3 pF of VCM decoupling.
     - mod_dc at every corner, and the crossing run with a 100 ohm VCM source at tt and ss_cold
       (make crossings, doc/crossings.md): 0.26 and 1.56% FS at -0.5 FS.
   * - 11
     - With all four Rfb1 connected the noise gain of OTA1 is 3, so the resistors alone give
       22.3 nV/sqrt(Hz).
     - moderate
     - The pair and load of OTA1 were widened for flicker noise (row 19).
     - int1_noise, a .noise estimate (row 19). The model bench adds it as seeded white noise of
       the same in-band power and says so.
   * - 12
     - int2_pm taken from A = -v(OUT)/v(S) alone leaves out Rz, C2 and the capacitance at S2. The
       return ratio around OTA2 crosses unity with less margin than A does.
     - serious
     - int2_ac also computes the return ratio A times beta at S2 with Rz, C2, every resistor,
       gate and comparator load connected, and int2_pm takes the lower margin. With C2 at 0.5 pF
       the return ratio gave 52 degrees at tt against 70 for A, so the Miller capacitor of OTA2
       went from 0.1 to 0.15 pF. The rebuilt OTA2 (row 19) gives 59.7, 59.7 and 60.0 degrees at
       tt, ss_cold and ff_hot.
     - int2_pm and the project's row int2_loop_pm (pm_loop_deg) at every corner. int1_ac uses the
       same lower-of-two rule.
   * - 13
     - int1_ac and int2_ac biased the op-amps with an ideal 20 uA. The bias cell gives 12.2 uA at
       ss_cold and 36.4 uA at ff_hot, and with it int1 crossed unity at 209 MHz and ota2 at 206 MHz
       at ss_cold.
     - serious
     - Every block testbench takes its bias from the bias cell, its clocks and windows from clkgen
       or the clock generator's own driver stages, and its next stage as load. OTA1 was resized
       around the bias cell's current (tail 20 units of the bias branch, 1.8 mA at tt): 546, 326
       and 791 MHz with 59.7, 62.1 and 57.9 degrees. The 360 MHz aimed at ss_cold was not reached,
       because each 10 MHz there cost about 1 degree at ff_hot.
     - int1_ugb, int1_pm, int2_pm and int2_loop_pm at every corner; breaking the output sink of
       OTA1 back to 21 units failed int1_pm at ff_hot (43.4 degrees).
   * - 14
     - OTA1's offset under mismatch, 1.18 mV sigma at tt and 1.71 mV at ff_hot, is about 1.2% FS
       at the input, and the DC rows ran without mismatch.
     - serious
     - A chopper-stabilised nulling path in OTA1 (filtered S1 against VCM, choppers at 25 MHz from
       a two-stage Johnson counter on DCLK, integrator node NUL, nulling pair on the first-stage
       drains, power-on hold of NUL). Four attempts are recorded in the integrator notes.
     - int1_offset, project rows int1_offset (30 draws at tt) and int1_offset_hot (5 draws at
       ff_hot), both within 0.4% FS. The hot row is pending. Its measurement has short tests
       (planted 10 nA and 1 mV in both signs, partial periods, missing input). mod_dc fails a run
       whose NUL still drifts.
   * - 15
     - VC of the OTA1 cascodes stacked on TAIL through 10 kohm carrying the bias current, so xmb5
       left saturation (-22 mV at tt, -168 mV at ff_hot).
     - moderate
     - VC is a cascode-density diode over a triode device on a replica of TAIL driven by a
       follower at INP, so no bias current flows into TAIL.
     - int1_ac prints VDS - VDsat of every device of the pair, cascodes, load, output and bias
       paths and the least of them: 13.7, 2.0 and 39.2 mV at tt, ss_cold and ff_hot. At ff,
       1.08 V, 125 C xmb5 is still 17 mV out of saturation (integrator notes), and the pair has
       2 mV at ss_cold.
   * - 16
     - bias_startup passed with the start-up branch disabled (263.75 ns at ss_cold), because the
       supply ramp kicks the core.
     - moderate
     - The testbench also holds a second bias cell at full supply with nb at 0 and pb at VDD and
       releases it, prints the later settling time and fails when the core stays at zero.
     - bias_startup (17.2, 18.5 and 16.4 ns at tt, ss_cold and ff_hot) and the planted fault
       tests/faults/startup_gate.patch, which the released core fails at tt and ss_cold.
   * - 17
     - clkgen_windows loaded the windows with gate sizes that no longer existed.
     - moderate
     - The windows are loaded with the int1 and int2 cells themselves, biased from the bias cell,
       with refdrv drivers and the four comparators on C0 to C3.
     - clkgen_windows and window_spread at every corner (0.77 ps worst, at ff_hot, in the helper
       runs of the clock generator).
   * - 18
     - W is high for 2552 to 2594 ps, so the NMOS half of a gate conducts longer than the PMOS
       half, a one and a zero carry different charges, and Rfb1 had been sized at tt alone.
     - serious
     - clkgen_windows measures the charge width of a one and of a zero in the int1 load. Symmetric
       flip-flop outputs did not balance them, because the driver gate's channel charge and the
       return to VCM differ from each rail (clocking notes). Rfb1 is now two 10.37 kohm units,
       sized for a charge width of 2593 ps, the middle of the three corners.
     - The project's row window_charge_balance (5 ps), pending at 5.4, -29.4 and 12.9 ps at tt,
       ss_cold and ff_hot in the CI run. dc_every_corner is met, 1.82% FS worst at ss_cold and
       -0.5 FS, but not with the 1% aimed at. Three attempts on the gates and the flip-flop are
       recorded in the clocking notes.
   * - 19
     - The loop model of the landed values gave 62.3 dB at ss_cold with RC 0.82 before noise. OTA2
       at 206 MHz cost about 3.6 dB, and OTA1's flicker was about 11 nV/sqrt(Hz) at 1 MHz.
     - serious
     - OTA2 was rebuilt around the bias cell's current (tail 10 times IB2, output 32 times) with a
       0.09 pF lead capacitor across Rz against the pole of Rz with the S2 capacitance. OTA1's pair
       and load were widened. loop.py takes each corner's op-amp figures and refits Rfb2 and Rz
       (110.1 kohm, 3.70 kohm).
     - int2_ac, ``make loop`` (-70.6 dBFS worst in-band noise at the corners' own RC), int1_noise
       (.noise estimate). OTA1 alone is 4.2 nV/sqrt(Hz) at 1 MHz on its input at tt. The nulling
       path's share fell from about 68 to 31 nV/sqrt(Hz) at VIN at 1 MHz with its auxiliary stage
       and capacitor scaled by four, and the band total is 85 and 93 uV at tt and ss_cold against
       the 44 uV of the budget, which stays open (integrator notes).
   * - 20
     - OUT2 reached 303 mV at x = 0.75 at ss_cold with RC 0.82 in the loop model.
     - moderate
     - loop.py checks the swings with every corner's op-amps at every RC scale.
     - ``make loop``: 249 mV worst against 300 mV.
   * - 21
     - mod_dc took 15 minutes of one thread and CI 32 to 34 minutes.
     - moderate
     - 100 ps largest step and trtol = 20 in the modulator records, checked once against
       reltol = 1e-4 (modulator notes). comp_offset steps at up to 100 ps.
     - One mod_dc run at tt takes about 10 minutes of one thread, over the 8 aimed at. Looser
       tolerances stop runs at VCM (modulator notes). The closing CI time is in the README.
   * - 22
     - A chopper at the pair drains would leave the cascodes' VGS mismatch unchopped.
     - serious
     - No chopper in the main path; the nulling path cancels every offset of OTA1 together.
     - int1_offset.
   * - 23
     - A chopper edge inside a window stalls OTA1 and moves that path's charge.
     - serious
     - The main path is unchopped. The chopper edges follow DCLK, a frame boundary, and the
       auxiliary input is filtered.
     - int1_offset; clkgen_windows prints the chopper's lag after DCLK and the rows
       chopper_period and chopper_duty.
   * - 24
     - An offset testbench that prints v(S1) - VCM cannot see a residual that enters as charge,
       and int1 alone has no DC path across C1.
     - serious
     - int1_offset prints Rin times the mean current through an rppd Rf of 100 kohm across C1 over
       whole chopper periods, plus C1 times the change of v(S1) - v(OUT1) over the span.
     - int1_offset and tests/test_int1_offset_post.py.
   * - 25
     - Switches in series with the input pair would cost the phase margin left at ss_cold.
     - serious
     - No switch in the main signal path.
     - int1_pm at every corner (59.8, 62.1 and 58.1 degrees).
   * - 26
     - A 3-sigma statistic about the mean lets a common residual escape the offset row.
     - moderate
     - The offset rows hold every draw, with no statistic.
     - int1_offset and int1_offset_hot.
   * - 27
     - A tone run of the landed schematic gave 60.7 dB SNDR at tt and 55.3 dB at ss_cold, with HD2
       at -70 and -60 dBc.
     - serious
     - The op-amps were made faster at the real bias (rows 13 and 19), and ``make tone`` runs the
       same record.
     - ``make tone`` at tt and ss_cold (README). The model's comparison with these records over
       ten tone phases has not been run and is on the pending list.
   * - 28
     - int1_ac read ota1's gain through C1's path from S1 to OUT1: 356 MHz at ss_cold, where ota1 gave 287 (extracted).
     - moderate
     - int1_ac breaks the loop at ota1's input; Cc 0.80 pF.
     - int1_ugb and int1_pm; make int1-crossings.
