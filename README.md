# nevo-latch

nevo-latch is a 10-bit, 10 MS/s differential SAR converter IP for IHP SG13G2 microcontrollers, built on sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 105 C, takes a 130 MHz clock and references of 0.25, 0.65 and 1.05 V from the chip, and converts a 1.6 V peak-to-peak differential input in thirteen clock cycles. Its comparator has a dynamic amplifier whose small cascodes are cut off while the latch regenerates, and a PMOS pull-up on the latch's common source that speeds its reset.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors. The SAR logic is synthesisable SystemVerilog, co-simulated with the transistors in ngspice and synthesised onto sg13g2_stdcell. This release is a first cut: every block works on transistors, the comparator core is drawn (layout/comp_core.py, DRC and LVS clean), the other blocks are not drawn yet, and the Python model is not built.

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

The table below gives each row of the specification with its figure. All figures come from one `.ci/run` of commit aa269a0 on a clean clone (`signoff run signoff/nevo_latch.toml`, at every corner that the row names), and each is the worst over those corners. "Schematic" means transistor-level simulation of the hand-written netlists with estimated wire loads. Nothing here comes from an extracted layout or from the model.

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| decision_time, 1 mV input | at most 1.8 ns | 1.014 ns | ss_cold | schematic, comp_tdec |
| kickback | at most 0.4 mV | 0.0137 mV | ff_hot | schematic, comp_kick |
| noise | at most 0.5 mV rms | 0.246 mV rms | ss_hot | schematic, comp_noise (.noise estimate) |
| offset_sigma, 30 samples | at most 4 mV | 2.91 mV | ss_hot | schematic, comp_offset |
| conversion_inl | at most 2 LSB | 0.475 LSB | ss_cold | schematic, adc_dc (logic co-simulated) |
| conversion_gain | -5 to 5 % | 2.32 % | ff_hot | schematic, adc_dc (logic co-simulated) |
| conversion_sine | at most 3 LSB | 0.586 LSB | tt | schematic, adc_sine (logic as kit cells) |
| power, 1.2 V, 10 MS/s | at most 0.5 mW | 0.322 mW | tt | schematic, adc_sine (logic 0.186 mW of it) |
| startup_time | at most 2 us | 0.330 us | ss_cold | schematic, bias_start |
| startup_current | at least 5 uA | 7.14 uA | ss_cold | schematic, bias_start |
| logic_bench | 0 failures | 0 | tt | RTL, sar_bench in Icarus |
| logic_reset | 0 unknown outputs | 0 | tt | RTL, sar_reset in Icarus |
| sndr, sndr_stretch, model_agreement | | not measured | | the model is not built yet |
| flow_violations, setup_slack, hold_slack | | not measured | | the OpenROAD flow script is not written yet |

The project's own rows were met in the same run: the front-end residue 0.059 LSB and top-plate parasitics 2.39% of the array (fe_linearity), the b9 and b8 step residue 0.038 LSB (dac_step), the largest bootstrap device voltage 1.586 V (boot_stress), and a preamplifier gain of 4.12 to 5.28, a tail of 38 to 85 uA, an output common mode of at least 0.752 V and a time constant of at most 0.260 ns (preamp_op).

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the build machine and is not part of this repository, together with ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. This release ends with `SIGNOFF OPEN`, because the items in signoff/pending are still open.

Build the logic from source and run the whole converter at tt, which prints each held input with its code:

    make converter

Run the tests (pytest on the measurement code and the logic, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs the Python packages in requirements.txt and the Debian packages that the build uses, then runs `make clean test`.

## 4 Layout of the repository

The sources are laid out by kind, as follows.

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, comp_core.sp and the converter top nevo_latch.sp |
| rtl/ | sar_logic.sv |
| benches/ | ngspice decks named as their benches, the co-simulation and kit-cell wrappers of the logic, the logic's testbench |
| model/ | measurement functions and the post scripts of the whole-converter benches |
| layout/ | comp_core.py, the gdstk script that draws the comparator core into build/gds/ |
| tools/ | gm/ID tables, synthesis of the logic to kit cells, plots |
| signoff/ | the configuration, the copied limits file and the pending list |
| tests/ | tests of the measurement code and the logic, cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review table, CI time, design notes, gm/ID tables and plots |
