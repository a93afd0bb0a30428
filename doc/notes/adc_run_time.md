# Whole-converter benches: run time

## 1 What was seen

The first adc_dc run at tt (co-simulated logic, nine conversions, 0.92 us) had not finished after the 30-minute time-out of `signoff sim`. A 30 ns piece of the same deck, run alone in ngspice, gave 1930 time points, one every 15 ps on average, and 50 s of CPU. A step histogram showed the step pinned at exactly 20 ps between edges.

The same 30 ns piece of adc_sine (schematic, as every run in this note), with the synthesised logic as kit cells on transistors, took 227 s of CPU. `rusage` showed 80% of the time in device load (about 31 ms an iteration for 10971 equations), so the cost follows the number of PSP devices, most of them in the 46 kit flip-flops. Sixteen conversions at that rate would take about 3.7 CPU-hours.

## 2 Cause

ngspice takes the print step of `.tran` as the largest internal step when no maximum step is given. Both decks had `.tran 20p`, so every quiet stretch between clock edges was still walked in 20 ps steps.

## 3 Fix

Both decks now give `.tran 100p TSTOP 0 250p`, which lets the step grow to 250 ps between edges and leaves the edges to the truncation-error control. The 30 ns piece of adc_dc fell to 825 time points and 28 s of CPU at reltol 1e-4.

adc_sine also sets reltol to 1e-3, the simulator's default, in its own deck. That brought its 30 ns piece to 289 time points and 84 s of CPU, which puts a whole run near one CPU-hour. adc_dc keeps the configuration's reltol of 1e-4. The CPU times of whole runs are in doc/ci_time.rst.
