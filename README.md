# nevo-latch

nevo-latch is a 10-bit, 10 MS/s differential SAR converter IP for IHP SG13G2 microcontrollers, built on sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 105 C, takes a 130 MHz clock and references of 0.25, 0.65 and 1.05 V from the chip, and converts a 1.6 V peak-to-peak differential input in thirteen clock cycles. Its comparator has a dynamic amplifier whose small cascodes are cut off while the latch regenerates and whose pair drains are shorted together during reset, and a PMOS pull-up on the latch's common source that speeds its reset.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors. The comparator core is drawn by a gdstk script and signed off extracted, and the other blocks are simulated as schematics. The SAR logic is synthesisable SystemVerilog, co-simulated with the transistors in ngspice, synthesised onto sg13g2_stdcell and placed and routed by the stock OpenROAD flow. A Python model (model/) carries the SNDR: at every corner and mismatch sample it simulates the blocks on that sample's own devices and converts a 4096-sample sine.

## 1 Block diagram

```
 VINP --[bootstrap]-- TOPP --+---------------------+    +----------- comp_core -------------+
                             | dac, P side         +----| preamp -> dynamp -> latch + SR    |--> COMP_P
 VREFP, VREFN ---------------+                     |    |   VBN    SAMPLE      CLKC         |--> COMP_N
                             | dac, N side         +----|                                   |      |
 VINN --[bootstrap]-- TOPN --+---------^-----------+    +----^-------------------^----------+      |
                                       |                     |                   |                 |
                          UP_P, DOWN_P, SAMPLE         bias <- EN                |                 |
                                       |                                         |                 |
 CLK, RST_N, EN --------------> sar_logic ---------------------------------------+  <--------------+
                                       +--> DOUT[9:0], DONE, READY
```

## 2 Results

