# Comparator memory at the major carries

## 1 What was seen

adc_dc converted eight held inputs over the range, none of them on a major carry, and met conversion_inl at every corner (0.867 LSB at worst, ff_hot). It now also converts the six codes around each b8 and b7 carry (253 to 258, 381 to 386, 637 to 642 and 765 to 770), placed by the run on the line through its own end points, and a repeat of its lowest level. On the core before the fix (extracted, the cells of commit ddc7ede with the bench of commit 7e1ead2, `signoff sim signoff/nevo_latch.toml adc_dc`; tt and ss_cold from an earlier form of the bench with conversion 9 at mid-scale and the same carry conversions) it gave:

| Case | Largest deviation from the endpoint line, LSB | Carry codes that no conversion gave |
|---|---|---|
| tt | 1.00 | 256, 383, 640, 767 |
| ss_cold | 1.00 | 256, 383, 640, 767 |
| ss_hot | 3.00 | 256 to 258, 382, 383, 640, 641, 765 to 767 |
| ff_hot | no figure: the run stopped with "timestep too small" at 2.114 us, 2 ns after SAMPLE rises | |
| ff, 1.08 V, 105 C | 3.00 | 256 to 258, 383, 640, 641, 765 to 767 |

The limit is 2 LSB. Every miss lies on the side of the carry that the decision before it chose: after b9 decides high, inputs just below the 767/768 carry read 768, and after it decides low, inputs just above the 255/256 carry read 255.

## 2 Cause

The dynamic amplifier's pair drains XN and XP had no reset. While CLKC is low the cascodes recharge them from LP and LN only up to about VDD less a threshold, where the cascodes turn off, and then they float. The imbalance that a decision leaves on them is still there when the next decision starts. A scratch comparator deck that decides +-0.39 V, steps the input to a small residue 0.5 ns after CLKC falls and bisects the next decision's threshold (schematic cells, 9 steps from +-16 mV) gave:

| Corner | XN - XP at the next CLKC rise after +0.39 V, mV | Threshold after +0.39 V, mV | Threshold after -0.39 V, mV |
|---|---|---|---|
| tt | -87 | -1.91 | +1.91 |
| ss_cold | -48 | -0.66 | +0.66 |
| ss_hot | -238 | -6.66 | +6.66 |
| ff_hot | -77 | -3.22 | +3.22 |
| ff, 1.08 V, 105 C | -80 | -3.41 | +3.41 |

The preamplifier's differential output was within 0.3 mV of its final value at the same instant, which is under 0.06 mV at its input, so nearly all of the shift comes from XN and XP. The imbalance is largest at ss_hot, which is why that corner misses by as much as ff, 1.08 V, 105 C.

## 3 Fix

Two ways to give XN and XP the same start were tried in copies of the schematic cells, each with one PMOS gated by CLKC:

| Cells | Threshold shift, mV, every corner | kick_mv, tt / ss_cold / ss_hot / ff_hot | tdec_ns at ss_cold |
|---|---|---|---|
| before | 1.31 to 13.3 | 0.239 / 0.176 / 0.169 / 0.309 | 0.955 |
| XN and XP each reset to VDD, 0.3 um by 0.13 um | at most 0.06 | 0.285 / 0.248 / 0.213 / 0.356 | 0.929 |
| XN shorted to XP, 0.5 um by 0.13 um | at most 0.06 | 0.235 / 0.169 / 0.192 / 0.311 | 0.963 |

The shift of 0.06 mV is one bisection step. A reset to VDD lifts XN and XP by about a threshold voltage before every decision, and the pair hands that larger swing back to the preamplifier outputs, which raised the kickback by 15 to 40%. The short between them keeps their swing and the kickback as they were, so the kept cells have the equaliser XM11 (cells/dynamp.sp), drawn on the axis between the cascodes in a well of its own (layout/comp_core.py, 68 devices).

On the extracted core the same deck gives a threshold shift of 0.31 mV at ss_cold and at most 0.06 mV at tt, ss_hot and ff_hot. At ss_cold XN and XP sit lowest, at 0.58 V, so the equaliser's gate drive is smallest, and it takes a 112 mV imbalance to 7 mV by the next decision (-0.25 mV on the schematic).

## 4 Result

The table below gives adc_dc on the kept core (extracted) in the `.ci/run` of commit 90bfd59. At ff, 1.08 V, 105 C the row conversion_inl_ff_low runs the bench in four parts, each with the end points and the six codes around one carry, and part 0 also with the fixed levels between the end points. That row's figures are from the `.ci/run` of commit 80eed1c, whose other adc_dc figures equal those of 90bfd59.

| Case | Largest deviation at the carries, LSB | Largest deviation over all inputs, LSB | Carry codes that no conversion gave |
|---|---|---|---|
| tt | 0.000 | 0.392 | none |
| ss_cold | 0.001 | 0.419 | none |
| ss_hot | 0.001 | 0.419 | none |
| ff_hot | 0.001 | 0.384 | none |
| ff, 1.08 V, 105 C, part 0 | 0.001 | 0.384 | none |
| ff, 1.08 V, 105 C, parts 1 to 3 | 0.001 | 0.001 | none |

Every carry input gave its own code, and the largest deviations come from the eight fixed levels. The ff_hot run went through: during sampling XN and XP, now tied, rise to 1.26 V at ff_hot, below VDD, where XP alone had floated up to 1.68 V (schematic, the scratch deck).

In the same run kickback is 0.224, 0.271, 0.209 and 0.271 mV and decision time at 1 mV 0.617, 1.202, 1.058 and 0.448 ns (tt, ss_cold, ss_hot, ff_hot), against 0.241, 0.261, 0.233, 0.284 mV and 0.616, 1.246, 1.060, 0.439 ns in the `.ci/run` of commit 540be03 before the fix. The offset sigma is 2.56 and 3.69 mV at ss_cold and ss_hot (2.22 and 3.07 mV before, limit 4 mV); most of the change is the new device's effect on the order in which the devices draw their mismatch (doc/comp_core_extracted.rst, section 3). At the crossings of doc/crossings.rst the largest kickback is 0.327 mV, at ff, 1.32 V, -40 C.
