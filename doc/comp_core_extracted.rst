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

Both columns come from the same commands on the tree of commit 039ed2b,
``signoff sim signoff/nevo_latch.toml comp_tdec comp_kick --corner
tt,ss_cold,ss_hot,ff_hot`` and ``signoff sim signoff/nevo_latch.toml
comp_offset`` (30 fixed-seed mismatch samples at each slow corner), once as
they are and once with ``--schematic``.

2 Decision time and kickback
============================

The table below gives decision time at 1 mV and kickback at every corner.

==========  ==============  ==============  ==============  ==============
Corner      tdec_ns,        tdec_ns,        kick_mv,        kick_mv,
            schematic       extracted       schematic       extracted
==========  ==============  ==============  ==============  ==============
tt          0.481           0.616           0.0078          0.0098
ss_cold     0.938           1.248           0.0088          0.0071
ss_hot      0.817           1.059           0.0054          0.0077
ff_hot      0.351           0.446           0.0140          0.0173
==========  ==============  ==============  ==============  ==============

The limits are 1.8 ns and 0.4 mV, and both are met at every corner on the
extracted core. The extraction adds 138.7 fF of wiring (comp_core.wiring_fF),
which makes every decision 27 to 33% slower. How the increase divides among
the core's nets was not measured. At ss_cold the core takes 1.248 ns against the 1.0 ns target of the
bit-cycle budget, which leaves 0.55 ns of the 1.8 ns limit.

3 Offset
========

The table below gives the offset over 30 fixed-seed mismatch samples at each
slow corner.

==========  ==============  ==============  ==============  ==============
Corner      mean, mV,       mean, mV,       sigma, mV,      sigma, mV,
            schematic       extracted       schematic       extracted
==========  ==============  ==============  ==============  ==============
ss_cold     -0.90           -0.53           1.97            1.86
ss_hot      -1.24           -0.72           2.77            2.42
==========  ==============  ==============  ==============  ==============

The limit is 4 mV sigma. Without mismatch the extracted core has an offset of
-0.094 mV at tt against 0.031 mV on the schematic (``--samples 0``), about two
bisection steps of comp_offset, so the layout adds about 0.1 mV of systematic
offset (doc/notes/comp_core_layout_balance.md). The sigmas differ by more than
that between the two netlists with the same seeds. A sigma of 30 samples moves
by about 13% from one draw to another, so the difference is within the spread
of the estimate.
