# read_slang does not keep the port order

## 1 What was seen

After `read_slang rtl/sar_logic.sv`, Yosys wrote the netlist module as `sar_logic(CLK, EN, RST_N, COMP_P, ...)`, with EN ahead of RST_N, while the RTL declares RST_N second. The JSON netlist keeps no order of its own, and the first SPICE subcircuit written from it had the ports in the JSON's order.

## 2 Cause

The order in which the Yosys frontend lists ports is not the declaration order of the SystemVerilog source. A positional SPICE instance of that subcircuit would swap RST_N and EN without any error.

## 3 Fix

tools/sar_spice.py writes the ports in a fixed list, the port order of sar_cosim, and stops with an error if the netlist's port names differ from that list. Testbenches connect the netlist by name, so the Verilog order does no harm there.
