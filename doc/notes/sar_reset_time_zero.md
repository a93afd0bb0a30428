# Reset held low from time zero never resets the RTL

## 1 What was seen

In the first testbench RST_N was declared low from time zero. The falling-edge registers of rtl/sar_logic.sv stayed unknown until the first clock edge, and the comparator model saw unknown DAC bits at 3.846 ns, the first rising edge of CLK.

## 2 Cause

An `always_ff @(... or negedge RST_N)` block only runs on an event. A variable initialised to 0 in its declaration gives no negedge, so the asynchronous reset branch never ran before the first clock edge. This is a property of the simulation, not of the flip-flops, but it hides the state that the reset test is meant to check.

## 3 Fix

The testbench starts with RST_N high and asserts it 0.5 ns after each reset test begins, so the reset is a real edge. The reset test then counts outputs that are X or Z (`unknown_outputs`) over four clock periods in reset. The co-simulated and transistor benches are not affected, because both see a real falling edge at the operating point or on the first bridge event.
