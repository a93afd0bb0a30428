# dac_step: operating point fails on floating top plates

## 1 What was seen

The first dac_step run at ss_hot (1.08 V, 105 C) stopped before the transient with "Transient op failed, timestep too small" after gmin and source stepping had both failed (build/signoff/nevo_latch.sim.dac_step/spec/dac_step/ss_hot/run.log). The same deck had run at tt, ss_cold and ff_hot.

## 2 Cause

The testbench starts in hold, with SAMPLE low. Both top plates then connect only to capacitors, the off switch and the comparator gates, so their DC voltage is set by leakage alone and the operating point is nearly singular.

## 3 Fix

The testbench sets `.ic v(TOPP)={vcm} v(TOPN)={vcm}`, which the first sampling phase overwrites. fe_linearity does the same.
