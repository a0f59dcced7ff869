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
| VIN | input | signal, VCM +/- FS, from at most 50 ohm (source resistance adds to Rin, 10 kohm, and lowers the gain; the ss_cold DC row at -0.5 FS fails from 100 ohm) |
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
| VIN | VCM +/- FS from at most 50 ohm (source resistance adds to Rin, 10 kohm, and lowers the gain; the ss_cold DC row at -0.5 FS fails from 100 ohm) |
| full scale | VDD/4 about VCM |
| corners judged | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), ff_hot (ff, 1.32 V, 125 C, bcs) |

## Rows

Every row of the specification and every row of our own, from `signoff run signoff/dewkay.toml`. The table below is written by `python3 -m dewkay.datasheet` from that run's spec/values.csv, and rows that stand in signoff/pending are listed there with their reasons.

<!-- rows: written by python3 -m dewkay.datasheet -->
Figures of the CI run of 2026-12-25 15:57 (`bash .ci/run` on a clean clone with an empty HOME, 72.2 minutes on eight cores). A range gives the least and greatest over the DC levels or mismatch draws, with their count.

| row | limit | unit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| dc_every_corner | at most 2 | % FS | 0.2604 to 0.2604 (3) | 0.5208 to 1.823 (3) | 0.5208 to 1.302 (3) | extracted int1, schematic rest |
| dc_typical | at most 1 | % FS | 0.2604 to 0.2604 (3) |  |  | extracted int1, schematic rest |
| power | at most 6 | mW | 4.031 to 4.104 (3) |  |  | extracted int1, schematic rest |
| int1_dc_gain | at least 40 | dB | 77.45 | 81.58 | 65.21 | extracted int1 |
| int1_ugb | at least 300 | MHz | 550 | 334.3 | 790.2 | extracted int1 |
| int1_pm | at least 55 | deg | 72.3 | 72.35 | 70.84 | extracted int1 |
| int2_pm | at least 55 | deg | 59.68 | 59.67 | 60.01 | schematic |
| bias_startup | at most 300 | ns | 17.18 | 18.51 | 16.43 | schematic |
| comp_delay | at most 0.8 | ns |  | 0.6718 |  | schematic |
| comp_offset_sigma | at most 8 | mV | 4.48 |  |  | schematic |
| model_sndr | at least 58 | dB | 57.31 to 59.31 (5) | 54.4 to 57.58 (5) | 58.45 to 59.35 (5) | model, block figures of the same corner and draw |
| model_sndr_stretch (stretch) | at least 64 | dB | 57.31 to 59.31 (5) | 54.4 to 57.58 (5) | 58.45 to 59.35 (5) | model, block figures of the same corner and draw |
| model_sfdr_stretch (stretch) | at least 70 | dB | 69.48 to 74.15 (5) | 68.06 to 70.51 (5) | 72.76 to 74.03 (5) | model, block figures of the same corner and draw |
| model_agreement | at most 1.5 | % FS | 0.2604 to 0.7812 (5) |  |  | model against extracted int1 and schematic rest |
| dec_bench | at most 0 |  | 0 |  |  | RTL in Icarus |
| dec_reset | at most 0 |  | 0 |  |  | RTL in Icarus |
| dec_route_drc | at most 0 |  | 0 |  |  | OpenROAD flow |
| dec_route_antenna | at most 0 |  | 0 |  |  | OpenROAD flow |
| dec_setup_slow | at least 0 | ns | 0.4817 |  |  | OpenROAD flow |
| dec_hold_slow | at least 0 | ns | 0.3911 |  |  | OpenROAD flow |
| dec_setup_fast | at least 0 | ns | 0.539 |  |  | OpenROAD flow |
| dec_hold_fast | at least 0 | ns | 0.1353 |  |  | OpenROAD flow |
| window_spread | at most 2 | ps | 0.192 | 0.458 | 0.718 | schematic, extracted int1 as load |
| window_charge_balance | at most 5 | ps | 10.15 | 22.45 | 15.61 | schematic, extracted int1 as load |
| comparator_lead | at least 1000 | ps | 1429 | 1554 | 1382 | schematic, extracted int1 as load |
| chopper_period | at least 39.9, at most 40.1 | ns | 40 | 40 | 40 | schematic, extracted int1 as load |
| chopper_duty | at least 0.49, at most 0.51 |  | 0.5016 | 0.5027 | 0.5008 | schematic, extracted int1 as load |
| decision_margin | at least 0 | ns | 0.8135 to 1.023 (3) | -0.3357 to 0.2657 (3) | 0.9941 to 1.09 (3) | extracted int1, schematic rest |
| capture_word | at most 0 |  | 0 to 0 (3) | 0 to 0 (3) | 0 to 0 (3) | extracted int1, schematic rest |
| capture_setup | at least 0.75 | ns | 1.309 to 1.312 (3) | 1.349 to 1.353 (3) | 1.305 to 1.305 (3) | extracted int1, schematic rest |
| capture_hold | at least 0.75 | ns | 1.125 to 1.125 (3) | 1.025 to 1.029 (3) | 1.153 to 1.153 (3) | extracted int1, schematic rest |
| int2_loop_pm | at least 55 | deg | 59.68 | 59.67 | 60.01 | schematic |
| int1_offset | at least -0.4, at most 0.4 | % FS | -0.4691 to 0.489 (30) |  |  | extracted int1 |
| int1_offset_hot | at least -0.4, at most 0.4 | % FS |  |  | -1.255 to 0.3226 (5) | extracted int1 |
| int2_headroom | at least 20 | mV | 101.4 | 39.39 | 138.3 | schematic |
| model_ota2_fit | at least 55 | deg | 63.35 to 66.05 (5) | 63.17 to 65.72 (5) | 63.2 to 66.06 (5) | model, block figures of the same corner and draw |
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

