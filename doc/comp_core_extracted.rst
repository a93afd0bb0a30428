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

Both columns come from the same commands on the tree of commit 540be03.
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
tt          0.480           0.616           0.239           0.241
ss_cold     0.955           1.246           0.176           0.261
ss_hot      0.810           1.060           0.169           0.233
ff_hot      0.342           0.439           0.309           0.284
==========  ==============  ==============  ==============  ==============

The limits are 1.8 ns and 0.4 mV, and both are met at every corner on the
extracted core. The extraction adds 139.2 fF of wiring (comp_core.wiring_fF),
which makes every decision 28 to 31% slower. How the increase divides among
the core's nets was not measured. At ss_cold the core takes 1.246 ns against
the 1.0 ns target of the bit-cycle budget, which leaves 0.55 ns of the 1.8 ns
limit. The kickback is largest at +-0.78 V on the extracted core at tt,
ss_cold and ss_hot and at +-100 mV at ff_hot. On the extracted core at
+-0.78 V the preamplifier's own settling moves the top plates by 0.72, 0.21,
1.85 and 0.53 mV (settle_mv), against 0.44, 0.09, 1.19 and 0.34 mV on the
schematic, because the extraction loads the steered output and slows it.

3 Offset
========

The table below gives the offset over 30 fixed-seed mismatch samples at each
slow corner.

==========  ==============  ==============  ==============  ==============
Corner      mean, mV,       mean, mV,       sigma, mV,      sigma, mV,
            schematic       extracted       schematic       extracted
==========  ==============  ==============  ==============  ==============
ss_cold     -1.04           -0.19           2.04            2.22
ss_hot      -0.88           -0.60           2.74            3.07
==========  ==============  ==============  ==============  ==============

The limit is 4 mV sigma. Without mismatch the extracted core has an offset of
-0.156 mV at tt against 0.031 mV on the schematic (``--samples 0``), about
three bisection steps of comp_offset, so the layout adds about 0.2 mV of
systematic offset (doc/notes/comp_core_layout_balance.md). The sigmas differ
by more than that between the two netlists with the same seeds. A sigma of 30
samples moves by about 13% from one draw to another, so the difference is
within the spread of the estimate. The dynamic amplifier's pair is half its
earlier size and its tail has a second switch (doc/notes/comp_kick_full_scale.md),
and with them the extracted sigma at ss_hot went from 2.42 to 3.07 mV. The
added device also changes the draw of every later device.
