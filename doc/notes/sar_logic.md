# SAR logic

## 1 Design

sar_logic (rtl/sar_logic.sv) runs the thirteen-cycle conversion from CLK. A 4-bit count, clocked on the rising edge, holds the number of the current cycle in Gray code, so one of its bits changes a cycle (two from 12 to 0) and every decode of it compares the code with a constant. The RTL keeps Yosys from recoding it as a one-hot state machine of 13 registers (`fsm_encoding` none). The count idles at 12 while EN is low, so the cycle in which the registered EN (`run`) rises acts as a cycle 12. SAMPLE then rises at that cycle's falling edge and the first conversion gets the same two-period sampling window as every later one. Cycle 0 begins at the second rising edge of CLK after EN rises.

SAMPLE and the DAC bits are registered on the falling edge. The kit has rising-edge flip-flops only, so one inverter (`clock_invert`) inverts CLK for the SAMPLE register and the three DAC-bit clock gates. UP_P and DOWN_P leave straight from their flip-flops, so the DAC moves one gate delay and one clock-to-output after the falling edge. b0 is not registered on its own: DOUT takes it from COMP_P at the start of cycle 12, while the SR latch still holds the decision of cycle 11.

The block has no clock tree. Two kit cells instantiated in the RTL hang on the CLK port, and each keeps within the Liberty's fanout limit of 8. They are listed in the table below.

| Driver | Cell | Loads |
|---|---|---|
| clock_root | sg13g2_buf_2 | run, cycle (4), DONE, clkc_gate, result_gate |
| clock_invert | sg13g2_inv_2 | SAMPLE, the three DAC-bit gates |

Five sg13g2_lgcp_1 clock gates are instantiated in the RTL. A gate on CLK latches its enable while CLK is low, so an enable decoded from the count of cycle n opens it for cycle n + 1. A gate on the inverted clock latches while CLK is high, so the count of cycle n opens the falling edge of cycle n. The gates are listed in the table below.

| Gate | Output | Open for | Clocks |
|---|---|---|---|
| clkc_gate | CLKC | cycles 2 to 11 | comparator |
| dac_group[2].gate | dac_clock[2] | falling edges of cycles 2 to 4, and 12 while a bit of the group is set | bits 8 to 6 |
| dac_group[1].gate | dac_clock[1] | falling edges of cycles 5 to 7, and 12 while a bit of the group is set | bits 5 to 3 |
| dac_group[0].gate | dac_clock[0] | falling edges of cycles 8 to 10, and 12 while a bit of the group is set | bits 2 to 0 |
| result_gate | result_clock | cycle 12, and while the READY counter clears after EN falls | DOUT, READY counter and READY |

The cycle-12 term of each DAC gate is not qualified by run. After EN falls the count reaches 12 one cycle later with run already low, and that edge must still return every bit to its VCM state. The term needs a bit of the gate's own group away from its VCM state instead, so once the bits have returned no DAC register is clocked for as long as EN stays low (sar_idle_dac_clock.md).

EN is registered at the rising edge of CLK. The cycle in which it falls ends as in a conversion: the edge that registers EN low still raises CLKC for a cycle 2 to 11, and DONE for cycle 12 with its DOUT. From that edge on SAMPLE, CLKC and DONE stay low, and the bits return at the next falling edge in a cycle 12.

COMP_N is not used by the logic. A decision with COMP_P high sets DOWN_P of that bit and clears UP_P, and COMP_P low sets UP_P.

## 2 Ports

The ports are those of the architecture, in the order below, which both SPICE wrappers keep with vectors written MSB first (UP_P8 to UP_P0).

| Port | Direction | Function |
|---|---|---|
| CLK | in | 130 MHz clock |
| RST_N | in | asynchronous reset, active low |
| EN | in | enable, registered on the rising edge |
| COMP_P, COMP_N | in | comparator decision from the SR latch |
| SAMPLE, SAMPLE_B | out | sampling switch control and its complement |
| CLKC | out | comparator clock, CLK gated to cycles 2 to 11 |
| UP_P[8:0], DOWN_P[8:0] | out | DAC bits of the P side, both 0 in the VCM state |
| DOUT[9:0] | out | offset-binary result, updated in cycle 12 |
| DONE | out | high for cycle 12 |
| READY | out | high with DONE of the 25th conversion, 325 cycles after the edge that registers EN high |

