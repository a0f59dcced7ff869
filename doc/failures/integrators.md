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

## ota1 unity gain with the bias cell's current

With IB1 from the bias cell in int1_ac, the landed ota1 crossed unity at 209 MHz at ss_cold (row 300 MHz). The bias cell gives 12.2 uA at ss_cold and 36.4 uA at ff_hot, and the pair runs in weak inversion, so gm1 follows I/T and the unity gain of A spreads by about 2.4 from ss_cold to ff_hot. The phase margin of A at ff_hot is then set by the zero that C1 makes from S1 straight to OUT (near gm5/C1), not by the Miller poles.

| step | ss_cold UGB (MHz) | ff_hot PM (deg) | what went wrong |
|---|---|---|---|
| tail 400 uA, pair 192u/0.75, load 80u/0.5, Rc from a 4u/2u rppd | 269 | 29 | probably the mirror pole of the long load near the crossing |
| load 80u/0.25, Rc from a 2u/2u rppd | 407 | 25 | at ff_hot gm1 x Rc is near 1, so A crosses at 1.46 GHz |
| Rc back to 4u/2u, output 31 units | 318 | 42 | output pole and the C1 zero |
| output 41 units, xm5 at L = 0.13 | 349 | 57 | kept |

- Fix: tail 20 units of NT (448 uA at tt), pair 128u/0.5, load 84u/0.18, output sink 41 units of NB (1.1 mA at tt), xm5 at L = 0.13 um, Cc 0.94 pF and Rc from a 4u/2u rppd.
- Note that ota1 now draws about 1.8 mA at tt with the bias cell, over the 1.5 mW planned for both op-amps. Every further 10 MHz at ss_cold cost about 1 deg at ff_hot at a fixed output current.
- The aim of 360 MHz at ss_cold is not reached: 326 MHz with 58 deg at ff_hot was the best balance found.

## Cascode bias on TAIL

xmb5 was out of saturation (-22 mV at tt, -168 mV at ff_hot) because VC stacked on TAIL through 10 kohm carrying the bias current.

- A replica tail TR (a follower at INP at the pair density) with VC one resistor drop and one VGS above it failed the other way. The bias current against rppd moves I x R by a factor of 2.6 over the corners, and xmb5 was 47 to 91 mV out of saturation at ff_hot.
- A strong-inversion diode in place of the resistor grew its VGS too much at ff_hot.
- Fix: VC is a cascode-density diode over a triode device (xmb7, 3u/1u) on TR, and the PMOS bias devices are 8u/0.5u so that their VDsat is small. int1_ac now prints VDS - VDsat of every device in the pair, cascode, load, output and bias paths. The least is 13.7 mV at tt, 2.0 mV at ss_cold (pair) and 39 mV at ff_hot.
- Open point: at ff, 1.08 V, 125 C xmb5 is 17 mV and the cascode on the diode side 7 mV out of saturation. The stack of TAIL, pair and cascode does not fit under the load's VSG there, and the pair is at 2 mV at ss_cold, so VC cannot move either way.

## Noise of the landed ota1

The .noise run of int1 with the bias cell put 11 nV/rtHz at 1 MHz on ota1's input. The PMOS mirror load (30u/0.18) gave 65 nV/rtHz at VIN at 100 kHz per device and the pair 20 nV/rtHz, mostly flicker.

- Loads at L = 0.25 and 0.5 um were tried in the first sizing runs, which gave 29 to 36 deg of phase margin of A. We did not separate their cost from that of the other changes made with them, and kept the load at L = 0.18, widened to 84u. The pair went from 96u to 128u.
- With the nulling loop in place the op-amp's own share is 1.7 nV/rtHz at 100 kHz and 4.4 nV/rtHz at 1 MHz on its input at tt, because the loop suppresses it inside its bandwidth.

## Offset-nulling loop

The nulling loop holds the average of S1 at VCM. An auxiliary pair senses S1 through a low-pass filter against INP, chopped at its input by CH and CHB, and its PMOS mirror halves swap roles every phase, which chops its output and averages their mismatch. Its output integrates onto NUL, and NUL steers a small pair on the first-stage drains against the mirror gate G. int1_offset runs int1 alone with Rf = 100 kohm across C1 and the chopper running, and prints Rin times the feedback current in % FS.

