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

The table below gives every row's figure in each case. All figures are
schematic simulations (transistor level, estimated wire loads) from
two runs of ``make crossings`` on branch repairs, one with
``CROSSED_BENCHES=dac_step`` and one with the other five benches, with the
cells of commit 788fa0c and the benches of commit 29e4d50. A missed row is
marked "missed".

===========================================  =======  =======  ==============  ============  =======  =======
Figure (bench)                               Limit    ss_cold  ff_low          ff_cold       ss_bcs   ff_wcs
===========================================  =======  =======  ==============  ============  =======  =======
Bias start-up time, us (bias_start)          <= 2     0.330    0.089           0.101         0.317    0.040
Bias reference, uA (bias_start)              >= 5     7.14     13.29           10.90         9.10     11.14
Bootstrap device voltage, V (boot_stress)    <= 1.65  1.586    1.400           1.531         1.569    1.519
Step residue at CLKC, LSB (dac_step)         <= 0.25  0.0115   0.157           0.0060        0.0095   0.0252
Decision time at 1 mV, ns (comp_tdec)        <= 1.8   1.014    0.524           0.315         1.013    0.361
Kickback, mV (comp_kick)                     <= 0.4   0.0084   0.0101          0.0118        0.0096   0.0111
Preamplifier gain (preamp_op)                4 to 6   5.28     4.30            6.17 missed   5.14     4.84
Preamplifier tail, uA (preamp_op)            <= 100   38.5     79.2            63.4          48.8     67.6
Preamplifier output common mode, V           >= 0.73  0.853    0.687 missed    1.013         0.843    0.910
Preamplifier time constant, ns (preamp_op)   <= 0.3   0.260    0.188           0.206         0.212    0.236
===========================================  =======  =======  ==============  ============  =======  =======

The benches print further figures that no row bounds. The table below gives
those that bear on the crossings.

===========================================  =======  =======  =======  =======  =======
Figure (bench)                               ss_cold  ff_low   ff_cold  ss_bcs   ff_wcs
===========================================  =======  =======  =======  =======  =======
CLK fall to bit 8 line, ns (dac_step)        0.616    0.387    0.269    0.616    0.284
CLK fall to bit 7 line, ns (dac_step)        0.554    0.345    0.240    0.554    0.252
Bias overshoot at EN, % (bias_start)         0.55     1.93     46.5     0.42     20.2
===========================================  =======  =======  =======  =======  =======

The comparator's rows were run again once its core was drawn, on the
extracted core of layout/comp_core.py (``make crossings
CROSSED_BENCHES="comp_tdec comp_kick"`` on the merged tree, with the cross-quad
dynamic amplifier). The table below gives those figures.

===========================================  =======  =======  =======  =======  =======  =======
Figure (bench), extracted core               Limit    ss_cold  ff_low   ff_cold  ss_bcs   ff_wcs
===========================================  =======  =======  =======  =======  =======  =======
Decision time at 1 mV, ns (comp_tdec)        <= 1.8   1.248    0.646    0.387    1.245    0.444
Kickback, mV (comp_kick)                     <= 0.4   0.0071   0.0127   0.0127   0.0079   0.0141
===========================================  =======  =======  =======  =======  =======  =======

3 Misses
========

The preamplifier misses two rows, its output common mode at ff_low and its
gain at ff_cold. Both follow the drop across its load resistors, which is
largest where the constant-gm tail is largest, and the gain also rises with the
input pair's gm/ID at -40 C. doc/notes/preamp_crossings.md gives the figures.
Nothing was changed for them, and neither case is kept as a row until the
preamplifier meets it. Both stand in signoff/pending with their figures
(crossing_preamp_output_cm and crossing_preamp_gain). Neither can be mended by
the load resistor alone. Scaling it to give 0.73 V at ff_low would take the
gain at ss_hot from 4.12 to about 3.7, below its row, so the fix needs a tail
that rises less at ff and 105 C or a wider input pair, and with it new figures
for offset, top-plate parasitics and kickback.

Every other block meets every row in every case, so no crossing row was added
to signoff/nevo_latch.toml and signoff/crossings.toml is not needed.

4 Remarks
=========

The bias reference overshoots by 46.5% when EN rises at ff_cold and by 20.2%
at ff_wcs, against 13% at ff_hot, the largest of the four corners in
doc/notes/bias_en_overshoot.md. No row bounds it, and the start-up time stays
below 0.11 us in both cases.

dac_step keeps 0.157 LSB at ff_low, the largest residue of any case or
corner, from the b9 step. In the waveform of the same deck (plain ngspice in a
scratch folder) the top plates are 2 LSB short 0.4 ns after the bit line moves
and recover with a time constant near 0.9 ns, the preamplifier's slow tail of
doc/notes/dac_step_preamp_tail.md. It coincides with the preamplifier's low
output common mode in that case.

The dac_step delays run from CLK at the logic's inverter input, crossing VDD/2,
to the bit line at the arrays' inputs. They include the falling-edge inverter,
the register and the bit driver, but not the DAC's own inverters.
