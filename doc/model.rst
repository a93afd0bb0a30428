=====================
nevo-latch model
=====================

1 Design
========

The model (model/) carries the converter's SNDR. It is one command bench,
``python3 -m model``, that signoff runs at every corner once without mismatch
and once for each of five mismatch samples. Each run simulates the blocks on
that run's own devices through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the
comparator core as its Magic extraction, and then converts a coherent
-1 dBFS sine of 4096 samples (2047 cycles, 4.998 MHz at 10 MS/s) in Python.
The SNDR is computed by measure/spectrum.py from the IEEE 1241 definitions.

The table below lists the characterisation decks of one run.

=========================  ====================================================
Deck                       What it gives the model
=========================  ====================================================
benches/model_comparator   offset by bisection, then decision time and
                           kickback in one slot a decision, on one comparator
                           instance
benches/comp_noise.sp      input-referred noise from .noise, as comp_noise
                           (preamplifier and dynamic amplifier as schematics)
benches/model_dac.sp       each side's step for every bit and sign, the share
                           of the step still to come at the next decision, and
                           the top-plate capacitance at the sampling instant
                           and during conversion
benches/model_track.sp     harmonics of the top plates while both switches
                           track a 5 MHz, -1 dBFS sine
=========================  ====================================================

2 Equations
===========

2.1 Comparator
--------------

Every decision has the same threshold, the offset: the dynamic amplifier's
pair drains are shorted together during reset (cells/dynamp.sp), so a decision
leaves nothing on them for the next one, and adc_dc's conversions around the
b8 and b7 carries hold this on transistors. Decision time against the input v,
less the offset, follows the latch's regeneration from an imbalance that
saturates for large inputs::

    t(v) = t0 + tau ln(1 + vsat / |v|) + skew sign(v)

The four constants are fitted to the slots at 3, 10, 30 and 100 mV of both
signs. A slot that the comparator did not decide in its own sign is left out,
and so is the slot after it, whose SR output then has no edge to time. With
only two sizes left vsat is held at 1 V, which leaves the logarithm of the
regeneration, and with fewer no fit is made: a run without mismatch then prints
tdec_agree_pct as 100%, because no model of that comparator predicts the 1 mV
decisions, and gives no SNDR, and a mismatch run stops. The slots at 1 mV are simulated in the same run after a -1 mV slot that
sets the SR latch, are never used in the fit, and give tdec_agree_pct, the
larger of the two differences between t(v) and the transistors. A decision is
metastable when t(v) is later than the falling edge that registers it, less
0.2 ns from CLK to CLKC and 0.15 ns of setup (slow Liberty), and the SR latch
then still shows the previous decision. Each decision then moves the floating
top plates by the change that the fit slots of its sign left at the end of
their reset, interpolated in the logarithm of the input's size between the
slot sizes and held beyond 3 and 100 mV. The model's kick_mv is the largest change within any slot. The
slots reach 100 mV. model_comparator loads the comparator with 2.15 pF
capacitors to ground, and the model uses the change left at the end of reset,
once no current flows through the arrays' drivers. comp_kick bounds the
largest change within the evaluate and reset cycle with the comparator on the
arrays, where that current's drop adds to the charge step while it flows, up
to +-0.78 V.

2.2 Arrays and front end
------------------------

Each step is read with the comparator's input pair cut off, where the top
plate's capacitance C_s is near linear, so it is the bit's charge over C_s. A
side's top plate during conversion is then

    V = (C_s / C_conv) (integral from vcm to v of C_s(u) / C_s du + sum of its steps)

where C_conv is the capacitance with the preamplifier on and C_s(u) comes from
.ac at five top-plate voltages. The comparator sees V_P - V_N. The worst
differential nonlinearity of the code transitions that these steps give, at
the two codes beside each multiple of 64, is printed as dnl_carry_lsb.

2.3 Sampling
------------

Over one settled period the differential top-plate voltage of the tracking
switches is a series of harmonics of the input. The sampled value of an input
of phase theta is that series at theta, each harmonic taken relative to the
fundamental, and tracking_dbc is the harmonics' power against the
fundamental's. The harmonics measured at 5 MHz are applied at 4.998 MHz. Each
side adds sqrt(kT / C_s) of sampling noise, and each decision the comparator's
noise, from seeded generators (the seed is the corner's name and the sample).

3 Run time
==========

One run took 67 to 88 CPU-seconds in the CI run of section 4, 29
CPU-minutes for its 24 runs, within the 3 CPU-minutes a run that finding 12
of the design review set (the ``model run`` line of each run's command.log,
CPU time of the run and its ngspice processes). In one run at tt outside
signoff, on signoff's header and netlist, model_comparator took about 65 s
and model_dac about 45 s.

4 Results
=========

The table below gives the model's figures in the CI run of commit 90bfd59, one
run without mismatch and five mismatch samples at each corner.

=========  ===========  ================  ============  ============  ============  ==============
Corner     SNDR, dB,    SNDR, dB,         1 mV on the   Agreement at  Tracking,     Carry DNL of
           no mismatch  5 samples         core, ns      1 mV, %       dBc           samples, LSB
=========  ===========  ================  ============  ============  ============  ==============
tt         60.06        59.64 to 60.08    0.620         1.07          -103.2        0.10 to 0.18
ss_cold    60.26        59.19 to 60.25    1.217         2.21          -91.7         0.10 to 0.18
ss_hot     59.73        59.34 to 59.61    1.060         0.82          -95.4         0.10 to 0.18
ff_hot     59.53        59.05 to 59.74    0.445         0.17          -87.9         0.10 to 0.18
=========  ===========  ================  ============  ============  ============  ==============

The limits are 56 dB for sndr (58 dB for sndr_stretch), 15% for
model_agreement and -70 dBc for tracking. "1 mV on the core" is the slower of
the two 1 mV decisions of the extracted core in the model's own deck. The
tracking column is the run without mismatch, and the mismatch samples range
from -84.7 to -106.3 dBc.

The agreement at 1 mV is within 2.3% at every corner. The tracking
distortion is at most -84.7 dBc, well within the -70 dBc budget, and the
worst differential nonlinearity of the arrays at the major carries is
0.18 LSB. Quantisation alone gives 60.96 dB for this record
(measure/spectrum.py's test of an ideal quantiser), so the comparator noise
(0.17 to 0.28 mV rms) and the arrays' mismatch take 0.7 to 1.9 dB.

5 Planted fault
===============

tests/faults/comp_sr_from_ln.patch feeds the COMP_P NAND of the SR latch
from LN instead of its buffer, in latch.sp and in the drawn core alike
(doc/notes/model_fault_search.md). The comparator then leans towards its held
decision, the 1 mV decisions that follow an opposite one come late or not at
all while those of 3 mV and above hardly move, and model_agreement fails. In
the same CI run signoff's faults check counted it as caught.
