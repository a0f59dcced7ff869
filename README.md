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
| VIN | input | signal, VCM +/- FS, from at most 50 ohm (source resistance adds to Rin, 10 kohm, and lowers the gain; the ss_cold DC row at -0.5 FS fails from 100 ohm) |
| CLK | input | 400 MHz clock |
| BIT0..BIT3 | output | latched decision of path k, valid during window k |
| WORD0..WORD3 | output | the four decisions of one frame, captured in the middle of each window, stable about the rising DCLK edge |
| DCLK | output | 100 MHz phase P0, the decimator's clock |

## Status

| block | file | schematic or source | drawn | DRC | LVS | extracted | rows |
|---|---|---|---|---|---|---|---|
| bias | cells/bias.spice | yes | no | | | | bias_startup met |
| ota1 with offset nulling | cells/ota1.spice | yes | inside int1 | inside int1 | inside int1 | inside int1 | int1_offset and int1_offset_hot pending |
| int1 | cells/int1.spice, layout/int1.py | yes | yes | zero errors | match | capacitance | int1_dc_gain, int1_ugb, int1_pm met |
| ota2, int2 | cells/ota2.spice, cells/int2.spice | yes | no | | | | int2_pm, int2_loop_pm, int2_headroom met |
| comparator | cells/comparator.spice | yes | no | | | | comp_delay, comp_offset_sigma met |
| reference driver | cells/refdrv.spice | yes | no | | | | through mod_dc |
| window and counter flip-flop | cells/dff.spice | yes | no | | | | through clkgen_windows and mod_dc |
| capture and divider flip-flop | cells/dff_light.spice | yes | no | | | | through clkgen_windows and mod_dc |
| clock generator | cells/clkgen.spice | yes | no | | | | window_spread, comparator_lead, chopper rows met; window_charge_balance pending |
| modulator with capture flip-flops | cells/dewkay.spice | yes | no | | | int1 only | DC rows, power, capture rows met; decision_margin pending at ss_cold |
| sinc3 decimator | rtl/dec_sinc3.sv | RTL | through the stock flow | zero routing DRC | | | dec_bench, dec_reset, dec_flow rows |
| behavioural model | dewkay/model.py | Python | | | | | model_sndr pending at tt and ss_cold; model_agreement met |

## Results

Every row of the specification and of our own, at each corner with its source, is in the datasheet (doc/datasheet.md), from the CI run of 2026-12-25 15:57 (`bash .ci/run` on a clean clone with an empty HOME, 72.2 minutes on eight cores). int1 is its extracted layout (capacitance only, doc/layout.md) in every testbench that holds it, every other block is its schematic netlist with junction areas and estimated wire loads, and the model rows come from the behavioural model on block figures of the same corner and mismatch draw. The main figures of that run:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DC error at -0.5, 0, +0.5 FS (% FS), mod_dc | at most 2 | 0.26, 0.26, 0.26 | 1.82, 1.04, 0.52 | 1.30, 0.52, 0.52 | met |
| DC error at typical (% FS), mod_dc | at most 1 | 0.26 worst | | | met |
| power (mW), mod_dc | at most 6 | 4.03 to 4.10 | | | met (row at tt) |
| int1 op-amp DC gain (dB), unity gain (MHz), phase margin (deg), int1_ac with the loop broken at ota1's input, extracted | 40, 300, 55 | 77.4, 550, 72.3 | 81.6, 334, 72.3 | 65.2, 790, 70.8 | met |
| comparator decision at 5 mV (ns), comp_delay | at most 0.8 | | 0.672 | | met (row at ss_cold) |
| model SNDR, -6 dBFS near 500 kHz, five draws (dB), model | at least 58 | 57.3 to 59.3 | 54.4 to 57.6 | 58.5 to 59.3 | missed at tt and ss_cold, pending |
| model against transistors at five DC levels (% FS), mod_dc | at most 1.5 | 0.26 to 0.78 | | | met |
| decimator against the exact sinc3, failures, dec_bench | 0 | 0 | | | met |
| decimator flow: DRC, antenna, setup and hold slack slow and fast (ns), dec_flow | 0, 0, at least 0 | 0, 0, 0.482, 0.391, 0.539, 0.135 | | | met |
| captured word errors and margins about DCLK (ns), mod_dc, own rows | 0, at least 0.75 | 0, 1.31, 1.12 | 0, 1.35, 1.02 | 0, 1.30, 1.15 | met |
| latest decision before its window (ns), mod_dc, own row | at least 0 | 0.81 | -0.336 | 0.99 | missed at ss_cold, pending |

