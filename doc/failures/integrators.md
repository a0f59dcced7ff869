# Integrators

Both integrators use a two-stage Miller op-amp with an NMOS input pair, a PMOS mirror load and a PMOS common-source output. The pair runs near gm/ID 20 so that the virtual ground holds at VCM = 0.54 V at ss_cold. The first stage of ota1 is cascoded. The notes below cover the first-cut numbers that proved wrong in int1_ac and int2_ac and the sweeps around them.

## ota1 phase margin lower than the return ratio showed

With Cc = 0.6 pF, A = -v(OUT1)/v(S1) crossed 0 dB at 595 MHz with 39 deg of margin, while the return ratio at S1 gave 56 deg at 376 MHz.

- Cause: above a few hundred MHz the input drive reaches OUT1 through C1. The output impedance of the op-amp is then about 1/gm5 (200 ohm), which is close to the reactance of C1, so the measured A loses phase well before the second pole.
- Fix: Cc was raised to 1.1 pF. The A margin is now 58 to 65 deg across corners at 336 to 365 MHz.

## Nulling resistor above 1/gm1

Raising Rc to about 530 ohm to move the Miller zero made the measured UGB jump to 1.2 to 1.6 GHz with 12 to 29 deg of margin.

- Cause: above the zero, |A| settles near gm1 x Rc. With gm1 = 2.5 mS that floor is at or above 0 dB, so the crossing moves to where the output pole finally pulls it down.
- Fix: Rc is about 270 ohm (gm1 x Rc near 0.7). Any later change of gm1 or Rc must keep this product well below 1.

## S2 pole from the resistor capacitance

The first int2 had Rfb2 drawn 1 um wide (64 fF of poly each) and Rin2 from 2 um units. The return ratio gave 43 deg at 182 MHz although A alone showed 60 deg.

- Cause: the poly capacitance on S2, together with the ota2 gate, forms a pole with Rz in parallel with the resistors at S2. Beta = v(S2)/v(OUT2) fell below its 0.65 plateau and lost 37 deg by 200 MHz.
- Fix: Rfb2 and Rz are drawn 0.5 um wide, Rin2 uses 1 um units, and the ota2 pair was cut to 16 um at 30 uA a side with Cc = 0.1 pF. The loop margin is now 57.3 to 63.3 deg.
- Open point: with Rz = 6.5 kohm the beta pole still sits near 480 MHz, and it limits the loop UGB to about 200 MHz. The Rz step settles with a time constant of about 0.8 ns, against 1.25 ns for Ts/2. Reaching 640 MHz needs a smaller Rz or under 60 fF on S2.

## Gain read against a moving VCM

The first int1_ac returned Rin2 to the shared VCM and took A against v(S1) alone. It gave 48.6 dB for the simple op-amp and 87 dB once the cascode was added.

- Cause: at low frequency the AC output current through Rin2 moved VCM through its 50 ohm source, and S1 followed VCM.
- Fix: the Rin2 load returns to its own VCM-level source, and both benches take S against VCM. The simple op-amp then read 44.2 dB.

## DC gain short of 60 dB

The simple first stage gave 43 to 45 dB. The NMOS pair at L = 0.5 um has gm/gds of only 26 to 28 (nmos.md), so it set the first-stage gain.

- Fix: NMOS cascodes were added on the pair. Their gate is one VGS above a 10 kohm drop from TAIL, so the pair VDS stays near 0.17 V at every corner. The gain is now 49.6 to 53.6 dB.
- Open point: 60 dB is not reached. At ff_hot the pair VDS (155 mV) is below its VDsat (170 mV), which costs about 3 dB there.

## Tail headroom at ss_cold

With the tail mirrored from the 3.3 uA/um NB diode shared with the output sink, VDS - VDsat of the tail was 27 to 35 mV at ss_cold.

- Fix: the tail has its own 20 uA reference at 1.1 uA/um, and the ota1 pair was widened to 96 um. The margin is now 49 mV (ota1) and 44 mV (ota2).

## Systematic offset

With the output sink at the exact current ratio, the offset in a unity-gain follower at tt was -0.95 mV (ota1) and -0.52 mV (ota2).

- Cause: the sink runs at VDS = vdd/2 against 0.35 V on its diode, and gm/gds of about 27 adds a few percent of current.
- Fix: the sinks were trimmed by whole units (21 for ota1, 17 for ota2). At tt the offset is now -42 uV and -151 uV. At ss_cold and ff_hot it moves to -0.4 and +0.8 mV (ota1) and to -1.6 and +2.2 mV (ota2).

## Window gates at ss_cold

We measured the gates at 1 uA with the window open, for a driver end at 0 V and at vdd, and for the return end at VCM.

| gate | 0 V | vdd | VCM |
|---|---|---|---|
| int1 driver, N 8u / P 16u, L 0.13 (starting size) | 91 ohm | 156 ohm | |
| int1 driver, N 12u / P 40u, L 0.13 | 61 ohm | 63 ohm | |
| int2 driver, N 4u / P 8u, L 0.13 | 183 ohm | 313 ohm | |
| return, N 1u / P 2u, L 0.13 (starting size) | | | 63.5 kohm |
| int1 return, N 2u / P 4u, L 0.5 | | | 5.7 kohm |
| int2 return, N 1u / P 2u, L 0.5 | | | 12.9 kohm |

- Cause: at 1.08 V the starting int1 driver gate alone exceeded the 100 ohm allowed for gate plus driver. At VCM = 0.54 V both return devices at L = 0.13 um sit at threshold (vth 0.49 V and 0.52 V).
- Fix: the int1 driver gate is now N 12u / P 40u, which leaves 37 ohm for the reference driver. The return gates use L = 0.5 um, where the reverse short-channel effect lowers vth by about 0.15 V.
- Note that the W and WB lines now carry larger gates than the clock generator was sized for.

## Later changes from the whole modulator

- The int1 gates changed again once mod_dc showed an offset from the charge left on the far end of Rfb1: the driver gate is N 16u / P 30u and the return gate N 4u / P 16u at L = 0.5 (see the modulator notes). mod_dc reads 95 ohm for gate plus driver at tt and 119 ohm at ss_cold.
- loop.py moved C2 to 0.5 pF and, with the measured op-amps, Rfb2 to 129.7 kohm and Rz to 5.52 kohm. With the ota2 Miller capacitor at 0.1 pF the return ratio at S2 then gave 52 deg at tt (A alone 70 deg). The capacitor is now 0.15 pF, which gives 60.0 to 63.5 deg over the corners, and ota2 crosses unity at 289 to 304 MHz.
