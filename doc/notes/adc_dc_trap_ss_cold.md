# adc_dc: timestep too small at ss_cold under trap

## 1 What was seen

With `.option method=trap` and `set xtrtol=7` in its deck, adc_dc at tt (`signoff sim signoff/nevo_latch.toml adc_dc --corner tt`, schematic) gave every code of the old settings in 339 s of user time against 898 s. The same deck at ss_cold stopped at 378 ns with `doAnalyses: TRAN: Timestep too small; time = 3.78122e-07, timestep = 3.125e-22`, and the bench gave no figure.

## 2 Cause

The same ss_cold deck under gear with the truncation tolerance at 7, run alone in ngspice 45, passed the point of the stop and gave the codes of the old settings, so the stop comes from trap and not from the wider truncation tolerance. SG13G2's MOS models often stop with "timestep too small", and gear is what has helped on this kit before.

## 3 Fix

The deck keeps gear and only raises the truncation tolerance back to its default (`set xtrtol=7`, doc/notes/adc_dc_trtol.md).
