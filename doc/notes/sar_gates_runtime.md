# Synthesised logic on transistors is slow in ngspice

## 1 What was seen

A scratch deck that clocks sar_gates alone at tt, with the comparator inputs from sources, took 2171 s on one core for 43 periods with .tran 20p (19569 time points), about 50 s a period. With .tran 100p the same deck took 572 s for 16 periods (3500 time points), about 36 s a period, and gave the same edges to within 1 ps. The co-simulated wrapper sar_cosim in the same deck at .tran 20p took 189 s for 43 periods, about 4.4 s a period.

The same deck at ss_cold, over eight periods, had not finished after 2232 s on one core and was stopped. The reason (slow convergence at -40 C or rejected steps) was not found.

## 2 Cause

The netlist has 160 kit cells (2166 transistors) and the wrapper 35 more (140 transistors), against 202 transistors in sar_cosim, and the time step averages about 35 ps even with a 100 ps maximum, because the clock edges set it. The cost grows with the number of devices, so the logic alone is about eleven times the co-simulated wrapper.

## 3 Consequence

adc_sine converts 16 samples, about 210 periods. At 36 to 50 s a period the synthesised logic alone needs roughly 2 to 3 CPU hours at tt, before the array, the comparator and the switches are added. That is well beyond the 20 CPU minutes that the CI table of the architecture gives adc_sine and beyond the 60 minutes that its bench allows. No fix has been applied. The options are fewer conversions in adc_sine, a run outside CI recorded as a make target, or a smaller netlist.

## 4 Outcome

adc_sine keeps its 16 conversions. With the step bounded at 250 ps and reltol at the simulator's default of 1e-3 in its deck (doc/notes/adc_run_time.md), one whole adc_sine run at tt took 67 CPU-minutes, and its time-out is 100 minutes. The ss_cold behaviour of the kit-cell logic was not examined further, because adc_sine runs at tt alone.

Later, adc_sine was cut to eight conversions, of which seven are kept (3 cycles in 7 samples, 4.29 MHz). One run at tt then took 1258 s of user time (doc/ci_time.rst), and its time-out is 40 minutes.