The table below gives each row of the specification with its figure, the worst over the corners and samples that the row names. The comparator rows (decision time, kickback, noise, offset) come from the `.ci/run` of commit 3a345e4 on a clean clone (`signoff run signoff/nevo_latch.toml`), on the redrawn core; in that run adc_dc and adc_power ran out of their time-outs on a machine loaded with other simulations, so the converter rows and the model rows still give the `.ci/run` of commit 90bfd59, on the core before its redraw (there adc_sine gave 0.552 LSB and the model's worst SNDR was 59.17 dB). "Extracted" means that the comparator core is its extracted layout (capacitance only) and the other blocks are schematics, "schematic" that every block is a schematic with junction areas and estimated wire loads, and "model" that the figure comes from the Python model, whose blocks are simulated as in "extracted".

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| decision_time, 1 mV input | at most 1.8 ns | 1.181 ns | ss_cold | extracted, comp_tdec |
| kickback, +-1 mV to +-0.78 V, on the arrays | at most 0.4 mV | 0.291 mV | ff_hot | extracted, comp_kick |
| noise | at most 0.5 mV rms | 0.280 mV rms | ff_hot | schematic, comp_noise (.noise estimate) |
| offset_sigma, 30 samples | at most 4 mV | 3.42 mV | ss_hot | extracted, comp_offset |
| conversion_inl, held inputs and the six codes around each b8 and b7 carry | at most 2 LSB | 0.419 LSB | ss_cold, ss_hot | extracted, adc_dc (logic co-simulated) |
| conversion_gain | -5 to 5 % | 2.54 % | ff_hot | extracted, adc_dc (logic co-simulated) |
| conversion_sine | at most 3 LSB | 0.428 LSB | tt | extracted, adc_sine (logic co-simulated) |
| power, 1.2 V, 10 MS/s | at most 0.5 mW | 0.299 mW | tt | extracted, adc_power (routed logic on transistors, 0.160 mW of it) |
| sndr, 5 samples a corner | at least 56 dB | 59.05 dB | ff_hot, sample 5 | model |
| sndr_stretch | at least 58 dB (stretch) | 59.05 dB | ff_hot, sample 5 | model |
| model_agreement, 1 mV | at most 15 % | 2.21 % | ss_cold | model against the extracted core |
| startup_time | at most 2 us | 0.330 us | ss_cold | schematic, bias_start |
| startup_current | at least 5 uA | 7.14 uA | ss_cold | schematic, bias_start |
| logic_bench | 0 failures | 0 | tt | RTL, sar_bench in Icarus |
| logic_reset | 0 unknown outputs | 0 | tt | RTL, sar_reset in Icarus |
| flow_violations | 0 | 0 | | OpenROAD flow, sar_flow |
| setup_slack, slow corner, 5% derate | at least 0 ns | 0.126 ns | slow Liberty, CLK 55% high | OpenROAD flow, sar_flow |
| hold_slack, fast corner, 5% derate | at least 0 ns | 0.157 ns | fast Liberty | OpenROAD flow, sar_flow |

The kickback is taken with each comparator input on its array as nevo_latch wires it, every bit in its VCM state, against an equal front end whose comparator does not evaluate; it is largest at +-0.2 V (doc/notes/comp_kick_arrays.md). At +-0.78 V the preamplifier is still settling from its turn-on at the sampling instant when b9 is decided, and moves the top plates by up to 1.63 mV (ss_hot) with or without a decision; that settling is not kickback, and the converter rows carry it (doc/notes/comp_kick_full_scale.md). With the worst-corner SNDR of the model (59.05 dB, 9.52 effective bits) and the power at tt, the Walden figure of merit P / (2^ENOB fs) is 41 fJ per conversion step. The comparator's pair drains are shorted together during reset, so a decision does not depend on the one before; adc_dc converts the six codes around each b8 and b7 carry, where such a memory misses codes first, and gives every one of them its own code at every corner (doc/notes/comp_memory.md). signoff/comp_core.toml signs off the drawn core alone: DRC clean, LVS matched (68 devices), 2504.5 um2, and decision time at 1 mV on the extracted core of at most 1.181 ns over the four corners. doc/datasheet.rst gives every figure at every corner, doc/model.rst the model, doc/comp_core_extracted.rst the comparator rows on the schematic against the extracted core, and doc/crossings.rst the crossings of supply, temperature and passive corners, where the preamplifier misses two of its own rows (listed in signoff/pending).

The project's own rows were met in the same run: conversion_inl at ff, 1.08 V, 105 C of 0.384 LSB (adc_dc, its carries in four runs), the sampling switches' tracking distortion at 5 MHz, -1 dBFS of at most -87.9 dBc (model), the front-end residue 0.066 LSB and top-plate parasitics 2.69% of the array (fe_linearity), the b9 and b8 step residue at the next CLKC rise 0.025 LSB with the DAC-bit clock gate in the path (dac_step), the largest bootstrap device voltage 1.586 V (boot_stress), a preamplifier gain of 4.12 to 5.28, a tail of 38 to 85 uA, an output common mode of at least 0.752 V and a time constant of at most 0.236 ns (preamp_op), and the logic's idle power of 0.048 mW (logic_idle). The logic draws 0.160 mW against its 0.1 mW share of the power budget after three recorded attempts (doc/attempts/), and stands in signoff/pending.

A 32-sample sine record converted on transistors at tt (`make record`, logic co-simulated, on a tree whose RTL, cells and record deck equal those of commit 90bfd59) gave an SNDR of 61.76 dB, against 60.74 dB from the model for the same 32 inputs (CI run of commit 90bfd59), or 62.11 dB from the model without the comparator and sampling noise, which a transient simulation does not have. An ideal quantiser gives 61.77 dB for those inputs.

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository, together with ngspice 45, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. signoff/comp_core.toml ends with `SIGNOFF PASS`. signoff/nevo_latch.toml ends with `SIGNOFF OPEN`, because the logic's power share (0.160 mW against 0.1 mW) is unmet after three recorded attempts and stands in signoff/pending, so that configuration is not signed off. The list also holds two crossings of the preamplifier that run outside CI and faults of the sign-off tool, which signoff does not judge.

The commands below build and run the design. Their times were measured on an 8-core machine.

| Command | What it does | Time |
|---|---|---|
| `make build` | synthesises the logic, compiles its co-simulation, draws the comparator core into build/gds/, runs the OpenROAD flow on the logic into build/sar_flow and writes the routed block as a kit-cell netlist into build/routed/ | about 3 minutes on 2 cores, nearly all of it the flow |
| `make model` | runs the model at tt without mismatch, prints its figures and writes its spectrum to build/model/model_spectrum.png | about 2 minutes |
| `make converter` | runs the whole converter at tt (adc_dc, 34 conversions) and prints each held input with its code | about 16 minutes (16.3 minutes for the slowest adc_dc run in the `.ci/run` of commit 90bfd59) |
| `make sine` | runs the near-Nyquist sine at tt with the logic co-simulated (adc_sine) and prints its codes and fit error | not timed since the logic is co-simulated there |
| `make power` | runs the whole converter at tt with the routed logic on transistors (adc_power) and prints its power, the logic's share apart | about 18 minutes (1050 s of user time) |
| `make flow` | prints the violations and the slack at both limits of CLK's duty of the routed block that `make build` made, and draws doc/img/sar_flow.png | seconds after `make build` |
| `make crossings` | runs each block's shortest bench at the crossings of doc/crossings.rst, outside CI | about 22 minutes, estimated from the CPU times of its 30 runs (not timed as a whole) |
| `make record` | runs the 32-sample sine record (15 cycles, 4.6875 MHz, -1 dBFS) at tt on transistors in four parts side by side, with the logic co-simulated, joins the codes into build/record/record.csv and prints SNDR, SNR, THD and SFDR, outside CI | about 5 minutes on 4 cores (each part 311 to 321 s of ngspice analysis, in its run on the tree of commit 90bfd59) |
| `make test` | pytest on the measurement code, the model and the logic, then `signoff run` on every configuration in signoff/ | about 28 minutes (1668 s for the whole `.ci/run` of commit 80eed1c, whose build, tests and sign-off took 168 CPU-minutes) |

`.ci/run` installs the Python packages in requirements.txt and the Debian packages that the build uses, checks that the tools above are present, runs `make clean test` and prints its CPU time and its wall time.

## 4 Layout of the repository

The sources are laid out by kind, as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, comp_core.sp and the converter top nevo_latch.sp |
| rtl/ | sar_logic.sv |
| benches/ | ngspice decks named as their benches, the model's characterisation decks, the co-simulation and kit-cell wrappers of the logic, the logic's testbench |
| measure/ | measurement functions, the spectrum, the reader of converter records and the post scripts of the whole-converter benches |
| model/ | the Python model of the converter |
| flow/ | the OpenROAD flow's configuration, constraints and the script that runs it |
| layout/ | comp_core.py, the gdstk script that draws the comparator core into build/gds/ |
| tools/ | gm/ID tables, synthesis of the logic to kit cells, plots, the layout picture and the crossing corners (crossings.toml) |
| signoff/ | the configuration, the copied limits file and the pending list |
| tests/ | tests of the measurement code and the logic, cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review table, CI time, design notes, gm/ID tables and plots |
