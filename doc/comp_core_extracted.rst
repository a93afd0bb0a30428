=========================================
nevo-latch comparator core, extracted
=========================================

1 Runs
======

The comparator core is drawn by layout/comp_core.py and extracted by Magic
(capacitance only) through signoff. Every bench of signoff/nevo_latch.toml
that instantiates comp_core simulates that extraction. The figures below
compare it with the schematic of the same cells (cells/comp_core.sp with the
cross-quad dynamic amplifier, without the estimated wire loads that the drawn
core no longer carries).

The extracted columns come from ``signoff sim signoff/nevo_latch.toml
comp_tdec comp_noise``, ``signoff sim signoff/nevo_latch.toml comp_kick`` and
``signoff sim signoff/nevo_latch.toml comp_offset`` (30 fixed-seed mismatch
samples at each slow corner) on the cells and layout of commit f47032a, and
the schematic column of decision time from ``signoff sim
signoff/nevo_latch.toml comp_tdec --schematic`` on the same cells. comp_kick
and comp_offset were not run on the schematic of these cells, so their
schematic columns are left empty.

2 Decision time and kickback
============================

The table below gives decision time at 1 mV and kickback, the largest over
+-1, +-10, +-100 and +-200 mV and +-0.78 V with the comparator on the arrays,
at every corner.

==========  ==============  ==============  ==============  ==============
Corner      tdec_ns,        tdec_ns,        kick_mv,        kick_mv,
            schematic       extracted       schematic       extracted
==========  ==============  ==============  ==============  ==============
tt          0.484           0.621           .               0.219
ss_cold     0.973           1.181           .               0.178
ss_hot      0.824           1.087           .               0.158
ff_hot      0.362           0.469           .               0.291
==========  ==============  ==============  ==============  ==============

The limits are 1.8 ns and 0.4 mV, and both are met at every corner on the
extracted core. The extraction adds 142.9 fF of wiring, which makes every
decision 21 to 32% slower. How the increase divides among the core's nets was
not measured. At ss_cold the core takes 1.181 ns against the 1.0 ns target
of the bit-cycle budget, which leaves 0.62 ns of the 1.8 ns limit. The
kickback is largest at +-0.2 V at tt, ss_cold and ff_hot and at +-0.78 V at
ss_hot. At +-0.78 V the preamplifier's own settling moves the top plates by
0.65, 0.18, 1.63 and 0.47 mV (settle_mv). The extraction's couplings of the
preamplifier's common source and outputs set most of the kickback on the
arrays (doc/notes/comp_kick_arrays.md).

3 Offset
========

The table below gives the offset over 30 fixed-seed mismatch samples at each
slow corner, on the extracted core.

==========  ==============  ==============
Corner      mean, mV        sigma, mV
==========  ==============  ==============
ss_cold     -0.15           2.17
ss_hot      -0.45           3.42
==========  ==============  ==============

The limit is 4 mV sigma. Without mismatch the extracted core has an offset of
-0.156 mV at tt against -0.031 mV on the schematic (``--samples 0``, commit
f47032a), two bisection steps of comp_offset apart, so the layout adds about
0.13 mV of systematic offset (doc/notes/comp_core_layout_balance.md). On the
core before its last redraw (cells and layout of commit 90bfd59) the
schematic gave sigmas of 2.18 and 3.08 mV and the extraction 2.56 and
3.69 mV. The sigmas and the means differ by more than the systematic offset
between two netlists with the same seeds, because a netlist's devices draw their mismatch in its own order, and a sigma
of 30 samples moves by about 13% from one draw to another. The equaliser of
the dynamic amplifier's drains (doc/notes/comp_memory.md) changes the draw of
every device after it. With the draw held, it cost little on those cells: the
schematic with the equaliser's gate tied to VDD, so that it never conducts,
gave 2.98 mV at ss_hot against 3.08 mV with it working, from the same 30
seeds.
