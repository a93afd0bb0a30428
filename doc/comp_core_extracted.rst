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

Both columns come from the same commands on the tree of commit 90bfd59.
The extracted columns are the ``.ci/run`` of that commit, and the schematic
columns ``signoff sim signoff/nevo_latch.toml comp_tdec comp_kick
--schematic`` and ``signoff sim signoff/nevo_latch.toml comp_offset
--schematic`` (30 fixed-seed mismatch samples at each slow corner).

2 Decision time and kickback
============================

The table below gives decision time at 1 mV and kickback, the largest over
+-1, +-10 and +-100 mV and +-0.78 V, at every corner.

==========  ==============  ==============  ==============  ==============
Corner      tdec_ns,        tdec_ns,        kick_mv,        kick_mv,
            schematic       extracted       schematic       extracted
==========  ==============  ==============  ==============  ==============
tt          0.480           0.617           0.235           0.224
ss_cold     0.963           1.202           0.169           0.271
ss_hot      0.810           1.058           0.192           0.209
ff_hot      0.346           0.448           0.311           0.271
==========  ==============  ==============  ==============  ==============

The limits are 1.8 ns and 0.4 mV, and both are met at every corner on the
extracted core. The extraction adds 144.0 fF of wiring (comp_core.wiring_fF),
which makes every decision 25 to 31% slower. How the increase divides among
the core's nets was not measured. At ss_cold the core takes 1.202 ns against
the 1.0 ns target of the bit-cycle budget, which leaves 0.60 ns of the 1.8 ns
limit. The kickback is largest at +-0.78 V on the extracted core at tt,
ss_cold and ss_hot and at +-100 mV at ff_hot. On the extracted core at
+-0.78 V the preamplifier's own settling moves the top plates by 0.72, 0.21,
1.86 and 0.52 mV (settle_mv), against 0.43, 0.09, 1.19 and 0.33 mV on the
schematic, because the extraction loads the steered output and slows it.

3 Offset
========

The table below gives the offset over 30 fixed-seed mismatch samples at each
slow corner.

==========  ==============  ==============  ==============  ==============
Corner      mean, mV,       mean, mV,       sigma, mV,      sigma, mV,
            schematic       extracted       schematic       extracted
==========  ==============  ==============  ==============  ==============
ss_cold     -0.99           0.53            2.18            2.56
ss_hot      -0.76           0.84            3.08            3.69
==========  ==============  ==============  ==============  ==============

The limit is 4 mV sigma. Without mismatch the extracted core has an offset of
-0.094 mV at tt against -0.031 mV on the schematic (``--samples 0``), one
bisection step of comp_offset apart, so the layout adds under 0.1 mV of
systematic offset (doc/notes/comp_core_layout_balance.md). The sigmas and the
means differ by more than that between the two netlists with the same seeds,
because a netlist's devices draw their mismatch in its own order, and a sigma
of 30 samples moves by about 13% from one draw to another. The equaliser of
the dynamic amplifier's drains (doc/notes/comp_memory.md) changes the draw of
every device after it. With the draw held, it costs little: the schematic
with the equaliser's gate tied to VDD, so that it never conducts, gives
2.98 mV at ss_hot against 3.08 mV with it working, from the same 30 seeds.
