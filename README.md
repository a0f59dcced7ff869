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

FIGURES

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Python 3.11 with the packages in requirements.txt, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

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