## Behavioural model

dewkay/model.py integrates the two RC integrators between decisions as a linear state-space system, with each op-amp as two poles fitted to its DC gain, unity gain and phase margin with its integrator load. int2 carries its Rz direct path. Each path has its own Rfb1 and its own charge widths for a one and a zero. Comparator k samples OUT2 at its measured clock lead before its window opens, which holds the half-slot delay and the phase skew, and decides with its own offset. A decision that comes later than its window opening leaves the path's previous bit on its resistors for that time, from the measured decision time and regeneration time constant. The input-referred noise of int1 and int2 from .noise is added as seeded white noise of the same in-band power. It is a .noise estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

The model bench (`model`) simulates its blocks at the corner and mismatch draw of the run through the sign-off header and netlist, with the extracted int1: ota1 and ota2 in their integrators (AC and .noise), the four Rfb1 as int1 draws them with Rin and C1, the four comparators (offset on a slow ramp, decision time and regeneration at 5 mV about each offset), and clkgen for 62 ns loaded as in clkgen_windows (charge widths and clock leads of each path). It then runs 65536 decisions on a -6 dBFS tone at 506.5 kHz at four tone phases, and prints SNDR, SFDR, HD2, HD3 and every parameter it used. The nulling residual of int1 is a DC error, so the model bench leaves it at zero. The DC testbench (`mod_dc`) runs the transistor record at every corner, and at tt it also runs the model at the same level on block figures of its own decks, the nulling residual included, and prints dev_pct_fs beside the transistor figures. The model takes no figure from the record that it is compared with.

At tt the model's DC transfer lies within 0.26 to 0.78% FS of the transistors at the five levels of model_agreement (CI run of 2026-12-25 15:57), and its bitstream mean is one to three counts of 768 lower than the transistors' at every level. Over the fifteen corners and draws of that run model_sndr reads 57.3 to 59.3 dB at tt, 54.4 to 57.6 dB at ss_cold and 58.5 to 59.3 dB at ff_hot. At ss_cold it misses 58 dB because the charge widths and Rfb1 of the four paths differ, and equal paths lifted the worst draw by about 4 dB in a scratch run of the CI run of 2026-12-24 15:34 (58.0 to 59.6, 54.4 to 57.8 and 58.9 to 59.2 dB then). tt draw 1 reads 57.3 dB. One model run, block simulations included, took 72 to 90 s of CPU in that run.

### Model against the transistor tone records

`make tone` ran the schematic modulator on 4096 decisions of a -6 dBFS tone at 488.28 kHz (trtol 20, 20 ps largest step, no device noise), and `make tone-compare` ran the model on the same tone and analysis over ten tone phases, without noise, with the block figures of the same schematic at the same corner (runs of 2026-12-24 18:55 to 21:08). A third record held NUL at G for good, a scratch copy of ota1 with the power-on hold switches left on, so that the nulling loop is out of the tone.

| record | transistor SNDR (dB) | model SNDR, mean and range (dB) | transistor HD2 / HD3 (dBc) | model HD2 / HD3 (dBc) |
|---|---|---|---|---|
| tt | 56.2 | 63.9, 61.9 to 66.6 | -69.5 / -68.2 | -81.4 / -78.2 |
| tt, NUL held at G | 60.6 | 63.9, 61.9 to 66.6 | -73.4 / -73.3 | -81.4 / -78.2 |
| ss_cold | 54.5 | 60.7, 58.4 to 64.0 | -65.7 / -64.9 | -74.9 / -72.6 |

The model does not agree with the transistors. Its harmonics are 8 to 12 dB lower and the transistor SNDR lies below the model's range at both corners. Holding NUL closes 4.4 dB of the 7.7 dB SNDR gap at tt and half of the HD3 gap, so the fast nulling loop is the largest effect that the model lacks (design review, finding 30). The loss at ss_cold follows the bias core's inversion level in the same finding. Both circuits change next, so we record the gap with its cause rather than model the present loop. The 3.3 dB and the HD2 of 8 dB that remain with NUL held are not traced yet. The transistor SFDR (59.8 dB at tt) is set by a spur that is not a low harmonic.

## Plots

The plots are made by `make datasheet-plots RUN="..."` (dewkay/plots.py) from the folders of a signoff run, and each title names its source. Those below come from the CI run of 2026-12-25 15:57, the ota1 gain from its int1_ac folders.

![Model output spectrum at the worst corner and draw](plots/model_spectrum.png)

![DC transfer of the model against the transistors](plots/dc_transfer.png)

![ota1 gain with its integrator load, loop broken at its input, extracted](plots/int1_opamp_gain.png)

![Decisions and both integrator outputs](plots/bitstream.png)

![int1 as drawn](plots/int1_layout.png)
