# Dewkay datasheet

Dewkay is a second-order continuous-time K-delta-1-sigma modulator with four feedback paths for motor-current sensing, built from sg13_lv devices of the IHP SG13G2 kit at 1.2 V, with its sinc3 decimator. Four comparators sample the second integrator in turn, one every 2.5 ns, and each drives its own feedback path during its own 2.5 ns window, so the loop runs at 400 MHz while every comparator and path runs at 100 MHz. The band is 3.125 MHz at an oversampling ratio of 64. Full scale is VDD/4 about VCM = VDD/2.

```
          Rin                 Rin2
 VIN ──/\/\──┬──||C1──┐  ┌──/\/\──┬──||C2──/\/\Rz──┐
             │ S1     │  │        │ S2              │
 VCM ───────(+)OTA1───┴──┘       (+)OTA2────────────┴── OUT2 ──┬─> CMP0..3 (vs VCM)
             │                    │                            │
    4 × Rfb1                    4 × Rfb2                      C0..C3 (half-slot clocks)
    gate to D_k in W_k,         gate to E_k in W_k,            │
    gate to VCM outside         gate to VCM outside          SR latch ─> BIT_k ─> refdrv ─> D_k, E_k
             ▲                    ▲                            │
             │                    │                   capture flip-flop on C_(k+1) ─> WORD_k
             └──── W_k, WB_k ─────┴──────── CLKGEN <── CLK 400 MHz          │
                                 BIAS (constant-gm) ──> IB1, IB2     dec_sinc3 on DCLK ─> 19-bit samples at 6.25 MHz
```

The analog part is hand-written ngspice in cells/, with cells/dewkay.spice at the top. The first integrator is drawn (layout/int1.py) and every testbench that holds it simulates its extracted netlist. The decimator is rtl/dec_sinc3.sv. The behavioural model (dewkay/model.py) takes its parameters from block simulations at the same corner and mismatch draw.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VREFN | supply | feedback reference rails, tied to VDD and VSS in the testbenches |
| VCM | input | mid-supply reference, source impedance at most 100 ohm at DC |
| VIN | input | signal, VCM +/- FS |
| CLK | input | 400 MHz clock |
| BIT0..BIT3 | output | latched decision of path k, valid during window k |
| WORD0..WORD3 | output | the four decisions of one frame, captured in the middle of each window, for the decimator |
| DCLK | output | 100 MHz phase P0, the decimator's clock |

The decimator's ports are in doc/decimator.md.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 400 MHz, edges of 50 ps or less |
| VCM | VDD/2 from at most 100 ohm at DC |
| full scale | VDD/4 about VCM |
| corners judged | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), ff_hot (ff, 1.32 V, 125 C, bcs) |

## Rows

Every row of the specification and every row of our own, from `signoff run signoff/dewkay.toml`. The table below is written by `python3 -m dewkay.datasheet` from that run's spec/values.csv, and rows that stand in signoff/pending are listed there with their reasons.

<!-- rows: written by python3 -m dewkay.datasheet -->
<!-- end of rows -->

## Changes from the published design

| change | reason |
|---|---|
| a divider of the 400 MHz clock in place of the ring VCO | phase spacing and duty are exact instead of set by ring matching |
| op-amp gain above 60 dB in place of 13 to 25 | linearity over the full input range |
| 1.2 V sg13_lv devices in place of 5 V | the target process |
| comparator k clocked half a slot before its window (C_k = N_(k-1)) | a fixed excess loop delay of half a slot, independent of the comparator's delay |
| feedback resistors returned to VCM between windows | the resistor does not hold a reference level on the summing node outside its window |
| Rz in series with C2 (a direct path) | compensates the half-slot delay, which would otherwise raise the in-band noise by about 11 dB |
| an offset-nulling path in ota1 | ota1's offset under mismatch was 1.2% FS sigma at the input, and the 400 MHz path has no switch |
| window flip-flops of their own per path, and equal loads on every phase line | each window takes both edges from one output, so width errors are common to all paths |
| each comparator takes VCM through about 190 ohm with 175 fF | its clock kick reaches both inputs alike |
| four capture flip-flops and a sinc3 over 64 computed four steps per clock | summing the four bits first would leave zeros of the filter at fs/4 and fs/2 only and fold their noise into the band |
