# Drawn first integrator

The first integrator is drawn by `make gds` (layout/int1.py with gdstk) and extracted by `make layout`. The kit's rppd and cap_cmim come from its PCells, one at a time, and every transistor is drawn as finger rows from layout/common.py. The cell is 163 x 276 um.

![int1 layout](plots/int1_layout.png)

The picture comes from `make layout-plot`.

## Floorplan

- ota1 sits at the bottom as one placed group (layout/ota1.py). It reads every size from cells/ota1.spice when it runs, so a resized first stage, nulling path or bias is redrawn without edits, and it stops when a device of the netlist has no place in its row plan. NMOS rows are on the left and PMOS rows on the right, with a wiring channel between them. The two 8 pF capacitors of the nulling path lie over the transistor rows, with their bottom plates on VCM (filter) and VSS (C_NUL).
- The input pair is common centroid, and the mirror, the auxiliary pair and its loads and the nulling pair are interdigitated, each row with a shorted dummy at both ends. The chopper switches are drawn in symmetric rings of four. The output chopper rows have G and NUL as their outer straps, beside the clock runs, to keep the clocks' kick off QA and QB (layout notes).
- The feedback network sits at the top (layout/feedback.py). Rin and the eight Rfb1 units form one array, DUM 3a 0b 2a 1b RIN 1a 2b 0a 3b DUM, so that the two units of every path sit symmetrically about Rin in the middle. With this order each F end lands under its own gate path and the four F wires are alike (12.7 to 13.0 fF).
- Each path's driver gate and VCM return gate sit together above its Rfb1 end, and the four paths are drawn alike. C1 is beside the S1 end of the array with its top plate on S1. The VCM decoupling is below it.
- A channel between the two groups carries VSS, VCM, S1, OUT1 and VDD on Metal3. VSS and VDD run the full width so that the top level can reach them from either side.

## Ports

| port | layer | edge |
|---|---|---|
| D0..D3, W0..W3, WB0..WB3 | Metal4 | top |
| VIN | Metal4 | left, at the feedback network |
| IB, CH, CHB | Metal4 | left, at ota1 |
| VDD, VSS | Metal3 | channel tracks across the full width |
| VCM, S1, OUT1 | Metal4 | channel drops |

## Extracted netlist

Magic extracts the layout with capacitance only and writes one device per drawn finger. layout/merge.py merges the fingers of each device back into one instance with its finger count and summed junction areas and perimeters, which is the form the kit's model and the schematic use. Every wiring capacitor is kept. signoff checks that this netlist matches the schematic, and it is the view that every testbench holding int1 simulates (`extracted` in signoff/dewkay.toml and signoff/int1.toml).

The merge is needed for run time. With one device per finger int1 has 458 transistors, and one mod_dc record at tt took 22.9 minutes of one thread against about 11 on the schematic. The two views also differ in the op-amp's AC figures, because the model of one finger with its own edges is not the model of the same finger inside a device of ng fingers. On a single 36 um device the four one-finger instances drew 8% more gate current at 100 MHz than the same device as ng = 4. The table gives both.

## Results

The op-amp rows and the DC rows are met on the extracted netlist at every corner. int1_offset is not (pending, doc/failures/layout.md). The op-amp rows are ota1's gain with the loop broken at its input (int1_ac); int1_pm is the lesser of that margin and the integrator loop's. The op-amp figures are from cells/ota1.spice as drawn (Cc 0.80 pF, Rc 3.2 um), run on 2026-12-25: schematic by `signoff sim signoff/int1.toml int1_ac --schematic`, extracted (merged view) by `signoff run signoff/int1.toml`, and one device a finger by `signoff sim signoff/int1.toml int1_ac -D view=`. The DC errors on the schematic are those of the CI run of 2026-12-23 21:47 (schematic int1 with estimated wire loads, Rc 2 um and Cc 0.94 pF), and those extracted of the CI run of 2026-12-24 10:00 (Cc 0.94 pF). The noise figures are from `signoff sim signoff/dewkay.toml int1_noise` on the first drawing (extracted) and from the README of that landing (schematic).

| row (limit) | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| int1_dc_gain (at least 40 dB) | schematic | 77.1 | 81.0 | 65.5 |
| | extracted | 77.4 | 81.6 | 65.2 |
| int1_ugb (at least 300 MHz) | schematic | 525 | 319 | 759 |
| | extracted | 550 | 334 | 790 |
| | extracted, a device a finger | 494 | 304 | 705 |
| int1_pm (at least 55 deg) | schematic | 76.4 | 75.9 | 75.4 |
| | extracted | 72.3 | 72.3 | 70.8 |
| | extracted, a device a finger | 68.1 | 68.5 | 66.6 |
| dc_every_corner at -0.5, 0, +0.5 FS (at most 2% FS) | schematic | 0.00, 0.26, 0.26 | 1.30, 0.78, 0.00 | 0.78, 0.52, 0.26 |
| | extracted | 0.52, 0.00, 0.26 | 1.82, 0.78, 0.52 | 1.04, 0.78, 0.26 |
| S1 minus VCM in mod_dc (mV) | schematic | -0.01 to 0.05 | -0.16 to -0.06 | 0.37 to 0.45 |
| | extracted | 0.02 to 0.10 | -0.35 to -0.25 | 0.55 to 0.67 |
| int1_offset, worst of 30 draws at tt (-0.4 to 0.4% FS) | schematic | -0.33 | | |
| | extracted | -0.52 | | |
| int1_noise, 10 kHz to 3.125 MHz at VIN (uV, .noise estimate) | schematic | 84.9 | 92.7 | 86.3 |
| | extracted | 84.8 | 92.4 | 86.0 |

The drawn wiring adds 1986 fF in all (int1.wiring_fF), 110 fF of it on X2 and 182 fF on OUT1, and it cost about 4 deg of phase margin before Rc was lengthened (doc/failures/layout.md).
