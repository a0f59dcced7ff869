Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. They worked concrete cases by hand and with small loop models, and
simulated no circuit. A second review of the plan added one case on the stability of the second
integrator (row 12). The table keeps each failing case, its severity, what we did, and the run or
test that covers it. Status is as of the first transistor-level modulator.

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
     - Not built yet. The decimator and its bench against the model's own 400 MHz sinc3 are on the
       pending list.
   * - 2
     - Windows decoded from the phases take their two edges from different outputs, so a 10 ps
       lag between Q and QB gives unequal window widths and costs about 12 dB of SNDR.
     - serious
     - clkgen uses four identical window flip-flops that load the decoded state, with equal loads
       on every phase line.
     - clkgen_windows prints the four widths and their spread, held to 2 ps at every corner by
       the project's row window_spread (0.02 ps worst). The model, which would take the widths, is
       not built.
   * - 3
     - OTA2 at 300 MHz delivers only 78% of the Rz step half a slot after the edge, and both
       integrators lose gain.
     - serious
     - dewkay/loop.py fits Rfb2 and Rz with both op-amp responses in the loop, using the gain and
       unity gain that int1_ac and int2_ac measure at tt. OTA2 reaches 304 MHz with its load, not
       the 1 GHz aimed at (see the failure notes on the integrators).
     - int2_ac prints ugb_mhz and the return-ratio crossover. The step response inside the loop is
       only seen through the DC rows of mod_dc.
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
     - Not covered yet. The model over five mismatch draws is on the pending list.
   * - 6
     - With OTA1 at 40 dB and 0.3 mV offset the DC error reaches the 1% typical limit.
     - moderate
     - OTA1 aims at 60 dB and reaches about 52 dB at tt. Its systematic offset is trimmed by the
       output sink to under 0.1 mV at tt.
     - dc_typical on mod_dc (0.52% FS worst at tt), which also prints s1_offset_mv (-0.24 to
       +0.03 mV at tt).
   * - 7
     - A dummy gate in series with Rin adds a 1.95% FS gain error at ss_cold.
     - serious
     - No dummy gate. The driver gate of int1 is 16 um NMOS with 30 um PMOS, balanced for its
       turn-off charge. With the reference driver it measures 95 ohm at tt, 119 ohm at ss_cold and
       80 ohm at ff_hot in mod_dc, so ss_cold is over the 100 ohm aim.
     - mod_dc prints gate_ohm, the gate plus driver resistance seen from the far end of Rfb1, at
       every corner. The ss_cold excess is open together with the dc_every_corner miss.
   * - 8
     - A comparator that is stuck or late inside the loop moves the DC rows by at most one count.
     - serious
     - mod_dc prints the latest decision against its window opening.
     - The project's row decision_margin, at least 0 ns at every corner and DC level (0.29 ns
       worst, at ss_cold). model_agreement is not built yet.
   * - 9
     - A bias that settles after the record starts passes a loose start-up row.
     - moderate
     - bias_startup is held to 300 ns. The mod_dc post script fails the run when the op-amp bias
       net moves by more than 5 mV between 0.4 us and the end.
     - bias_startup at every corner (9.75 ns worst, at tt), and tests/test_mod_dc_post.py with an
       unsettled bias.
   * - 10
     - A 1 kohm VCM source moves VCM by 6 mV at x = 0.5, a 3.4% FS error.
     - moderate
     - Every bench drives VCM through 50 ohm, and int1 holds 2.3 pF of VCM decoupling.
     - mod_dc at every corner. The crossing run with a 100 ohm VCM source has not been run and is
       on the pending list.
   * - 11
     - With all four Rfb1 connected the noise gain of OTA1 is 3, so the resistors alone give
       22.3 nV/sqrt(Hz).
     - moderate
     - OTA1 runs its input pair at 256 uA. A scratch follower run at tt gave about 11 nV/sqrt(Hz)
       at 1 MHz (flicker) against 4 aimed at.
     - Not covered yet. The .noise estimate belongs to the model bench, which is on the pending
       list.
   * - 12
     - int2_pm taken from A = -v(OUT)/v(S) alone leaves out Rz, C2 and the capacitance at S2. The
       return ratio around OTA2 crosses unity with less margin than A does.
     - serious
     - int2_ac also computes the return ratio A times beta at S2 with Rz, C2, every resistor,
       gate and comparator load connected, and int2_pm takes the lower margin. With C2 at 0.5 pF
       the return ratio gave 52 degrees at tt against 70 for A, so the Miller capacitor of OTA2
       went from 0.1 to 0.15 pF. The sign-off run gave 60.9, 60.0 and 63.5 degrees at tt,
       ss_cold and ff_hot.
     - int2_pm and the project's row int2_loop_pm (pm_loop_deg) at every corner. int1_ac uses the
       same lower-of-two rule.