## 3 Registers

The logic holds 41 flip-flops, listed in the following table. The 34 behind clock gates are clocked four times a conversion (the DAC bits) or once.

| Register | Bits | Clock | Reset value |
|---|---|---|---|
| run | 1 | clock_root rising (CLK rising) | 0 |
| cycle | 4 | clock_root rising (CLK rising) | 12 |
| DONE | 1 | clock_root rising (CLK rising) | 0 |
| SAMPLE | 1 | clock_invert rising (CLK falling) | 0 |
| UP_P, DOWN_P | 18 | dac_clock[0..2] rising (CLK falling) | 0 |
| DOUT | 10 | result_clock rising | 0 |
| warmup | 5 | result_clock rising | 0 |
| READY | 1 | result_clock rising | 0 |

Reset release is not synchronised. Only `run` samples EN, and every other register waits for `run`, so a release close to a clock edge can only delay the first conversion by one cycle.

## 4 Co-simulation wrapper

benches/sar_cosim.sp defines `sar_cosim` around a d_cosim instance that runs $ROOT/build/cosim/sar_logic.vvp in Icarus (simulation="ivlng"). The Icarus shim takes the top module's inputs and then its outputs in declaration order, each vector MSB first, so the digital lists of the instance follow the port list of Section 2. The object is compiled with `-s sar_logic`, because the kit's Verilog file would otherwise add every kit cell as a further top module.

The bridges and drivers are set as follows.

| Part | Setting |
|---|---|
| adc_bridge on CLK, RST_N, EN, COMP_P, COMP_N | threshold 0.5 vdd, delay 1 ps |
| d_cosim | delay 150 ps, standing for the flip-flop clock-to-output time at tt |
| dac_bridge | 0 to vdd, 50 ps edges |
| output drivers | sg13g2_buf_1 on SAMPLE, SAMPLE_B and each UP_P and DOWN_P, sg13g2_buf_4 on CLKC; DOUT, DONE and READY straight from the dac_bridge, since they load nothing in the benches and the wrapper's supply is ideal |
| comparator load | one sg13g2_dfrbp_1 D input on each of COMP_P and COMP_N, clocked from inverted CLK |

## 5 Synthesised netlist

tools/synth_sar.tcl reads the RTL with read_slang and maps it onto sg13g2_stdcell with the typical Liberty (1.2 V, 25 C), keeping delay, hold, scan and tristate cells out. tools/sar_spice.py writes the JSON netlist as one SPICE subcircuit `sar_logic` with the kit's pin order and VDD and VSS as its last ports. The netlist needs no tie cells. Its cells are listed in the table below.

| Cells | Count |
|---|---|
| sg13g2_dfrbpq_1 | 41 |
| sg13g2_lgcp_1 | 5 |
| sg13g2_inv_2 (clock_invert) | 1 |
| sg13g2_buf_2 (clock_root) | 1 |
| combinational cells | 110 |
| total, area 3416 um2 | 158 |

benches/sar_gates.sp defines `sar_gates` with the ports of sar_cosim. It places an sg13g2_buf_1 on every output (sg13g2_buf_4 on CLKC) and an sg13g2_buf_2 on each of COMP_P and COMP_N, because COMP_P fans out to nineteen decision registers.

Both outputs are built from the project root with a clean build/ as follows.

```
mkdir -p build/cosim
iverilog -g2012 -o build/cosim/sar_logic.vvp -s sar_logic rtl/sar_logic.sv \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
    $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
yosys -q -c tools/synth_sar.tcl
python3 tools/sar_spice.py build/synth/sar_logic.json build/synth/sar_logic.sp
```

The routed block is written the same way. make build runs the OpenROAD flow (flow/run.sh) into build/sar_flow, and tools/routed_spice.py turns its 6_final.v and 6_final.spef into one subcircuit `sar_logic_routed` in build/routed/, with the ports of sar_cosim and each net's total SPEF capacitance as one capacitor to VSS. Cells whose kit subcircuit holds no devices (the fill cells) are left out, and every other cell, physical-only or not (decap, antenna diode), keeps its devices. The tool stops on a cell that is not in the kit, an input pin left open, a constant on a pin, a SPEF net that is not in the netlist, a net of two or more pins without a D_NET, or any line it cannot read. benches/sar_routed.sp defines `sar_routed`, the twin of sar_gates around the routed block, which adc_power and logic_idle use.

