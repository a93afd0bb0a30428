# SAR logic above its 100 uW share

## 1 What was seen

The synthesised netlist, run on transistors through benches/sar_gates.sp at tt for 43 periods (three conversions, scratch deck, .tran 20p), drew 196 uW from the logic supply. That run includes the wrapper's 40 buffers, 100 fF on UP_P8 and DOWN_P8, 50 fF on CLKC and a comparator input that toggles every cycle, and it ends before READY, so the 10 READY-counter flip-flops are still clocked.

OpenSTA with the typical Liberty and the activity of sar_tb on the netlist gave 354 uW before READY and 261 uW after it, 83% of it in the flip-flops. Scaling the transistor figure by that ratio puts the steady state on transistors near 145 uW. This is an estimate, not a measurement: no transistor run reached READY.

## 2 Cause

25 flip-flops are clocked every cycle: run, the 4-bit count, DONE, SAMPLE and the 18 DAC registers. The DAC registers alone are about 70% of that clock load. They are written twice a conversion, but they are left ungated because a clock gate would add its delay (0.11 to 0.22 ns in the slow Liberty) to the path from the falling edge to the DAC inverters, which has 0.7 ns at ss_cold.

## 3 Fix, not yet applied

Gating the DAC registers in three groups (bits 8 to 6, 5 to 3 and 2 to 0, each enabled in its three decision cycles and in cycle 12) would clock them 4 cycles in 13 and should remove about 80 uW of the OpenSTA figure (about 45 uW on transistors by the same scaling), at the cost of three sg13g2_lgcp_1 and the gate delay in the DAC path. The choice depends on the ss_cold margin of dac_step and adc_dc. The converter's own power row (0.5 mW at tt) keeps its margin either way, since the estimate in the architecture's power table totals 245 uW with 100 uW for the logic.

## 4 Measured in the converter

In the CI run of commit aa269a0, adc_sine at tt (17 conversions, all before READY, so the READY counter was still clocked) measured 0.186 mW for the logic and 0.322 mW for the whole converter, so the logic is above its share while the power row is met. The DAC registers are still ungated, and the item stands in signoff/pending as logic_power.
