# nevo-latch

nevo-latch is a 10-bit, 10 MS/s differential SAR converter IP for IHP SG13G2 microcontrollers, built on sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 105 C, takes a 130 MHz clock and references of 0.25, 0.65 and 1.05 V from the chip, and converts a 1.6 V peak-to-peak differential input in thirteen clock cycles. Its comparator has a dynamic amplifier whose small cascodes are cut off while the latch regenerates, and a PMOS pull-up on the latch's common source that speeds its reset.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors, resistors and capacitors. The SAR logic is synthesisable SystemVerilog, co-simulated with the transistors in ngspice and synthesised onto sg13g2_stdcell. This release is a first cut: every block works on transistors, nothing is drawn yet, and the Python model is not built.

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

The table below gives each row of the specification with the run that produced its figure. "Schematic" figures come from transistor-level simulation of the hand-written netlists with estimated wire loads; nothing here comes from an extracted layout or from the model.

RESULTS_TABLE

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
| tools/ | gm/ID tables, synthesis of the logic to kit cells, plots |
| signoff/ | the configuration, the copied limits file and the pending list |
| tests/ | tests of the measurement code and the logic, cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review table, CI time, design notes, gm/ID tables and plots |