| attempt | what changed | tt nominal | draws at tt | outcome |
|---|---|---|---|---|
| 1 | aux pair without cascodes, nulling pair against a reference diode, filter 20 kohm and 1 pF to VSS | S1 at -1.95 mV, 1.90% FS | not run | the loop settled to the wrong point |
| 2 | aux cascodes, nulling pair against G, filter 10 kohm and 2 pF to VSS, NUL capacitor to G | NUL not settled (2.0 to 11.5 mV a period) | not run | start-up drove NUL to one side |
| 3 | power-on hold of NUL, filter capacitor to INP, nulling pair gm doubled, C1 current counted | -0.20% FS | 8 of 30 draws: -0.33 to +0.20% FS | slow settling, stopped to try 4 |
| 4 | NUL capacitor back to VSS, output stage balanced so that X2 sits at X1 | +0.016% FS | 30 draws: -0.229 to +0.304% FS, sigma 0.146 | met at tt |
| 4, ff_hot | the same circuit, 5 draws at ff_hot | | -0.91, -0.58, -0.51, -0.31, -0.11% FS | missed, pending |

- Attempt 1: the auxiliary gain is only gm/gds of one stage. NUL sat 25 mV from its balance point and the reference diode was 54 mV from G, which left 1.7 mV at the auxiliary input.
- Attempt 2: during the supply ramp the filter capacitor to VSS held S1 56 mV below VCM. The op-amp drove OUT1 to the rail and the auxiliary pair, fully steered, pulled NUL 0.3 V down. Recovery took more than 0.5 us.
- Attempt 3: the filter capacitor now returns to INP, so SF follows VCM during the ramp, and NUL is shorted to G until about 80 ns after the bias starts. A long run (1.2 us, tt, no mismatch) settled at S1 = +0.19 mV and -0.15% FS after about 0.9 us. Two slow parts remain. OUT1 relaxes with Rf x C1 = 100 ns from 31 times the start-up offset, so int1_offset adds C1 times the change of v(S1) - v(OUT1) to the mean current through Rf, with C1 from a replica. The loop itself settled four times slower than its design, because the NUL capacitor returned to G, which is held only by 1/gm of the mirror diode, so the output current came back into the diode and cut the auxiliary gm.
- Attempt 4: with the capacitor to VSS the loop settles within 0.3 us of the bias at tt (S1 within 0.1 mV of VCM by 0.3 us, NUL moving 0.035 mV a chopper period after 0.4 us). The power-on hold keeps the start-up transient off NUL, so the capacitor no longer needs to return to G. The remaining spread has two parts: the auxiliary stage's finite gain, which leaves up to 0.28 mV at S1 where a draw needs NUL far from G, and the charge-injection mismatch of the input chopper, which shows as a current into S1 (about 0.1% FS with S1 at VCM).
- At ff_hot every draw settled (NUL moving at most 0.08 mV a period), but S1 stayed up to 0.93 mV above VCM with NUL 40 mV from its start. The auxiliary stage's DC gain is about 40 at 125 C, so the residual grows with the offset that a draw needs nulled. A second gain stage, or cascodes on the auxiliary mirror as well, is the next step.
- Note that NUL moves about 0.36 mV a chopper period for each 0.1 mV of error at S1, so the free-running int1_offset failed a run whose NUL still moved more than 0.5 mV over any averaged period. int1_offset now holds NUL (settled offset from two held points, below).

## Noise of the nulling loop, first sizes

Inside its bandwidth the nulling loop makes the average of S1 follow the auxiliary input, so the noise of the filter resistor, the input chopper switches and the auxiliary pair and mirror reaches VIN multiplied by 1 + 4 Rin/Rfb1, as ota1's own noise would. int1_noise at tt (a .noise estimate with the chopper held in one phase) reads 128 nV/rtHz at 100 kHz and 99 nV/rtHz at 1 MHz at VIN, of which the nulling path is 126 and 95, and 172 uV rms from 10 kHz to 3.125 MHz. At ss_cold the input chopper gates at VCM = 0.54 V are barely on, and the nulling path alone reads 324 nV/rtHz at 1 MHz (515 uV rms in the band). The resistors alone give 22 nV/rtHz. The auxiliary flicker noise in that figure would be chopped in operation, but the thermal part alone is several times the 25 nV/rtHz of the noise budget.

