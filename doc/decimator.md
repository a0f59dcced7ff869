# Sinc3 decimator

The decimator (rtl/dec_sinc3.sv) filters the combined 400 MHz stream of the four paths with a sinc3 over 64 and gives one 19-bit sample at 6.25 MHz. It runs on DCLK at 100 MHz and takes the four captured bits of a frame at once, so each of its three integrators advances four 400 MHz steps per clock. The result equals the 400 MHz filter decimated by 64, sample for sample.

We do not sum the four bits and then filter by 16. That filter has only single zeros at fs/4 and fs/2 and folds their shaped noise into the band (design review, finding 1).

## Operation

- The frame is registered on the first edge, because the captured bits are stable only 1.25 ns either side of the DCLK edge.
- The integrators take the four steps a += x, b += a, c += b in closed form. With a, b and c the values before the frame and x0 to x3 the bits in time order, the new values are a + (x0 + x1 + x2 + x3), b + 4a + (4x0 + 3x1 + 2x2 + x3) and c + 4b + 10a + (10x0 + 6x1 + 3x2 + x3).
- A four-bit count of valid frames marks every 16th frame. One clock later the third integrator holds the state after decision 64m + 63, and the three combs run on it.
- The sample register and valid change on that edge. Valid is high for one clock in 16.

All arithmetic wraps in 19 bits. The filter gain is 64^3 = 2^18, so an all-ones stream gives 262144 and every output fits in 19 unsigned bits, which makes the wrap-around result exact. Synthesis removes the three integrator bits that reach no output (integ1[18], integ2[17] and integ2[18]).

The synchronous reset clears every register, and the frame register then holds zero. Integrating that zero word leaves the integrators at zero, so they need no enable. Output m is the sinc3 of decisions up to 64m + 63, counted from the first frame after reset.

## Ports

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | DCLK, 100 MHz |
| reset | input | 1 | synchronous, active high |
| bits | input | 4 | captured frame, bits[0] is BIT0, the first decision in time |
| sample | output | 19 | unsigned, 0 to 262144 |
| valid | output | 1 | high for the clock after sample changes, 6.25 MHz |

## Registers

| register | bits | function |
|---|---|---|
| word, word_valid | 4 + 1 | frame register and its valid flag |
| integ1, integ2, integ3 | 3 × 19 | integrators, four steps per clock |
| phase, take | 4 + 1 | frame count and decimation strobe |
| comb0_last, comb1_last, comb2_last | 3 × 19 | comb delays at 6.25 MHz |
| sample, valid | 19 + 1 | output |

## Verification

The reference is dewkay/sinc3.py. It convolves the 0/1 stream with the 190 integer coefficients of the sinc3 over 64 and takes every 64th sample from decision 63. That is the direct form of the filter at 400 MHz, not a copy of the RTL's structure. tests/test_sinc3.py checks the impulse response, full scale for an all-ones stream, half scale for a pattern of density 0.5, that 19-bit wrap-around integrators and combs equal the exact filter at densities 0.02, 0.5 and 0.98, and that 18 bits are not enough for an all-ones stream, and the SNDR measurement on a sine in known noise.

| testbench | command | figure judged |
|---|---|---|
| dec_bench | `python3 -m dewkay.sinc3 bench TONE DC` on two bitstreams of the model | failures |
| dec_reset | `python3 -m dewkay.sinc3 reset` | unknown_outputs |
| dec_flow | `flow/dec/run.sh` | drc_violations, antenna_violations, four slacks |

dec_bench (tb/dec_bench.sv in Icarus) feeds one frame per clock and compares every valid sample with the reference. The bitstreams are read one frame a line, four characters 0/1 in the order BIT0 to BIT3. A record is cut to a whole number of samples (16 frames each). failures is the sum of mismatched or extra samples, missing samples, and one if the SNDR check fails.

The SNDR check takes the tone record after the first eight outputs and measures the bitstream over the band (OSR 64) and the RTL's samples over their whole Nyquist band on the same decisions, both with a Blackman-Harris window and the tone found as the peak. The check fails when the decimated SNDR is more than 1 dB below the bitstream's. Note that the exact sinc3 gives a decimated SNDR above the bitstream's in-band figure, because its droop removes part of the shaped noise near 3.125 MHz, so only the loss is judged.

dec_reset (tb/dec_reset.sv) starts with every register, the reset and the input unknown. It asserts reset for three clocks with the input still unknown, then feeds 400 frames from a fixed-seed LFSR and counts unknown bits on sample and valid at every clock after reset.

tests/faults/dec_comb_short.patch shortens comb1_last to 18 bits, so dec_bench must fail.

## Flow

flow/dec/run.sh runs the stock OpenROAD-flow-scripts of the PDK through routing, in build/dec_flow/orfs or in the signoff run folder, on two threads. It then extracts the routed block with the platform's RCX rules and times it in one OpenROAD session at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. The flow repairs both corners (CORNERS = slow fast) with hold and setup margins of 50 ps and 100 ps.

The SDC (flow/dec/constraint.sdc) gives a 10 ns clock, 0.2 ns setup and 0.05 ns hold uncertainty, and a 5% early and late derate on cell and net delays. The captured bits arrive between 0.75 ns and 9.25 ns after the edge at the port, the margins that the modulator's capture_setup and capture_hold rows hold at every corner (mod_dc measured 1.24 ns and 1.21 ns at tt). Reset comes from a register on DCLK and arrives between 0.75 ns and 5 ns. The outputs have 2 ns of external delay and 10 fF of load. One extraction serves both corners.

Settings taken from the tool notes of the signoff tool:

- CTS_CLUSTER_SIZE of 8 and CTS_BUF_DISTANCE of 100, for the fanout limit of 8 that binds the clock tree too
- tracks at 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 (flow/dec/make_tracks.tcl) and a global routing adjustment of 0.3 (flow/dec/fastroute.tcl)
- fill cells without decap cells

## Results

These figures come from runs of 2026-12-24 on this machine.

| run | figure | value |
|---|---|---|
| dec_bench, ideal loop of dewkay/loop.py (stand-in for the model), 16384 tone frames and 4096 DC frames at x = 0.3 | tone and DC samples checked | 1024 and 256 |
| | mismatches, missing samples | 0, 0 |
| | SNDR of the bitstream in the band | 69.0 dB |
| | SNDR of the decimated samples | 74.3 dB |
| | mean of the DC bitstream and of the decimated DC | 0.650, 0.650 |
| dec_bench with dec_comb_short.patch, same bitstreams | failures | 630 (629 mismatches, SNDR -7.3 dB) |
| dec_reset | unknown output bits, samples seen | 0, 24 |
| dec_flow, inputs at 0.75 ns margins (flow/dec/run.sh run alone) | routed DRC and antenna violations | 0, 0 |
| | setup and hold slack, slow | 0.482 ns, 0.391 ns |
| | setup and hold slack, fast | 0.539 ns, 0.135 ns |
| | cells after synthesis, flip-flops, area | 1816, 141, 23229 µm² |
| | run time on two threads | 2.5 to 3.5 minutes |

The first run of the flow budgeted reset like the captured bits (8.75 ns) and its worst setup path ran from the reset input to the integrators (0.314 ns at the slow corner). The worst path between registers had 2.33 ns of slack at the slow corner. The same tone bitstream through a sum of the four bits and a sinc3 over 16 (the reference in Python, not RTL) gives 41.5 dB by the same measurement, a loss of 27.5 dB that the SNDR check would catch on its own.