Icarus prints "sorry: ifnone with an edge-sensitive path" for the kit's specify blocks. The kit models carry zero delays, and these lines do not change the result.

## 6 Verification

benches/sar_tb.sv drives sar_logic from an ideal comparator. The held input is taken when SAMPLE falls, and at each CLKC rise the model compares it with the DAC shift of the present UP_P and DOWN_P. Each phase of every cycle is checked against the expected SAMPLE, SAMPLE_B, CLKC, DONE, READY and DAC bits, DOUT against floor(Vdiff / LSB) + 512 clipped to 0 to 1023, and the counts of CLKC and SAMPLE pulses against the conversions done. The bench also drops EN with READY high and checks the idle state, restarts and checks that READY waits again, drops EN in each of the thirteen cycles for good and for one period while counting the CLKC, SAMPLE, DONE and idle DAC clock edges (sar_tb_stop_cycles.md), and asserts reset from power-up and in the middle of a conversion. tests/test_sar_logic.py runs it on the RTL and, when built, on the synthesised netlist, and runs it on eleven RTL copies with a planted slip each, every one of which the bench must catch. The results are given in the following table.

| Run | failures | unknown_outputs | codes checked |
|---|---|---|---|
| RTL | 0 | 0 | 70 |
| synthesised netlist, kit Verilog models | 0 | 0 | 70 |

The inputs include both ends (plus and minus 700 LSB), mid-scale (plus and minus 0.5 LSB) and the edges of the MSB and of the range, each at least 0.1 LSB from a code edge.

## 7 Scratch runs in ngspice

The runs in this section were made on the logic before its DAC-bit registers were gated, when sar_cosim still had a kit buffer on every output. sar_logic_power.md gives the gated logic's power, and dac_step now measures the falling edge to the bit lines through the gate at every corner.

Both wrappers were run at tt in scratch decks outside signoff, with CLK at 130 MHz through 50 ohm with 100 ps edges, EN high, RST_N released at 0.75 periods, COMP_P and COMP_N from complementary 65 MHz sources through 50 ohm, 100 fF on UP_P8 and DOWN_P8 and 50 fF on CLKC. That pattern makes every even cycle a P decision, so the codes alternate between 682 and 341. The results are given in the following table, with times in periods from the start of the run unless marked.

| Quantity | sar_cosim | sar_gates |
|---|---|---|
| SAMPLE high | 1.536 to 3.536, 14.536 to 16.536 | 1.549 to 3.548, 14.549 to 16.548 |
| CLKC pulses in three conversions | 30, first at 4.04, tenth falling at 13.54 | 30, first at 4.03, tenth falling at 13.53 |
| DONE high | 14.04 to 15.04 | 14.04 to 15.03 |
| codes of conversions 0, 1, 2 | 682, 341, 682 | 682, 341, 682 |
| CLK falling to an unloaded UP_P or DOWN_P port | 227 ps | 316 to 323 ps |
| CLK falling to DOWN_P8 with 100 fF | 508 ps | 603 ps |
| CLK rising to CLKC with 50 fF | 286 ps | 207 ps |
| UP_P and DOWN_P of one bit both high | never | never |
| logic supply, 2 to 41 periods | 28 uW (wrapper cells only) | 196 uW |

The sar_gates run covers only three conversions, before READY, so the READY counter is still clocked in it. sar_logic_power.md gives an estimate of the steady state. A run of sar_gates at ss_cold over eight periods had not finished after 2232 s on one core and was stopped, so the falling-edge to DAC delay at ss_cold has not been measured on transistors. The slow Liberty (1.08 V, 125 C) gives about 0.24 ns for sg13g2_dfrbpq_1 at light load and 0.24 to 0.36 ns for sg13g2_buf_1 into 39 to 65 fF, so a sg13g2_buf_1 into the full array load of a high bit is likely to exceed the 0.7 ns budget. The drive of the output buffers must be chosen with the dac cell's input load.
