# dac_step: slow tail after the b9 step at ff_hot

## 1 What was seen

dac_step at ff_hot (1.32 V, 105 C) printed resid_lsb = 0.263 against the 0.25 LSB row, from the b9 step (-0.263 LSB at 2.6 ns). The b8 step left -0.003 LSB. The same bench gave 0.044 LSB at tt, 0.039 at ss_cold and 0.199 at ss_hot. These are schematic simulations with the preamplifier of that time (28u/0.5u input pair, no output clamp).

The differential top-plate voltage undershoots by 1.6 LSB about 0.5 ns after the step and then recovers with a time constant near 1 ns. The recovery follows the preamplifier's common source, which steps from 0.40 to 0.48 V with the step and then settles to 0.45 V over about 2 ns.

## 2 Cause

After the b9 step the top plates sit at 0.45 and 0.85 V, so one device of the preamplifier's input pair carries the whole tail. While its source settles, its gate-source capacitance (28u/0.5u) moves charge onto its top plate only, which shows as a differential error. The arrays alone settle well within the budget: one side with the same drivers, a 100 ps step and the 10 ohm references, but no comparator, leaves 0.0003 LSB at 2.6 ns at ff_hot and the step time constant of the arrays is about 0.15 ns at ss_cold.

## 3 Status

Nothing was changed in the arrays for this. The preamplifier was later changed (24u/0.5u input pair and diode clamps across its outputs), and with that version dac_step prints 0.023 LSB at tt, 0.030 at ss_cold, 0.015 at ss_hot and 0.038 at ff_hot. With the clamps from VDD of comp_kick_full_scale.md it prints 0.017 LSB at tt, 0.025 at ss_cold, 0.008 at ss_hot and 0.014 at ff_hot (CI run of commit 540be03). The residue after the largest step therefore depends on the comparator's input, and dac_step must be run again whenever the preamplifier changes.