- Cause: a loop that settles within 0.3 us of the bias needs a bandwidth of a few MHz, which is the signal band. Its in-band noise then replaces ota1's.
- Not fixed. Lowering the auxiliary gm or current slows the loop but raises its offset from charge injection and finite gain in the same ratio, and a capacitor large enough to slow it cleanly (tens of pF) does not fit. A loop that runs fast for a few hundred ns after the bias and is then slowed or held, with a larger capacitor, is the likely way out. It needs a decision on the settling rule first.

With the chopper switches widened to 2u NMOS and 4u PMOS (modulator notes, nulling loop too weak at ss_cold), int1_noise reads 73.5 nV/rtHz at 1 MHz at VIN at tt and 118 at ss_cold, 132 and 195 uV rms from 10 kHz to 3.125 MHz (`signoff sim signoff/dewkay.toml int1_noise`, schematic). Against a -6 dBFS tone that alone is about 58 dB at tt and 54 dB at ss_cold, so the model's SNDR row cannot be met with this nulling loop. The item stays open in the pending list.

## Two-gear nulling loop (tried, not taken)

We built a loop that runs fast after the power-on hold and slow for good after a count of CH periods, in a side branch of ota1. It is not in the landed circuit, and this section keeps what it showed.

- The fast slice was 200 copies of the slow slice's fingers (137 uA at tt) with its own mirror gate, input switches and output chopper. A four-stage toggle counter on CH, cleared by the hold, raised SLOW after twelve periods, and about 10 ns later CUT parked the fast outputs on their own mirror gate and turned the fast tail off. The slow slice (0.7 uA) ran alone after that, with a unity gain of about 20 kHz on 10 pF. The nulling pair was steered against NREF, a hundred-finger replica of one half of the slow slice.
- A fade of the fast current moved its mirror gate and kicked S1 by -7 mV at tt, so the cut was made at once in the middle of a chopper phase. The step of S1's mean over the change was then -0.003 mV at tt and -0.089 mV at ff_hot.
- ss_cold did not settle. NUL left the hold 44 mV below NREF, the integrator's start-up drove it to -76 mV, and with the nulling pair at the end of its range (about 12 mV at ss_cold) it recovered only about 7 mV a period. S1 was still 4.6 mV above VCM when the gear changed.
- int1_offset, nominal: -0.053% FS at tt and -0.438% FS at ff_hot. One run took 5.4 to 5.7 minutes of one thread, because the record has to run to 0.885 us.
- int1_ac: 504, 301.3 and 758 MHz at tt, ss_cold and ff_hot, so the unity gain at ss_cold was left with 1.3 MHz of margin.

The noise result is the lasting one. In the slow gear (int1_noise with the counter set at its end state by .nodeset, a .noise estimate) the nulling path's thermal share at 1 MHz fell from 63.5 to 6.8 nV/rtHz at tt, yet the band total stayed at 131 uV at tt (95 uV at ss_cold).

- Cause: the fast loop had been suppressing ota1's own flicker noise inside its 3 MHz bandwidth. Without it the PMOS mirror load (84u/0.18) is the largest source, 56 to 59 nV/rtHz per device at VIN at 100 kHz and 19 to 20 at 1 MHz, followed by the input pair. The 4 nV/rtHz of the noise budget held only with the loop suppressing it.
- A longer mirror lowers that noise but costs the unity gain at ss_cold. In scratch runs 168u/0.36 gave 84.6 uV in the band with 268.8 MHz and 54.8 deg, and 252u/0.54 gave 81.9 uV with 224.3 MHz and 49.7 deg.
- A slow gear five or twenty times faster (about 100 and 400 kHz) gave 99.6 and 87.2 uV at tt.

So the noise in the band has two sources that trade against each other through the loop bandwidth, and neither gear alone reaches the budget. The next step is on ota1 itself, a first stage whose flicker noise is low without a long mirror (for example a degenerated or PMOS-input first stage), together with a nulling loop of a few hundred kHz. The branch's files are not kept in the repository.

