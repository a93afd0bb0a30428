# adc_dc: truncation tolerance lowered by the co-simulation

## 1 What was seen

The first 40 ns of adc_dc at tt (schematic, run alone in ngspice 45 with `rusage all`, gear and Sparse as the configuration sets them) took 1868 time points, 489 of them rejected, and 36 s of CPU. The log of every adc_dc run holds the line `Reducing trtol to 1 for xspice 'A' devices`, and `option` in the same run printed trtol = 1.

## 2 Cause

ngspice lowers the truncation-error tolerance trtol from its default of 7 to 1 for the whole circuit as soon as it holds an XSPICE device. adc_dc reaches the SAR logic through the d_cosim instance and its bridges, so every analog node of the converter was held to a truncation error seven times tighter than in adc_sine, whose logic is kit cells. The co-simulated logic has no analog state of its own, so the tighter control bought nothing there.

## 3 Fix

The deck sets `set xtrtol=7` in its control section, which keeps trtol at 7 (the log then says `Override trtol to 7 for xspice 'A' devices`), and keeps the configuration's gear. Whole runs at tt and at ss_cold converted every held input to the same code as under the old settings, in 52% (tt) and 39% (ss_cold) less user time (doc/ci_time.rst). trap was tried as well and stopped at ss_cold (doc/notes/adc_dc_trap_ss_cold.md).
