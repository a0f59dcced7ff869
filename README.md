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

Every block is a hand-written ngspice subcircuit in cells/, sized from the gm/ID and delay tables in doc/sizing/ (made by `make tables`). The top level is cells/dewkay.spice. The loop coefficients come from dewkay/loop.py. The first integrator is drawn by layout/int1.py (doc/layout.md), and every testbench that holds it simulates its extracted netlist. Four capture flip-flops hand the four decisions of each frame to the sinc3 decimator (rtl/dec_sinc3.sv, doc/decimator.md) as one word on DCLK. The behavioural model (dewkay/model.py) takes its parameters from block simulations at the same corner and mismatch draw. The datasheet is doc/datasheet.md.

ota1 carries a chopper-stabilised offset-nulling path. A small auxiliary pair senses S1 against VCM through a low-pass filter, is chopped at its input and output by a 25 MHz clock (CH, CHB) that clkgen divides from DCLK, and integrates onto a capacitor that steers a nulling pair on ota1's first-stage drains. The 400 MHz signal path has no switch. Each comparator takes VCM through about 190 ohm with 175 fF, which matches the source impedance of OUT2, so the kickback of its clock edge reaches both inputs alike.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREFP, VREFN | supply | feedback reference rails, tied to VDD and VSS in the testbenches |
| VCM | input | mid-supply reference, source impedance at most 100 ohm at DC |
| VIN | input | signal, VCM +/- FS |
| CLK | input | 400 MHz clock |
| BIT0..BIT3 | output | latched decision of path k, valid during window k |
| WORD0..WORD3 | output | the four decisions of one frame, captured in the middle of each window, stable about the rising DCLK edge |
| DCLK | output | 100 MHz phase P0, the decimator's clock |

## Results

The figures below come from the CI run of 2026-12-24 10:00 to 10:34 (`bash .ci/run` on a clean clone, which runs `signoff run` on signoff/dewkay.toml and signoff/int1.toml), at the three corners of the locked limits: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V, 125 C, bcs). int1 is its extracted layout (capacitance only, doc/layout.md) in every testbench that holds it. Every other block is its schematic netlist with junction areas and estimated wire loads. Nothing here is from the model, which is not built yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DC error at -0.5, 0, +0.5 FS (% FS), mod_dc | at most 2 | 0.52, 0.00, 0.26 | 1.82, 0.78, 0.52 | 1.04, 0.78, 0.26 | met |
| DC error at typical (% FS), mod_dc | at most 1 | 0.52 worst | | | met |
| power (mW), mod_dc | at most 6 | 4.03 to 4.11 | | | met (row at tt) |
| int1 op-amp DC gain (dB), int1_ac, extracted | at least 40 | 77.4 | 81.5 | 65.2 | met |
| int1 op-amp unity gain (MHz), int1_ac, extracted | at least 300 | 619 | 356 | 926 | met |
| int1 phase margin (deg), int1_ac, extracted | at least 55 | 59.4 | 62.3 | 56.5 | met |
| int2 phase margin (deg), lower of A and return ratio, int2_ac | at least 55 | | 59.7 worst | | met |
| bias settling, later of supply ramp and release from zero (ns), bias_startup | at most 300 | | 18.5 worst | | met |
| comparator decision at 5 mV (ns), comp_delay, through the clock driver stages | at most 0.8 | | 0.672 | | met (row at ss_cold) |
| comparator offset sigma, 30 samples (mV), comp_offset | at most 8 | 4.48 | | | met |
| int1 DC error with the nulling loop, every one of 30 draws (% FS), int1_offset, extracted, own row | -0.4 to 0.4 | -0.52 to 0.19 | | | missed, pending |
| the same, every one of 5 draws at ff_hot, own row | -0.4 to 0.4 | | | -1.09 to -0.05 | missed, pending |
| latest decision before its window (ns), mod_dc, own row | at least 0 | 0.97 | 0.18 | 1.03 | met |
| int2 return-ratio phase margin (deg), int2_ac, own row | at least 55 | | 59.7 worst | | met |
| int2 op-amp least VDS - VDsat (mV), int2_ac, own row | at least 20 | | 39 worst | | met |
| window width spread (ps), clkgen_windows, own row | at most 2 | | 0.72 worst | | met |
| charge width of a one against a zero (ps), clkgen_windows, own row | at most 5 | 9.9 | 22.6 | 15.5 | missed, pending |
| comparator clock lead (ps), clkgen_windows, own row | at least 1000 | | 1383 worst | | met |
| chopper period (ns) and duty, clkgen_windows, own rows | 40 +/- 0.1, 0.49 to 0.51 | | 40, 0.501 to 0.503 | | met |
| int1 DRC, LVS, int1_ugb extracted, signoff/int1.toml | zero errors, match | | | | met (SIGNOFF PASS in a local run of the same commit) |

The drawn int1 is 45067 um2 (int1.area_um2) with 1981 fF of wiring (int1.wiring_fF). The layout, its extracted figures against the schematic, and why the nulling error moved are in doc/layout.md and doc/failures/layout.md.

The DC rows count 768 bits, so one bit is 0.26% FS.