## Nulling loop scaled for noise

Inside the loop bandwidth the average of S1 follows the auxiliary input, so the noise the loop lets into S1 is its input noise density over its bandwidth. The bandwidth goes as gm_aux times the nulling pair's share of ota1's gm over C_NUL, and the device noise as 1/gm_aux, so at a fixed bandwidth (the 0.3 us settling) only a larger gm_aux with a larger C_NUL lowers the injected device noise, and a smaller filter resistor lowers the filter's share. A slower loop lowers the injected noise as well, but it leaves ota1's own flicker noise in the band and it does not settle in time.

- Fix: the auxiliary stage is four times wider at four times the current (88 uA tail at tt), C_NUL is 8 pF, the filter is 2.5 kohm with 8 pF to INP (8 MHz as before), and the output chopper and hold switches are four times wider. The input chopper switches are 24u NMOS and 48u PMOS, because at ss_cold their channel resistance at VCM was the largest source left (38 uV in the band per NMOS switch at 8u).
- int1_noise (`signoff sim signoff/dewkay.toml int1_noise`, schematic, .noise estimate with the chopper held) at tt, ss_cold and ff_hot: 43.5, 49.4 and 44.4 nV/rtHz at VIN at 1 MHz and 84.9, 92.7 and 86.3 uV rms from 10 kHz to 3.125 MHz, against 73.5, 118 and 70.1 nV/rtHz and 132, 195 and 126 uV before. At tt the remaining sources in the band are the filter resistor (33 uV), the auxiliary pair and loads (about 24 to 28 uV each), Rin (22 uV), the four Rfb1 (30 uV together), and ota1's mirror and the bias cell (15 to 20 uV each).
- The aux current costs 66 uA more, and the two capacitors add 12 pF of MIM.
- Tried and not taken: the NUL capacitor returned to G (79 and 90 uV at tt and ss_cold) settles about four times slower, as in attempt 3, because its current comes back through the mirror diode. A replica diode NREF in place of G for the nulling pair and the capacitor (84 and 109 uV) was no better than VSS, because the common-mode noise it removes is small once the loop is fast.
- Still above the plan's 25 nV/rtHz. Against a -6 dBFS tone the int1 noise alone is about 62 dB at tt and 61 dB at ss_cold. The item stays in the pending list with these figures.

### Offset at ff_hot with the scaled loop (attempt 5)

int1_offset with 5 draws at ff_hot (`signoff sim ... int1_offset --corner ff_hot --samples 5`) reads -0.98 to -0.12% FS (S1 0.07 to 0.95 mV above VCM), and 4 draws at tt read -0.25 to +0.06% FS, so scaling the loop did not change the residual. An operating point with 3 mV planted at ota1's pair shows the cause. At ff_hot the auxiliary cascodes are in triode (VDS 0.10 V against VDsat 0.20 V), because the auxiliary loads need a VSG of 0.65 V and G sits at 0.67 V, so the stage has a gain of about 48 against 133 at tt. Loads of 48u/1u or 64u/1u raise G to 0.85 to 0.88 V and the gain with it, but the nulling pair, whose gates are NUL and G, then leaves saturation and needs twice the NUL - G swing, so the residual at S1 grew (0.67 mV against 0.57 mV for 3 mV planted). A level shift between G, NUL and the nulling pair, or a nulling pair of the other type, is the next step. The row stays pending.

## Settled offset from two held points

The nulling loop settles with a time constant of about 60 ns at tt, so the first int1_offset ran from the supply ramp to 0.565 us and averaged the last whole chopper periods. That took about 2 minutes of one thread a draw, and the 35 draws of int1_offset and int1_offset_hot took 71 CPU minutes. int1_offset now measures the point the loop settles to without waiting for it.

