# Icarus $isunknown of a concatenation stays stale

## 1 What was seen

The first run of benches/sar_tb.sv on rtl/sar_logic.sv reported `failures = 371`, every one of them the comparator model's message that the DAC bits were unknown at a CLKC rise. The same run checked all 36 codes without a miss, and the printed bits at those instants were known (`000000000 100000000`).

## 2 Cause

Icarus Verilog 13.0 evaluates `$isunknown({UP_P, DOWN_P})` inside an `always` block once and keeps the result. A four-line test in Icarus showed the same: after the operand changed from `x` to `0`, `$isunknown` of the concatenation still returned 1, while `(^{a, b}) === 1'bx` and `$isunknown` of a single vector followed the change.

## 3 Fix

The testbench never calls `$isunknown`. The DAC check uses `(^{UP_P, DOWN_P}) === 1'bx`, and the reset test compares every output bit with `!== 1'b0 && !== 1'b1`. After the change the bench gives `failures = 0` on the RTL and on the synthesised netlist.