The drawn int1 is 45067 um2 (int1.area_um2) with 1986 fF of wiring (int1.wiring_fF). The DC rows count 768 bits, so one bit is 0.26% FS. int1_offset, int1_offset_hot, window_charge_balance, decision_margin, model_sndr, the noise of int1, the path weight mismatch, the simulator's stops at VCM at loose tolerances, signoff's netlist label, the CI time and the model's comparison with the transistor tone records stand in signoff/pending with their figures, and the notes under doc/failures/ keep what was tried.

The decimator (doc/decimator.md) passes its bench, reset test and flow. The model (doc/datasheet.md, Behavioural model) misses 58 dB at ss_cold over mismatch and in one draw at tt, because the charge widths and Rfb1 of the four paths differ by more than the plan allowed. The tone records of the schematic loop (`make tone`, no device noise, 20 ps largest step) gave 56.2 dB at tt and 54.5 dB at ss_cold (run of 2026-12-24 18:55, with the capture flip-flops), against 58.6 and 53.1 dB before the capture flip-flops (runs of 2026-12-23). The model reads 6 to 8 dB more on the same tone, mostly because it leaves out the fast nulling loop (doc/datasheet.md, Model against the transistor tone records).

Four planted faults are caught in CI: a start-up device with its gate on VSS (bias_startup), the S1 strap left off one Rfb1 unit (LVS of int1), ota2's Miller capacitor at a tenth of its area (model_ota2_fit) and one comb register of the decimator a bit short (dec_bench).

![Decisions and integrator outputs at tt](doc/plots/bitstream.png)

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, Magic, Netgen and KLayout (which `signoff` runs for DRC, LVS and extraction), Icarus Verilog 13 (the decimator's testbenches), Yosys and OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (the decimator's flow), Python 3.11 with the packages in requirements.txt (gdstk draws the layout, and the klayout module draws the kit's PCells), and the sign-off command `signoff`. The simulators, the kit, the layout and flow tools and `signoff` are part of the machine and are not installed by .ci/run, which stops when one of them is missing. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends SIGNOFF OPEN.

## Commands

On a fresh machine, from the repository root:

```
python3 -m pip install -r requirements.txt && make demo    # the modulator at tt on a DC input and a short tone
bash .ci/run                                               # the tests exactly as CI runs them
```

`make demo` simulates the top level at tt with a DC input of +0.25 FS and a 1.5625 MHz tone at half of full scale, prints the DC figures and writes build/demo/tone.png with the bitstream and both integrator outputs. `make test` (called by .ci/run) builds the tables and the loop report, runs pytest and then `signoff run` on every configuration in signoff/. `make gds` draws the first integrator into build/gds/int1.gds, and `make layout` also extracts it and writes build/netlist/int1.spice, Magic's extraction with the fingers of each device merged into one instance (doc/layout.md). `make layout-plot` redraws doc/plots/int1_layout.png. `make loop` prints the loop design with each corner's op-amp figures and its check at RC of 0.82, 1.00 and 1.20 of nominal.

`make datasheet-plots RUN="..."` redraws the datasheet's plots from the last signoff run of signoff/dewkay.toml and an int1_ac run, and `python3 -m dewkay.datasheet VALUES --run "..."` writes the datasheet's rows table from that run's spec/values.csv. `make model-dc-sweep` prints the model's DC transfer at typical over a fine sweep. `make ci-time RUN="build/signoff/dewkay build/signoff/int1"` prints, from the folders of signoff runs, the minutes of one thread that each testbench took (from the first to the last file of each run folder) and each run's wall time.

Two longer runs are kept outside CI. Their results are in the tables above and in doc/crossings.md:

- `make tone` runs 4096 decisions on a -6 dBFS tone at tt and ss_cold (about two hours of one thread each) and prints SNDR, SFDR, HD2 and HD3. `make tone-compare` then runs the model on the same tone over ten tone phases with the block figures of the schematic at both corners.
- `make int1-crossings` draws and extracts int1 and runs `signoff run crossings/int1_crossings.toml`: int1_ac at the twelve crossings of tt, ss and ff with the supply and temperature ends, and at two with the passives swapped, on the extracted int1 (seconds).
- `make crossings` runs `signoff run crossings/dewkay_crossings.toml`: the short benches and mod_dc at -0.5 FS at the crossings of supply, temperature and passives, mod_dc with a 100 ohm VCM source, the overload recovery, the DC rows over five mismatch draws and the window and Rfb1 mismatch over 30 draws.

## Documents

- doc/datasheet.md is the datasheet: every row at each corner with its source, the changes from the published design, the model and the main plots.
- doc/decimator.md describes the sinc3 decimator, its testbenches and its flow.
- doc/design_review.rst keeps the review of the plan, with each failing case and what covers it.
- doc/failures/ keeps each design failure met so far, with its cause and fix.
- doc/sizing/ holds the generated device and delay tables.
- doc/crossings.md keeps the results of `make crossings` and `make int1-crossings`.