- The run starts from an operating point at full supply, so the bias is up and the power-on hold has let go at the start.
- A source holds NUL through 500 ohm, and its current is the current the loop drives into NUL. Two operating points with the chopper held in each phase and NUL free give a first estimate of the settled NUL (the mean, because the auxiliary offset changes sign with the phase). Two more with NUL held 1 mV either side of it give the slope of the loop current.
- The transient holds NUL at the estimate until the first chopper edge after 105 ns. NUL then moves as far beyond the settled point as the first hold was short of it, at least 1 mV, and is held for 100 ns. The deck lengthens a hold by half a period, at most twice, while its current still moves by more than 0.15 mV of NUL over half a period.
- The post script takes the last whole period of each hold and the one half a period before it. It adds the current into the NUL capacitor (from a replica) to the probe's, and interpolates the DC error, NUL and S1 to zero loop current.

The run prints no figure when the two holds do not bracket the zero, when a held current moves by more than 0.03% FS (through the measured slope) over half a period, when NUL moves by more than 0.1 mV over a used period, when the holds are less than 0.5 mV apart, or when a column or value is missing.

Points met on the way:

- In scratch runs at tt, draw 1, with fixed held values, a stiff hold (0 ohm) put the settled NUL 0.21 mV above the free loop's (611.46 against 611.25 mV, -0.353 against -0.381% FS). The clock kicks on the NUL capacitor move the settled point, and a stiff hold absorbs them. Holds through 250 ohm to 10 kohm read 611.24 to 611.28 mV, so 500 ohm is used.
- Each new held value needs 80 to 100 ns, because SF follows S1 through the 2.5 kohm and 8 pF filter (20 ns). This sets the length of the run.
- The clock generator's latches can rest between the rails at an operating point. At tt, draw 28, the window lines sat between the rails, OUT1 was at a rail and the DC estimate was 35 mV off. The windows and the chopper are forced through 1 ohm for the operating points, and the transient starts from .ic on the slave latches of the clock generator's flip-flops, with the windows shut and CH high.
- With the window lines forced for the transient's operating point as well and let go at 1 ns, OUT1 started about 200 mV from its settled value at ff_hot, draw 1, and the held currents did not settle. Forcing a line does not set the latch behind it, which most likely opened a window when let go (the window lines were not saved in that run).
- ngspice's linearize on a transient that was stopped early pads the record with zeros up to the planned stop time, so the record is written at the simulator's own time points.

Both runs on the same seeds, extracted int1, `signoff sim signoff/dewkay.toml int1_offset -j 3` on 2026-12-25 (0.565 us run from 01:51, held-point run from 03:20), and without mismatch from a scratch configuration with a row that has no samples (`signoff sim ... int1_offset --samples 0 -j 2`, % FS):

| draw | 0.565 us run | held points | difference |
|---|---|---|---|
| tt, no mismatch | -0.084 | -0.088 | -0.004 |
| ff_hot, no mismatch | -0.666 | -0.669 | -0.003 |
| tt, draw 15 | -0.490 | -0.520 | -0.030 |
| tt, draw 28 | -0.517 | -0.510 | +0.008 |
| tt, draw 14 | -0.499 | -0.472 | +0.026 |
| tt, draw 29 | -0.411 | -0.398 | +0.012 |
| tt, draw 1 | -0.381 | -0.383 | -0.003 |
| tt, draw 27 | -0.370 | -0.382 | -0.012 |
| ff_hot, draw 1 | -1.085 | -1.089 | -0.004 |
| ff_hot, draw 2 | -0.674 | -0.683 | -0.009 |

Over all 35 draws the two differ by 0.030% FS at most, 0.015 rms and -0.001 on average. The differences are about the scatter of single chopper periods in either run. The single periods of the 0.565 us run after 0.3 us spread over 0.03% FS in draw 15, 0.04 in draw 14 and 0.05 in draw 26, and the held-point figure rests on one period of each hold. At tt the worst draw is then draw 15 at -0.520% FS with three draws outside the row, against draw 28 at -0.517 with four outside, because draw 29 moves from -0.411 to -0.398. At ff_hot the worst is -1.089 against -1.085% FS, two draws outside in both.

Time, in minutes of one thread:

| run | 0.565 us run | held points |
|---|---|---|
| tt, draw 1, both decks run side by side | 1.71 | 0.87 |
| 35 draws, `-j 3` | 71.0 (26.0 wall) | 29.3 (10.1 wall) |

