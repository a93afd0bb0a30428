# One clock inverter for every falling-edge register

## 1 What was seen

The first synthesis of rtl/sar_logic.sv, with the falling-edge registers written as `negedge CLK`, gave 27 sg13g2_inv_1 cells, 19 of them on CLK, each clocking a single sg13g2_dfrbpq_1. The kit has rising-edge flip-flops only, and dfflibmap places an inverter in front of every falling-edge register. That is 19 inverters switching at 130 MHz, an estimated 25 uW (19 times about 7 fF at 1.2 V and 130 MHz) of the 100 uW that the logic is allowed, and 19 separate clock arrival times at the DAC registers.

## 2 Fix

The RTL instantiates one sg13g2_inv_4 (`clock_invert`) and clocks every falling-edge register on the rising edge of its output. The same synthesis then has five sg13g2_inv_1 cells and none of them on CLK. The gated LSB register keeps its own inverter behind its clock gate.
