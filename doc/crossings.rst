====================
nevo-latch crossings
====================

1 Cases
=======

The four corners of signoff/nevo_latch.toml pair slow devices with low supply
and worst-case-speed resistors and capacitors, and fast devices with high
supply and best-case ones. Each block's shortest bench was also run once at
the crossings below, outside CI. The passive crossings need corners of their
own, which tools/crossings.toml adds on top of signoff/nevo_latch.toml. CI does
not read that file, so none of its corners runs there.

The table below gives each case and the options that select it.

=======  =======  ======  ======  =========  =====================================
Case     Devices  VDD, V  Temp    R and C    Options of ``signoff sim``
=======  =======  ======  ======  =========  =====================================
ss_cold  ss       1.08    -40 C   wcs        ``--corner ss_cold``
ff_low   ff       1.08    105 C   bcs        ``--corner ff_hot --at vdd=1.08``
ff_cold  ff       1.32    -40 C   bcs        ``--corner ff_hot --at temp=-40``
ss_bcs   ss       1.08    -40 C   bcs        ``--corner ss_bcs``
ff_wcs   ff       1.32    105 C   wcs        ``--corner ff_wcs``
=======  =======  ======  ======  =========  =====================================

Every run is ``signoff sim tools/crossings.toml BENCH OPTIONS`` from the
project's root, and ``make crossings`` runs all thirty in turn, with a log for
each in build/crossings. The blocks and their benches are the bias
(bias_start), the bootstrap switch (boot_stress), the DAC with the kit-cell
bit chain (dac_step) and the comparator core (comp_tdec, comp_kick and
preamp_op).

2 Results
=========

The table below gives the figures of the bias and the bootstrap switch in
each case. They are schematic simulations (transistor level, estimated wire
loads) from ``make crossings`` on branch repairs, with the cells of commit
788fa0c and the benches of commit 29e4d50. Neither cell has changed since.

=========================================  =======  =======  =======  =======  =======  =======
Figure (bench)                             Limit    ss_cold  ff_low   ff_cold  ss_bcs   ff_wcs
=========================================  =======  =======  =======  =======  =======  =======
Bias start-up time, us (bias_start)        <= 2     0.330    0.089    0.101    0.317    0.040
Bias reference, uA (bias_start)            >= 5     7.14     13.29    10.90    9.10     11.14
Bootstrap device voltage, V (boot_stress)  <= 1.65  1.586    1.400    1.531    1.569    1.519
=========================================  =======  =======  =======  =======  =======  =======

The benches that hold the comparator were run again on the cells as they
stand, the comparator core extracted from layout/comp_core.py. Each case's
benches ran as ``signoff sim tools/crossings.toml comp_tdec comp_kick
preamp_op dac_step OPTIONS``, the benches of ``make crossings``, on the cells
and benches of commit f47032a, comp_kick in a run of its own. The ss_cold
column, a corner of signoff/nevo_latch.toml, comes from the ``.ci/run`` of commit
3a345e4, whose cells equal those of f47032a.
preamp_op simulates the preamplifier and the dynamic amplifier as schematics.
A missed row is marked "missed".

===========================================  =======  =======  ============  ============  =======  =======
Figure (bench)                               Limit    ss_cold  ff_low        ff_cold       ss_bcs   ff_wcs
===========================================  =======  =======  ============  ============  =======  =======
Step residue at CLKC, LSB (dac_step)         <= 0.25  0.027    0.060         0.011         0.022    0.015
Decision time at 1 mV, ns (comp_tdec)        <= 1.8   1.181    0.683         0.386         1.175    0.465
Kickback, mV (comp_kick)                     <= 0.4   0.178    0.165         0.334         0.190    0.279
Top-plate settling, mV (comp_kick)           .        0.178    1.145         0.088         0.142    0.527
Preamplifier gain (preamp_op)                4 to 6   5.28     4.09          6.17 missed   5.14     4.57
Preamplifier tail, uA (preamp_op)            <= 100   38.5     79.2          63.4          48.8     67.6
Preamplifier output common mode, V           >= 0.73  0.853    0.690 missed  1.013         0.843    0.914
Preamplifier time constant, ns (preamp_op)   <= 0.3   0.236    0.160         0.187         0.192    0.200
===========================================  =======  =======  ============  ============  =======  =======

The top-plate settling is comp_kick's settle_mv, the preamplifier settling
from its turn-on at +-0.78 V with CLKC held low, which no row bounds
(doc/notes/comp_kick_full_scale.md).

The benches print further figures that no row bounds. The table below gives
those that bear on the crossings, dac_step's from the runs above and the bias
overshoot from the runs of the first table.

===========================================  =======  =======  =======  =======  =======
Figure (bench)                               ss_cold  ff_low   ff_cold  ss_bcs   ff_wcs
===========================================  =======  =======  =======  =======  =======
CLK fall to bit 8 line, ns (dac_step)        0.871    0.546    0.373    0.870    0.396
CLK fall to bit 7 line, ns (dac_step)        0.791    0.494    0.337    0.792    0.357
Bias overshoot at EN, % (bias_start)         0.55     1.93     46.5     0.42     20.2
===========================================  =======  =======  =======  =======  =======

3 Misses
========

The preamplifier misses two rows, its output common mode at ff_low (0.690 V)
and its gain at ff_cold (6.17). Both follow the drop across its load resistors, which is
largest where the constant-gm tail is largest, and the gain also rises with the
input pair's gm/ID at -40 C. doc/notes/preamp_crossings.md gives the figures.
Nothing was changed for them, and neither case is kept as a row until the
preamplifier meets it. Both stand in signoff/pending with their figures
(crossing_preamp_output_cm and crossing_preamp_gain). Neither can be mended by
the load resistor alone. Scaling it to give 0.73 V at ff_low would take the
gain at ss_hot from 4.12 to about 3.7, below its row, so the fix needs a tail
that rises less at ff and 105 C or a wider input pair, and with it new figures
for offset, top-plate parasitics and kickback.

Every other block meets every row in every case. One case is also kept as a
row that CI runs: conversion_inl_ff_low in signoff/nevo_latch.toml holds
adc_dc's largest deviation from the endpoint line, over its held inputs and
the six codes around each b8 and b7 carry, to 2 LSB at ff_low, where a
comparator whose threshold followed its previous decision missed codes
(doc/notes/comp_memory.md). Each of its four runs converts the end points and
the codes around one carry, and the first also the held inputs between the
end points. In the CI run of commit 80eed1c (comparator core extracted,
the other blocks schematics) every carry input gave its own
code, and the largest deviation was 0.384 LSB, from the held inputs of the
first run; the other three gave 0.0005 to 0.0006 LSB.

4 Remarks
=========

The bias reference overshoots by 46.5% when EN rises at ff_cold and by 20.2%
at ff_wcs, against 13% at ff_hot, the largest of the four corners in
doc/notes/bias_en_overshoot.md. No row bounds it, and the start-up time stays
below 0.11 us in both cases.

dac_step keeps 0.060 LSB at ff_low, the largest residue of any case, from
the b9 step. The preamplifier's output common mode is lowest in the same case.

The dac_step delays run from CLK at the logic's inverter input, crossing VDD/2,
to the bit line at the arrays' inputs. They include the falling-edge inverter,
the DAC-bit clock gate, the register and the bit driver, but not the DAC's own
inverters.