Most draws end at 206 ns, and the seven draws with lengthened holds end at 226 or 246 ns. The held-point run takes about half the time of the old one, not a quarter, because both holds must wait for SF. model_offset is the int1_offset deck itself, which the model bench runs at trtol 10 with a 300 ps largest step and read -0.384% FS at tt, draw 1, in 0.83 minutes, against 1.59 minutes for the 0.565 us deck with the same settings in a scratch run.

The row still fails when what it guards breaks. In a scratch copy with xm1 narrowed from 128 to 120 um in both the schematic and the extracted netlist, int1_offset without mismatch at tt read +0.903% FS against -0.088.

## Unity gain measured through C1

int1_ac took A as -v(OUT1)/(v(S1) - v(VCM)) inside the closed integrator. That ratio holds the current that C1 carries from S1 straight into OUT1, which is the integrator's feedback and not the op-amp, and it read 356 MHz at ss_cold where ota1 itself crossed unity at 287 MHz (extracted int1, row at least 300 MHz).

- Cause: the first note above took the phase of that ratio for ota1's margin, so Cc was raised from 0.6 pF to 1.1 pF, later 0.94 pF, to hold a margin near 55 deg at ff_hot. With the loop broken at ota1's input (int1_ac as it is now) the margin was 73 deg at ss_cold, tt and ff_hot and 66.8 deg at its least over the crossings, so Cc was larger than ota1's own margin needs, and gm1/Cc fell short where gm1 is least (ss, 1.08 V, -40 C).
- Fix: Cc 0.80 pF (23 um square) and Rc 3.2 um long, which puts the Rc zero back where it was against the smaller Cc. Sweep on the extracted int1, scratch copies of the int1_ac decks with Cc and Rc edited, 2026-12-25 (ss_cold unity gain in MHz, least margin in deg of pm_open_deg over ss_cold, ff_hot, ff at 1.08 V and -40 C, and ss_cold with bcs passives):

| Cc side (um), Rc length (um) | ss_cold unity gain | least margin |
|---|---|---|
| 25, 2.6 (before) | 287 | 66.8 |
| 23, 2.6 | 328 | 61.9 |
| 23, 3.2 (kept) | 334 | 64.6 |
| 22, 3.2 | 358 | 61.7 |
| 22, 3.6 | 364 | 63.4 |
| 21, 3.2 | 384 | 58.6 |

- Drawn and extracted again (`make layout`, same area), `make int1-crossings` reads at least 334 MHz (ss, 1.08 V, -40 C) and a margin of at least 64.6 deg (ss, 1.08 V, -40 C, bcs passives) over the twelve crossings and the two with swapped passives (crossings notes). The old ratio's margin is no longer a row: at ff_hot it was 56.5 deg with the 0.94 pF Cc. With that Cc the new int1_ac failed int1_ugb at ss_cold (286.9 MHz), so the row can fail.
- The listed misses on the new Cc, against the CI run of 2026-12-25 05:38 (signoff sim of each bench on 2026-12-25, extracted int1): int1_offset +0.489% FS worst of 30 draws at tt (+0.485), three outside as before; int1_offset_hot -1.255 (-1.260); window_charge_balance 10.2, 22.5 and 15.6 ps at tt, ss_cold and ff_hot (10.1, 22.5, 15.6); model_sndr 57.3 to 59.3 dB at tt, 54.4 to 57.6 at ss_cold and 58.5 to 59.3 at ff_hot (57.4 to 59.2, 54.5 to 57.7, 58.5 to 59.2); decision_margin at ss_cold -0.336, +0.266 and +0.103 ns at -0.5, 0 and +0.5 FS (+0.23, +0.25 and -0.563). The DC rows at ss_cold read 1.82, 1.04 and 0.52% FS (1.56, 1.04, 0.52), one count more at -0.5 FS.
- The CI run of 2026-12-25 15:57 (clean clone of d66a428) read the same figures for these rows, and 0.26, 0.26 and 0.26% FS at tt and 1.30, 0.52 and 0.52 at ff_hot (0.78, 0.78, 0.52 before), two counts more at ff_hot and -0.5 FS; int1_ac read 77.4 dB, 550 MHz and 72.3 deg at tt, 81.6, 334 and 72.3 at ss_cold, and 65.2, 790 and 70.8 at ff_hot.

