# Preamplifier: output common mode and gain at the ff crossings

## 1 What was seen

preamp_op misses two rows at the crossings of doc/crossings.rst (schematic, the preamp_op runs of `make crossings`, with the output clamps from VDD):

| Case | Tail, uA | Output common mode, V | Gain | Row missed |
|---|---|---|---|---|
| ff, 1.08 V, 105 C | 79.2 | 0.690 | 4.09 | preamp_output_cm, at least 0.73 V |
| ff, 1.32 V, -40 C | 63.4 | 1.013 | 6.17 | preamp_gain, at most 6 |

The other three crossings and the four corners meet all four preamp_op rows. The clamps from VDD conduct a little at balance where the drop is largest, which takes the gain at ff, 1.08 V, 105 C from 4.30 with the earlier clamps across the outputs to 4.09, still within its row (comp_kick_full_scale.md).

## 2 Cause

Both figures follow the drop across one load resistor, VDD less the output common mode, which is half the tail times the rppd load. The constant-gm tail is highest at ff and 105 C, so the drop there is 0.39 V, and at 1.08 V this leaves 0.69 V for the dynamic amplifier's input. The load was sized for 0.35 V of drop at ss_hot.

The gain is the input pair's gm/ID times the same drop. At ff and -40 C the tail still gives a drop of 0.31 V, and the pair's gm/ID is near 20 (gain over drop), against 11 at ff and 105 C, so the gain reaches 6.17. At ss_cold the gm/ID is similar but the drop is only 0.23 V.

## 3 Status

Nothing was changed. The comparator core (preamp.sp among its cells) is being drawn, and the fix belongs there or in the tail's bias. Neither case is kept as a row until the preamplifier meets it.
