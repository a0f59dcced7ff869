# Comparator and reference driver

The comparator is an NMOS-input StrongARM latch followed by inverter buffers, an SR latch and output inverters. The reference driver is a plain inverter between VREFP and VREFN. The notes below cover what failed on the way to the first cut and how it was fixed. Every figure comes from `signoff sim` runs of comp_delay and comp_offset or from scratch runs of the same decks.

## NAND SR latch repeated the previous decision

With the StrongARM outputs driving a NAND SR latch directly, Q never flipped at tt when the input went from -5 mV to +5 mV, so comp_delay found no edge.

- Cause: the input capacitance of a NAND input depends on the latch state, because the series NMOS has its channel formed on one side and a floating source on the other. The two StrongARM outputs were loaded unequally by more than 5 mV worth of imbalance.
- Fix: each StrongARM output drives only a small inverter, and the latch is set and reset by NMOS pull-downs on the inverter outputs.

## Anti-hysteresis of about 2 mV at tt and ff_hot

The second version pulled the latch nodes up with PMOS devices gated by the StrongARM outputs themselves. The nominal comp_offset run at tt gave flip points of -1.37 mV going up and +0.71 mV going down, and ff_hot gave -1.41 and +0.76 mV. The ramp alone can only make the up flip higher than the down flip, by at most 1 mV. At ss_cold both flip points were within 0.05 mV of zero.

- Cause: both StrongARM outputs dip to about 0.6 V before regeneration, which half turns on these PMOS devices. Their gate capacitance then depends on whether their drain sits at VDD or at ground, so the side that held a 1 was loaded more. At ss_cold the PMOS devices stay off, so the effect vanished there.
- Fix: the PMOS pull-ups were removed. The latch is now a pair of cross-coupled inverters with 3u keeper PMOS devices, set and reset only by 4u NMOS pull-downs driven from the buffers. With the final sizes the nominal runs give 0.00 and -0.33 mV at tt, +0.17 and -0.36 mV at ss_cold, and +0.85 and -0.34 mV at ff_hot, all within the 1 mV that the ramp step allows.
- Cost: QB moves one stage later than Q, which added about 70 ps at ss_cold. The wider input pair below won it back.

## Delay at ss_cold close to the limit

The first cut (10u/0.2u input pair, 16u tail) reached 0.77 ns at ss_cold against the 0.8 ns limit.

- Cause: at 1.08 V and -40 C both outputs fall together to about 0.6 V, where the latch PMOS devices are near cut-off and regeneration relies on the NMOS pair alone. A wider latch PMOS (4u) made it slower, because it added load before it could conduct.
- Fix: the input pair was widened to 20u and the tail to 28u, which speeds up the first phase. With the buffered latch the delay is 0.65 ns at ss_cold. A 24u pair would give about 0.07 ns more margin but raises the load on OUT2, which carries four comparators.

## Reference driver above its resistance aim

An 18u NMOS gave 41.8 ohm at ss_cold with 30 uA flowing, above the 30 to 40 ohm aim. At 20u it is 35.8 ohm, and the 72u PMOS gives 34.8 ohm.
