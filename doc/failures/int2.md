# Second integrator

ota2 is a two-stage Miller op-amp with an NMOS pair, a PMOS mirror load and a PMOS common-source output. Every current in it is a fixed multiple of the bias cell's IB2 (21.2 uA at tt, 12.2 uA at ss_cold, 36.4 uA at ff_hot): the tail carries 10 times IB2 and the output stage 32 times. The second integrator around it has C2 = 0.5 pF, Rin2 = 20 kohm, Rfb2 = 113.4 kohm and Rz = 3.73 kohm, with a 0.09 pF capacitor (Cz) across Rz. Rfb2 and Rz come from `make loop` with the op-amp figures below.

The figures come from int2_ac on the schematic (`signoff sim signoff/dewkay.toml int2_ac --corner CORNER`, and `--at vdd=1.08` for the crossing), with the bias cell, the four comparators held in reset on OUT2 with the OUT2 wire, and every window gate closed from the rails.

| figure | tt | ss_cold | ff_hot | ff_hot at 1.08 V |
|---|---|---|---|---|
| DC gain (dB) | 39.0 | 40.1 | 37.7 | 36.4 |
| unity gain of A (MHz) | 892 | 589 | 1215 | 1002 |
| phase margin of A (deg) | 65.3 | 65.3 | 65.0 | 64.6 |
| return-ratio crossover at S2 (MHz) | 404 | 299 | 497 | 436 |
| return-ratio phase margin at S2 (deg) | 59.6 | 59.6 | 59.9 | 59.2 |
| least VDS - VDsat (mV), the tail in every case | 101 | 39 | 138 | 50 |
| offset S2 - VCM (mV) | -0.6 | -1.6 | +1.1 | +0.3 |
| supply with the bias cell (uA) | 1066 | 553 | 1943 | 1583 |

The earlier ota2 drew about 0.49 mA at tt and the present one about 0.95 mA, so ota2 now takes about 1.15 mW at tt.

## Unity gain of 205 MHz at ss_cold

With the bias cell in place of the ideal 20 uA, the first ota2 read 315, 205 and 429 MHz at tt, ss_cold and ff_hot. The ideal source had hidden this, because the bias cell gives 12.2 uA at ss_cold.

- Fix: int2_ac takes IB2 from the bias cell at every corner and prints the saturation margin of every biased device, not only the tail.

## Current alone does not reach 600 MHz

Raising the tail and output currents made A fast enough at ss_cold, but the return ratio at S2 lost its margin at ff_hot. In a random search of 101 sizings with C2 of 1 or 1.5 pF and no capacitor across Rz, the 13 that reached 556 to 732 MHz at ss_cold kept only 26 to 37 deg at ff_hot.

- Cause: about 116 fF sits on S2, of which 48 fF is the ends of the four Rfb2 in the rppd model, 20 fF the wire estimate and most of the rest the ota2 pair. With Rz = 5.5 kohm it made a pole in the feedback factor near 400 MHz (-44 deg at 400 MHz at ss_cold). The unity gain also rises by a factor of about 2.1 from ss_cold to ff_hot, because the pair runs in moderate inversion and the bias current triples, so a margin set at ss_cold is lost at ff_hot.
- Splitting each Rfb2 into four series units changed nothing, because the capacitance of a distributed line turns into loss rather than going away.
- Fix: Cz = 0.09 pF across Rz adds a lead to the feedback factor. Without it the final sizes give 40.2 deg at ss_cold and 34.2 deg at ff_hot.
- Note that Cz delays the direct term with Rz*Cz = 0.34 ns. dewkay/loop.py models Cz, and the fit of Rfb2 and Rz includes it.

## Output sink at L = 0.5 um

With 40 sink units of 6u/0.5u (240 um) on OUT2, A had 59 deg of margin at ff_hot. The same current from 3u/0.25u units gave 64 deg, because the drain capacitance on OUT2 halved. That margin let the output stage drop from 40 to 32 times IB2.

## C2 of 1 pF made a comparator late

Our first fix doubled C2 to 1 pF, which halves Rz for the same direct term and with it the pole on S2, and used 0.17 pF across Rz. The return ratio then had 59 to 61 deg of margin at every corner, but mod_dc at ss_cold and -0.5 FS gave a decision margin of -0.062 ns against 0.29 ns before.

- Cause: OUT2 swings half as far with twice the C2. The comparator clock edges move OUT2 by about 15 mV around each sampling instant, and in the late window the deciding comparator saw about 1 mV while it regenerated. The late window had 13 mV on OUT2 half a slot earlier, so the figure is set by the disturbance against the swing, not by the smallest swings.
- Fix: C2 went back to 0.5 pF and Cz was scaled to 0.09 pF, which keeps the OUT2 swing of the earlier design.

## Loop design flipped between NTFs

A change of 1 MHz in the tt unity gain of ota2 moved the choice of `make loop` between peak gains 2.5 and 2.625, and the worst noise by 2 dB.

- Cause: the choice took the lowest noise of one 16384-sample record, and such a record scatters by a decibel or two with the smallest change of a value.
- Fix: the noise is averaged over four tone phases, and the lowest peak gain within 1 dB of the best is taken.

## make loop passed when the script failed

The loop target piped the script into tee, so make saw the status of tee. The target now writes the report and then prints it.

## Loop model with the new op-amps

`make loop` with ota1 at the figures of the present ota1 under the bias cell's current (52.6 dB and 389 MHz at tt, 54.0 dB and 209 MHz at ss_cold, 49.9 dB and 641 MHz at ff_hot) gives the following at each corner's own RC. The last column is the same NTF with ideal integrators and no Cz.

| corner | RC scale | noise (dBFS) | OUT1 swing (mV) | OUT2 swing (mV) | ideal integrators (dBFS) |
|---|---|---|---|---|---|
| tt | 1.00 | -73.5 | 153 | 78 | -76.2 |
| ss_cold | 1.20 | -74.1 | 127 | 48 | -75.8 |
| ff_hot | 0.82 | -69.8 | 231 | 233 | -72.2 |

Over every corner's op-amps at every RC scale, the largest swing is 233 mV (OUT2 with the ff_hot op-amps at RC 0.82), and the ss_cold op-amps at RC 0.82 give 206 mV on OUT1 and 199 mV on OUT2. With the earlier ota2 at the bias cell's current, no NTF kept the swings within 0.3 V (OUT2 reached 306 mV with the ss_cold op-amps at RC 0.82), and the same model gave -72.7, -72.9 and -70.0 dBFS at the three corners. With the ss_cold op-amps at RC 1.00 the noise went from -70.1 to -73.7 dBFS.

## Open points

- The ota1 figures are placeholders. Rfb2 and Rz are fitted again when ota1 is resized.
- No mismatch run, no transient step of the integrator and no tone run were made with the new ota2.
