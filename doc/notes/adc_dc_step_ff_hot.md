# adc_dc: timestep too small at ff_hot

## 1 What was seen

Once the dynamic amplifier's tail was cut with its cascodes and the preamplifier's clamps moved to VDD (comp_kick_full_scale.md), adc_dc at ff_hot stopped at 13.85 ns with `doAnalyses: TRAN: Timestep too small; time = 1.385e-08, timestep = 3.125e-22: cause unrecorded`, and the bench gave no figure (`signoff sim signoff/nevo_latch.toml adc_dc --corner ff_hot`, extracted core). The other three corners converted every held input.

## 2 Cause

At 13.85 ns SAMPLE has just risen and both bootstrap switches are switching their delay chains (SD from 0.45 to 0.69 V between the last two accepted points). Nothing in the comparator moves then. The same deck, stopped at 14 ns and written out with every node, ran past the point with a print step of 10 ps in place of 100 ps, and with a print step of 50 ps it stopped at ss_cold at 32 ns instead. The stop follows the sequence of time points that ngspice happens to take, which the changed comparator moved, and not a fault of the circuit.

## 3 Fix

The deck bounds the step at 200 ps instead of 250 ps. All four corners then converted every held input, with the codes of the 250 ps bound at tt, ss_cold and ss_hot, in about 9% more time (255 s against 234 s of wall time at tt, each run sharing the machine with others).