Other figures:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| window gate plus driver (ohm), mod_dc | 95 | 119 | 80 |
| S1 minus VCM, mean over the record (mV), mod_dc | -0.01 to 0.05 | -0.16 to -0.06 | 0.37 to 0.45 |
| mean charge width of a window (ps), clkgen_windows | 2571 | 2609 | 2562 |
| int2 op-amp unity gain (MHz), int2_ac | 891 | 589 | 1215 |
| int1 input noise at VIN, 1 MHz (nV/rtHz) and 10 kHz to 3.125 MHz (uV rms), int1_noise run alone with `signoff sim`, .noise estimate | 43.5, 84.9 | 49.4, 92.7 | 44.4, 86.3 |
| ota1's own share at its input, 1 MHz (nV/rtHz), int1_noise | 4.2 | 5.4 | 4.0 |
| op-amp bias current (uA), bias_startup | 21.2 | 12.2 | 36.4 |
| tone, -6 dBFS at 488.28 kHz, 4096 decisions: SNDR, SFDR (dB), HD2, HD3 (dBc), `make tone` run of 19:05 to 20:25 with trtol = 20 (the tt record with a breakpoint source), no device noise | 58.7, 66.4, -69.3, -66.0 | 53.1, 60.8, -63.8, -63.5 | |

The noise of int1 is the largest open item. The nulling loop has to settle within 0.3 us of the bias, so its bandwidth is a few MHz, and inside it the noise of its filter resistor and auxiliary stage reaches S1 as ota1's own would. With the auxiliary stage and its capacitor four times their first sizes the band noise at VIN is 85 to 93 uV over the corners, about 62 dB below a -6 dBFS tone, against the 44 uV of the plan's budget (integrator notes). The tone records fall short of the 62 dB and -70 dBc aimed at, at ss_cold by 9 dB with HD2 and HD3 near -64 dBc, and the cause is not found yet. One record of 4096 decisions scatters by about 3 dB with the tone's phase, and at tt the harmonics moved by 5 dB between records that differed only in the simulator's time steps (modulator notes). These are in signoff/pending or in the notes under doc/failures/. The crossings of the supply, temperature and passive corners, the 100 ohm VCM source, the overload recovery and the DC rows under mismatch are in doc/crossings.md.

mod_dc runs at trtol = 10 with a 50 ps largest step, because with the extracted int1 trtol = 20 stopped at VCM (modulator notes). The CI run above took 34.3 minutes on eight cores with nothing else running. It ended with the dewkay configuration failing on one item only, a pending row for the decision margin under which nothing failed any more, and that row was then removed without a further CI run.

![Modulator at tt on a 1.5625 MHz tone](doc/plots/modulator_tone.png)

The plot comes from `make demo` (schematic, tt, run of 2026-12-23 08:58): the 32-bit running mean of the bitstream follows a tone of half of full scale, and both integrator outputs stay within 0.2 V of VCM. The same run read 0.26% FS at +0.25 FS DC and 3.98 mW.

The model rows (SNDR, agreement), the decimator rows and three of the four planted faults are not built yet and stand in signoff/pending. The fourth, a start-up device with its gate on VSS, is caught by bias_startup.

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Magic, Netgen and KLayout (which `signoff` runs for DRC, LVS and extraction), Python 3.11 with the packages in requirements.txt (gdstk draws the layout, and the klayout module draws the kit's PCells), and the sign-off command `signoff`. ngspice, the kit, the layout tools and `signoff` are part of the machine and are not installed by .ci/run, which stops when one of them is missing. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

## Commands

On a fresh machine, from the repository root:

```
python3 -m pip install -r requirements.txt && make demo    # the modulator at tt on a DC input and a short tone
bash .ci/run                                               # the tests exactly as CI runs them
```

`make demo` simulates the top level at tt with a DC input of +0.25 FS and a 1.5625 MHz tone at half of full scale, prints the DC figures and writes build/demo/tone.png with the bitstream and both integrator outputs. `make test` (called by .ci/run) builds the tables and the loop report, runs pytest and then `signoff run` on every configuration in signoff/. `make gds` draws the first integrator into build/gds/int1.gds, and `make layout` also extracts it and writes build/netlist/int1.spice, Magic's extraction with the fingers of each device merged into one instance (doc/layout.md). `make layout-plot` redraws doc/plots/int1_layout.png. `make loop` prints the loop design with each corner's op-amp figures and its check at RC of 0.82, 1.00 and 1.20 of nominal.

Two longer runs are kept outside CI. Their results are in the tables above and in doc/crossings.md:

- `make tone` runs 4096 decisions on a -6 dBFS tone at tt and ss_cold (about an hour of one thread each) and prints SNDR, SFDR, HD2 and HD3.
- `make crossings` runs `signoff run crossings/dewkay_crossings.toml`: the short benches and mod_dc at -0.5 FS at the crossings of supply, temperature and passives, mod_dc with a 100 ohm VCM source, the overload recovery, the DC rows over five mismatch draws and the window and Rfb1 mismatch over 30 draws.

## Documents

- doc/design_review.rst keeps the review of the plan, with each failing case and what covers it.
- doc/failures/ keeps each design failure met so far, with its cause and fix.
- doc/sizing/ holds the generated device and delay tables.
- doc/crossings.md keeps the results of `make crossings`.
