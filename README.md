# Dewkay

Dewkay is a second-order continuous-time K-delta-1-sigma modulator for motor-current sensing, built from sg13_lv devices of the IHP SG13G2 kit at 1.2 V. Four comparators sample the second integrator in turn, one every 2.5 ns, and each drives its own feedback path during its own 2.5 ns window. The loop therefore runs at 400 MHz while every comparator and path runs at 100 MHz. The band is 3.125 MHz at an oversampling ratio of 64, and full scale is VDD/4 about VCM = VDD/2.

```
          Rin                 Rin2
 VIN ──/\/\──┬──||C1──┐  ┌──/\/\──┬──||C2──/\/\Rz──┐
             │ S1     │  │        │ S2              │
 VCM ───────(+)OTA1───┴──┘       (+)OTA2────────────┴── OUT2 ──┬─> CMP0..3 (vs VCM)
             │                    │                            │
    4 × Rfb1                    4 × Rfb2                      C0..C3 (half-slot clocks)
    gate to D_k in W_k,         gate to E_k in W_k,            │
    gate to VCM outside         gate to VCM outside          SR latch ─> Q_k ─> refdrv ─> D_k, E_k
             ▲                    ▲                            └─> BIT_k
             └──── W_k, WB_k ─────┴──────── CLKGEN <── CLK 400 MHz
                                 BIAS (constant-gm) ──> IB1, IB2
```

Every block is a hand-written ngspice subcircuit in cells/, sized from the gm/ID and delay tables in doc/sizing/ (made by `make tables`). The top level is cells/dewkay.spice. The loop coefficients come from dewkay/loop.py. The sinc3 decimator, the behavioural model and the drawn first integrator are not built yet (signoff/pending).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VREFN | supply | feedback reference rails, tied to VDD and VSS in the testbenches |
| VCM | input | mid-supply reference, source impedance at most 100 ohm at DC |
| VIN | input | signal, VCM +/- FS |
| CLK | input | 400 MHz clock |
| BIT0..BIT3 | output | latched decision of path k, valid during window k |
| DCLK | output | 100 MHz phase P0 for the decimator |

## Results

All figures below come from one `signoff run signoff/dewkay.toml` on the schematic netlists (with junction areas and estimated wire loads), at the three corners of the locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 125 C, bcs). Nothing here is from an extracted layout or from the model, which are not built yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DC error at -0.5, 0, +0.5 FS (% FS), mod_dc | at most 2 | 0.52, 0.26, 0.26 | 2.34, 1.30, 0.52 | 1.30, 0.52, 0.52 | missed at ss_cold, pending |
| DC error at typical (% FS), mod_dc | at most 1 | 0.52 worst | | | met |
| power (mW), mod_dc | at most 6 | 2.28 to 2.33 | 1.22 to 1.27 | 4.27 to 4.28 | met (row at tt) |
| int1 op-amp DC gain (dB), int1_ac | at least 40 | 52.6 | 53.6 | 49.6 | met |
| int1 op-amp unity gain (MHz), int1_ac | at least 300 | 365 | 342 | 336 | met |
| int1 phase margin (deg), int1_ac | at least 55 | 60.5 | 64.8 | 58.2 | met |
| int2 phase margin (deg), lower of A and return ratio, int2_ac | at least 55 | 60.9 | 60.0 | 63.5 | met |
| bias settling after the supply ramp (ns), bias_startup | at most 300 | 9.8 | 6.3 | 0 | met |
| comparator decision at 5 mV (ns), comp_delay | at most 0.8 | | 0.648 | | met (row at ss_cold) |
| comparator offset sigma, 30 samples (mV), comp_offset | at most 8 | 4.88 | | | met |
| window width spread (ps), clkgen_windows, own row | at most 2 | 0.02 | 0.02 | 0.01 | met |
| latest decision before its window (ns), mod_dc, own row | at least 0 | 0.84 | 0.29 | 1.04 | met |
| int2 return-ratio phase margin (deg), int2_ac, own row | at least 55 | 60.9 | 60.0 | 63.5 | met |

Other figures of the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| window gate plus driver (ohm), mod_dc | 95 | 119 | 80 |
| S1 minus VCM, mean (mV), mod_dc | -0.24 to 0.03 | -0.71 to -0.38 | 0.64 to 1.03 |
| window width (ps), clkgen_windows | 2551 | 2589 | 2528 |
| comparator clock lead on its window (ps), clkgen_windows | 1421 | 1546 | 1372 |
| op-amp bias current (uA), bias_startup | 21.2 | 12.2 | 36.4 |
| int2 op-amp unity gain (MHz), int2_ac | 304 | 289 | 301 |
| tail VDS - VDsat of ota1, ota2 (mV) | 144, 143 | 49, 44 | 243, 247 |

One mod_dc run (2.65 us) took about 15 minutes of one thread at tt with three runs side by side. The whole sign-off run took 30 minutes on eight cores.

![Modulator at tt on a 1.5625 MHz tone](doc/plots/modulator_tone.png)

The plot comes from `make demo` (schematic, tt): the 32-bit running mean of the bitstream follows a tone of half of full scale, and both integrator outputs stay within 0.2 V of VCM. The same run read 0.26% FS at +0.25 FS DC and 2.31 mW.

The model rows (SNDR, agreement), the decimator rows and the planted faults are not built yet and stand in signoff/pending.

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with the packages in requirements.txt, and the sign-off command `signoff`. ngspice, the kit and `signoff` are part of the machine and are not installed by .ci/run, which stops when one of them is missing. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

## Commands

On a fresh machine, from the repository root:

```
python3 -m pip install -r requirements.txt && make demo    # the modulator at tt on a DC input and a short tone
bash .ci/run                                               # the tests exactly as CI runs them
```

`make demo` simulates the top level at tt with a DC input of +0.25 FS and a 1.5625 MHz tone at half of full scale, prints the DC figures and writes build/demo/tone.png with the bitstream and both integrator outputs. `make test` (called by .ci/run) builds the tables and the loop report, runs pytest and then `signoff run` on every configuration in signoff/. `make loop` prints the loop design and its check at RC of 0.82, 1.00 and 1.20 of nominal.

## Documents

- doc/design_review.rst keeps the review of the plan, with each failing case and what covers it.
- doc/failures/ keeps each design failure met so far, with its cause and fix.
- doc/sizing/ holds the generated device and delay tables.
