==================
nevo-latch CI time
==================

1 Runs and how they are timed
=============================

CI runs ``signoff run signoff/nevo_latch.toml`` on one machine with 8 cores,
one ngspice run a core, and ``signoff run signoff/comp_core.toml`` before it.
The profiles and CPU times of sections 2 to 4 were measured on the schematic
netlists with estimated wire loads, before the comparator core was drawn.
Since then every bench that holds comp_core simulates its extraction
(capacitance only), which adds wiring capacitance but no nodes, and section 7
gives the times of the final run on it. The model is not built yet.

signoff/comp_core.toml runs DRC, LVS, extraction, comp_tdec on the extracted
core at four corners and the layout fault. On its own it took 46 s of wall time
and 2 min 49 s of user time.

Two kinds of figure are given. The CPU time of a bench is the user time that
``/usr/bin/time -v`` reported around one ``signoff sim signoff/nevo_latch.toml
BENCH --corner CORNER`` (ngspice 45, one thread). The profiles in section 2
come from a copy of the run's deck run alone in ngspice 45 with ``rusage all``
added, so that time points, Newton iterations and the time spent in load and
factor can be read. Every run shared the machine with other simulations, so
CPU times vary from run to run (adc_dc under the old settings took 898 s here
against 1208 s in the first cut's measurement). Time points and iterations do
not vary, so the choices below rest on them where the times are close.

2 Profiles
==========

2.1 adc_dc
----------

The first 40 ns of adc_dc at tt (3675 equations) gave the figures below. The
configuration runs every deck under gear with Sparse. The co-simulated logic
holds XSPICE devices, and ngspice then lowers the truncation tolerance trtol
from 7 to 1 for the whole circuit (doc/notes/adc_dc_trtol.md). The deck's
``set xtrtol=7`` restores the default.

======================  ========  ========  ==========  =======  =======  =======
Settings                Accepted  Rejected  Iterations  Load, s  Factor,  Total,
                        points    points                         s        s
======================  ========  ========  ==========  =======  =======  =======
gear, Sparse, trtol 1   1379      489       6291        28.0     2.56     34.0
trap, Sparse, trtol 1   1067      354       4946        22.3     2.10     27.1
gear, KLU, trtol 1      1383      490       7302        29.1     2.05     34.9
trap, KLU, trtol 1      1092      358       6130        22.8     1.54     27.1
gear, Sparse, trtol 7   754       209       3580        11.1     0.81     13.3
trap, Sparse, trtol 7   594       142       2796        11.2     0.83     13.4
======================  ========  ========  ==========  =======  =======  =======

Device load is over 80% of the time and the factor under 8%, so KLU gains
nothing here. The truncation tolerance is the main lever. trap stopped with
"timestep too small" at ss_cold (doc/notes/adc_dc_trap_ss_cold.md).

2.2 fe_linearity
----------------

A whole fe_linearity run at tt (3213 equations, 323 ns) gave the figures
below. The deck gave no largest step, so ngspice took the 10 ps print step as
its largest (doc/notes/fe_linearity_step.md).

=========================  ========  ========  ==========  =======  =======  =======
Settings                   Accepted  Rejected  Iterations  Load, s  Factor,  Total,
                           points    points                         s        s
=========================  ========  ========  ==========  =======  =======  =======
gear, Sparse, 10 ps step   32575     60        71992       226.5    22.96    278.6
gear, Sparse, 250 ps step  2355      391       9089        23.7     2.13     28.3
trap, Sparse, 250 ps step  2055      266       7701        23.8     1.99     28.5
trap, KLU, 250 ps step     2089      284       11211       33.3     2.69     39.8
=========================  ========  ========  ==========  =======  =======  =======

2.3 comp_offset
---------------

One comp_offset run is nine transients of 10.7 ns, one a bisection step. The
table below sums the nine for sample 1 at ss_hot (seed 1). The user time of a
whole run includes about 4 s of parsing and operating points.

=========================  ========  ========  ==========  =======  =======  =======
Settings                   Accepted  Rejected  Iterations  Load, s  Factor,  Total,
                           points    points                         s        s
=========================  ========  ========  ==========  =======  =======  =======
gear, Sparse, 50 ps step   3072      581       11912       11.7     0.36     12.5
trap, Sparse, 50 ps step   2595      381       9475        14.2     0.38     15.2
gear, KLU, 50 ps step      3072      581       11912       15.3     0.50     16.5
trap, KLU, 50 ps step      2595      381       9475        11.6     0.39     12.6
gear, Sparse, 250 ps step  2038      612       10135       13.4     0.36     14.3
trap, Sparse, 250 ps step  1511      388       7573        9.9      0.28     10.5
=========================  ========  ========  ==========  =======  =======  =======

The load times follow the machine's load more than the settings. trap saves a
fifth of the iterations and gave the same offset for samples 1 to 3 at ss_hot.
trap with a 250 ps step moved sample 1 by one bisection step (0.0625 mV).

2.4 adc_sine
------------

adc_sine converts eight times, and the post script keeps the last seven. The
first 40 ns at tt (10,977 equations, most of them in the 160 kit cells of the
synthesised logic) gave the figures below.

=============  ========  ========  ==========  =======  =======  =======
Settings       Accepted  Rejected  Iterations  Load, s  Factor,  Total,
               points    points                         s        s
=============  ========  ========  ==========  =======  =======  =======
gear, Sparse   412       68        2168        53.7     6.60     64.3
gear, KLU      415       67        2477        62.7     2.80     68.6
=============  ========  ========  ==========  =======  =======  =======

KLU cuts the factor time by 58% but takes 14% more iterations, so on this
piece it gains nothing. Whole runs gave the same, as the next table shows.
Rows marked phase 22 are the deck with its first phase, and the others the
deck as it stands (15.6 degrees, doc/notes/adc_sine_phase.md). The two runs
of the deck as it stands under gear gave the same seven codes, fit_err_lsb
0.3412 (Sparse) and 0.3408 (KLU), and power_mw 0.3211 under both.

=======================  =============  ==============================================
Settings                 User time, s   Run
=======================  =============  ==============================================
gear, Sparse             1488           phase 22, the deck alone in ngspice, 8905
                                        accepted and 1734 rejected points
trap, KLU                1084           phase 22, ``signoff sim``, rings
trap (xmu 0.4), Sparse   1176           the deck alone in ngspice, still rings,
                                        fit_err_lsb 1.74
gear, KLU                1279           ``signoff sim``
gear, Sparse             1258           the deck alone in ngspice, 8851 accepted and
                                        1735 rejected points, 48,294 iterations,
                                        1033 s load, 150 s factor
gear, Sparse             1258           ``signoff sim``, the deck as committed
=======================  =============  ==============================================

The phase-22 run under gear and Sparse took 49,143 iterations against 48,294
for the deck as it stands, 2% more, but 18% more time. The difference is the
load of the shared machine, not the deck.

3 Chosen settings
=================

Each deck that gains from a setting carries it on its own ``.option`` or
``.control`` line, and the configuration's ``[spice]`` options stay as they
were (gear, reltol 1e-4). No deck sets KLU, so comp_noise and its ``.noise``
analysis are untouched. The log of every adc_dc run says ``Override trtol to
7 for xspice 'A' devices``, which shows that ngspice took the setting.

The table below gives the settings and the figures that were compared under
the old and the new settings at the same corner.

==============  ==================================  ==========================================
Bench           Setting                             Figure under old and new settings
==============  ==================================  ==========================================
adc_dc          ``set xtrtol=7``                    tt: codes 41, 176, 311, 445, 579, 713, 848,
                                                    982 under both, inl_lsb 0.4192 and
                                                    gain_err_pct 2.105 under both (898 s and 434 s).
                                                    ss_cold: codes 42, 177, 311, 445, 579, 713,
                                                    847, 981 under both, inl_lsb 0.4752 and
                                                    gain_err_pct 1.888 under both (895 s and
                                                    549 s)
fe_linearity    largest step 250 ps                 tt: resid_lsb 0.0379 and 0.0367,
                                                    parasitic_pct 2.1620 and 2.1617 (242 s and
                                                    29 s). ss_cold: resid_lsb 0.0244 and
                                                    0.0248, parasitic_pct 1.9704 and 1.9708
                                                    (215 s alone in ngspice and 24 s)
adc_sine        none (gear, Sparse, reltol 1e-3     The cut comes from the seven kept samples
                as before)                          alone (section 2.4)
==============  ==================================  ==========================================

trap was tried on every costly deck and is used by none. It stopped adc_dc at
ss_cold, it made the supply currents of adc_sine ring (a point-to-point zigzag
at over half the time points, doc/notes/adc_sine_trap.md), and it saved no
time in fe_linearity. In comp_offset it saves at most a fifth of a 20 s run,
which does not pay for the risk, so that deck is unchanged. KLU saved no time
in any deck.

4 CPU time of the benches
=========================

The table below gives the user time of one run of each bench at tt after
these changes, each from one ``signoff sim`` of the deck as it is committed.
comp_offset ran with ``--samples 0``, which is one run without mismatch. Its
mismatch runs took 21 s a sample at ss_hot and 18 s at ss_cold (three samples
each, ``--samples 3``).

==============  ============  ============
Bench           Before, s     After, s
==============  ============  ============
adc_sine        4019          1258
adc_dc          898           434
fe_linearity    242           29
comp_tdec       41            41
comp_kick       30            30
comp_offset     18            18
dac_step        49            49
boot_stress     35            35
bias_start      6             6
comp_noise      3             3
preamp_op       2             2
==============  ============  ============

The adc_sine figure before is the user time of the first cut's run of 16 kept
samples (66 min 59 s). The adc_dc and fe_linearity figures before are the same
decks under the old settings, and the decks that did not change show one
figure in both columns. adc_dc at the other corners took 549 s at ss_cold
(the deck alone in ngspice), 459 s at ss_hot and 409 s at ff_hot.

5 Order of the runs
===================

A bench's ``minutes`` key is only its time-out, as ``signoff help spec``
says ("A run may take 30 minutes (minutes = N)"). signoff's documentation does
not describe the order of the runs. Reading the installed signoff shows that
it collects the runs that the ``[[spec]]`` rows need, row by row, with the
rows of the locked limits file first, and hands them in that order to a pool
of as many workers as there are cores. Neither ``minutes`` nor the order of the ``[[bench]]``
entries changes this.

adc_sine serves the seventh row (conversion_sine), so it is queued behind 76
runs: comp_tdec, comp_kick and comp_noise at four corners, the 60 mismatch
samples of comp_offset and adc_dc at four corners. The project can't move it
to the front, because the row order is set by the locked file. The 72
comparator runs take about 24 CPU-minutes, about 3 minutes on 8 cores, and
adc_dc's four runs start within that time, so adc_sine starts about 3 to 4
minutes after the sign-off's simulations begin. The order can be seen in a
run's files. Every run folder holds ``run.log.cmd``, written as the run
starts, so the command below lists the runs in the order in which they
started.

::

    ls -l --time-style=+%T build/signoff/nevo_latch/spec/*/*/run.log.cmd | sort -k6

6 Estimate of the whole CI
==========================

The table below adds up the runs of one ``signoff run`` of the configuration
as it stands, from the CPU times of section 4. The adc_dc line uses the four
measured corners. Other benches are taken at their tt time at every corner.

================================================  =====  ========
Part                                              Runs   CPU, min
================================================  =====  ========
adc_sine                                          1      21.0
adc_dc                                            4      30.9
comp_offset                                       60     19.5
comp_tdec, comp_kick, comp_noise                  12     4.9
fe_linearity, dac_step, boot_stress, preamp_op    16     7.7
bias_start, with its fault                        8      0.8
logic benches and their fault                     3      0.1
Total                                                    84.9
================================================  =====  ========

That is 85 CPU-minutes against 214 before. Packed on 8 cores it would
take about 11 minutes, but the wall time is set by adc_sine, which
starts 3 to 4 minutes in and runs for about 21 minutes, so the sign-off takes
about 25 minutes, and ``.ci/run`` that plus the package installation and the
build, which were not timed here.

Still to come are the model (planned at about 70 CPU-minutes in 24 runs),
the extracted comparator (its own configuration with DRC, LVS, extraction and
comp_tdec at four corners, a few CPU-minutes, and a little more wiring in
every comparator and converter run) and the faults of the model and the
layout (about 15 CPU-minutes if the model's fault is aimed at
model_agreement, which has no samples). That brings the total near
175 CPU-minutes, or about 22 minutes on 8 cores. The model's
rows come after adc_sine's, so its runs fill the other seven cores while
adc_sine runs. The estimate for the whole ``.ci/run`` is then about 30
minutes, set by adc_sine's start, its own 21 to 23 minutes and the build,
which is within the limit of 40 minutes and near the aim of 30. No single run
is over 30 CPU-minutes. adc_sine's time-out is 40 minutes and adc_dc's the
default of 30, so a run that slows to about twice its measured time fails
instead of stretching CI.

7 Wall time of the final run
============================

``.ci/run`` of commit 3b2439a ran on a clean clone with an empty HOME, on a
machine with 8 cores (``nproc``), and printed ``ci wall time: 1775 s on 8
cores``, 29.6 minutes. Its sign-off ended SIGNOFF PASS for
signoff/comp_core.toml and SIGNOFF OPEN for signoff/nevo_latch.toml, whose
open items are those of signoff/pending. Every bench that holds comp_core
simulated its extraction in this run.

The run's own times were read from its run folders: each run's start is the
time of its ``run.log.cmd`` and its end the time of the last file that it
wrote. Every run is one ngspice thread and at most eight ran at once, so these
times stand in for CPU time. The table below adds them up by bench.

==============  =====  =============
Bench           Runs   Time, min
==============  =====  =============
adc_dc          4      34.2
comp_offset     60     25.7
adc_sine        1      24.4
dac_step        4      10.8
comp_tdec       4      2.7
boot_stress     4      2.6
fe_linearity    4      2.2
comp_kick       4      2.2
bias_start      4      0.4
comp_noise      4      0.1
preamp_op       4      0.0
Total           97     105.5
==============  =====  =============

The longest single run was adc_sine at tt, 24.4 minutes. It started 3 minutes
55 s after the first simulation of signoff/nevo_latch.toml, behind the
comparator runs, the comp_offset samples and adc_dc, as section 5 expects, and
its end set the end of the sign-off. signoff/comp_core.toml ran before it and
took about one minute, and the faults of both configurations took 9 s.

==============================  ==========================================
Quantity                        Value
==============================  ==========================================
Wall time of ``.ci/run``        1775 s (29.6 min) on 8 cores, commit 3b2439a
Longest single run              adc_sine at tt, 24.4 min
Simulation time of the runs     105.5 min, added up as above
==============================  ==========================================

``.ci/run`` was run once more, in the same way, on commit a6eeb49, which adds
a test of the boot_stress device table and changes no deck's circuit or
stimulus. It printed ``ci wall time: 1783 s on 8 cores`` (29.7 minutes), every
figure of spec/values.csv equal to the run above, 97.5 minutes of run time
added up as above, and adc_sine at tt again the longest run at 24.9 minutes.

dac_step takes 2.7 minutes a run since it drives its bits through the logic's
kit cells, against 49 s for the earlier deck in section 4.

8 Run with the model, the flow and the gated logic
==================================================

``.ci/run`` of commit 60a2861 ran on a clean clone with an empty HOME on 8
cores and printed ``ci wall time: 1852 s on 8 cores``, 30.9 minutes. This run adds the model's 24
runs, the logic's OpenROAD flow and the model's planted fault, and carries the
clock-gated logic. Its sign-off ended SIGNOFF PASS for signoff/comp_core.toml
and SIGNOFF PASS for signoff/nevo_latch.toml. signoff/pending still holds the
logic's power share, two crossings outside CI and three tool items, none of
which signoff judges. The times below were read from its run folders as in
section 7 (each run's start is its ``run.log.cmd`` or ``command.log.cmd``, its
end the last file that it wrote).

==============  =====  =============
Bench           Runs   Time, min
==============  =====  =============
model           24     45.8
adc_dc          4      27.0
comp_offset     60     22.8
adc_sine        1      21.3
dac_step        4      12.2
boot_stress     4      2.8
sar_flow        1      2.5
fe_linearity    4      2.2
comp_tdec       4      2.1
comp_kick       4      1.4
bias_start      4      0.4
comp_noise      4      0.1
preamp_op       4      0.0
logic benches   2      0.0
Total           124    140.6
==============  =====  =============

The model's runs took 89 to 164 CPU-seconds each by their own count (45
CPU-minutes in all), against the 70 CPU-minutes planned. adc_sine at tt was
again the longest single run, 21.3 minutes, and started 3.4 minutes after the
first simulation. The model's runs come after it in signoff's order and filled
the other cores while it ran, and sar_flow started 13.4 minutes in. The
spec check took 1483 s and the faults of signoff/nevo_latch.toml 313 s,
most of it the model's fault, which reruns the model at four corners on a
copy whose comparator core is drawn again and extracted.

==============================  ==========================================
Quantity                        Value
==============================  ==========================================
Wall time of ``.ci/run``        1852 s (30.9 min) on 8 cores, commit 60a2861
Longest single run              adc_sine at tt, 21.3 min
Simulation time of the runs     140.6 min, added up as above
==============================  ==========================================

9 Run with the routed logic and the full-scale kickback bench
==============================================================

``.ci/run`` of commit 540be03 ran on a clean clone with an empty HOME on 8
cores and printed ``ci wall time: 1048 s on 8 cores``, 17.5 minutes. Its
sign-off ended SIGNOFF PASS for signoff/comp_core.toml and SIGNOFF OPEN for
signoff/nevo_latch.toml, whose only failed item is logic_power, which stands
in signoff/pending. The locked rows now list the whole-converter rows first,
so adc_power, adc_sine and the four adc_dc runs started with the first
simulations. The times below were read from its run folders as in section 7.

==============  =====  =============  ================
Bench           Runs   Time, min      Longest run, min
==============  =====  =============  ================
model           24     30.0           1.5
adc_dc          4      15.9           4.2
comp_offset     60     13.7           0.3
adc_power       1      12.9           12.9
comp_kick       4      9.1            2.4
dac_step        4      4.7            2.4
adc_sine        1      3.5            3.5
comp_tdec       4      1.5            0.4
fe_linearity    4      1.3            0.4
boot_stress     4      1.3            0.3
logic_idle      1      1.2            1.2
other benches   15     0.4            0.1
Total           126    95.5
==============  =====  =============  ================

comp_kick runs eight slots, from +-1 mV to +-0.78 V, beside a second front
end whose comparator does not evaluate, so a run takes 2.3 minutes against
about 0.5 minutes for the earlier two slots of one front end. adc_power at tt
was the longest single run at 12.9 minutes, against the 30-minute limit of one
run.

``.ci/run`` was run once more in the same way on commit 8eff2d4, which changes
documents and signoff/pending only. It printed ``ci wall time: 1100 s on 8
cores`` and a spec/values.csv equal to that of 540be03.

10 Run with the carry conversions
=================================

adc_dc now converts 34 times, the eight held levels, a repeat of the lowest
and the six codes around each b8 and b7 carry, and conversion_inl_ff_low runs
it at ff, 1.08 V, 105 C as well (doc/notes/comp_memory.md). ``.ci/run`` of
commit 90bfd59 ran on a clean clone with an empty HOME on 8 cores and printed
``ci wall time: 1718 s on 8 cores``, 28.6 minutes. Its sign-off ended SIGNOFF
PASS for signoff/comp_core.toml and SIGNOFF OPEN for signoff/nevo_latch.toml,
whose only failed item is logic_power, which stands in signoff/pending. The
times below were read from its run folders as in section 7.

==============  =====  =============  ================
Bench           Runs   Time, min      Longest run, min
==============  =====  =============  ================
adc_dc          4      61.6           16.3
adc_dc, parts   4      27.9           7.0
model           24     30.1           1.6
comp_offset     60     14.1           0.3
adc_power       1      12.9           12.9
comp_kick       4      9.6            2.5
dac_step        4      4.8            2.3
adc_sine        1      4.1            4.1
comp_tdec       4      1.6            0.4
boot_stress     4      1.4            0.4
logic_idle      1      1.3            1.3
fe_linearity    4      1.1            0.3
other benches   15     0.4            0.1
Total           130    170.9
==============  =====  =============  ================

The simulations took 23.8 minutes from the first start to the last end. signoff
hands out the runs of the locked rows first, so the four runs of
conversion_inl_ff_low, one carry each ("parts"), started 16.8 minutes in,
once the locked adc_dc runs were nearly done, and took 7.0 minutes side by
side. The ``.ci/run`` of commit a172506, where that row was one run of all
four carries, printed 2483 s: that run started about 19 minutes in, after the
locked adc_dc runs, and ran nearly alone for most of the rest. The longest single run is adc_dc at 16.3 minutes,
against the 30-minute limit of one run.

``.ci/run`` was run once more in the same way on commit 3db762f, which
changes documents, a device comment, the Makefile's converter target and
signoff/pending. It printed ``ci wall time: 1935 s on 8 cores`` and a
spec/values.csv equal to that of 90bfd59. Every run took about 12% longer
than in the run above: the four adc_dc runs 72.2 minutes (longest 19.4), the
four parts 31.7 (longest 8.2), the model 33.7, and all 130 simulations 194.0
minutes, with 9.9 minutes more in the planted faults and 1.8 in
signoff/comp_core.toml. With the build, these come to a little over 200 of
the 220 CPU-minutes that a run may take. The time of each simulation is that
of its run folder, which is its CPU time at most, since each is one ngspice
thread and no more than eight ran at once; the build's CPU time was not
measured.

11 Run with short parts and unbuffered logic outputs
====================================================

The ``.ci/run`` of commit 7256fdb took 220.0 minutes in its 130 simulations,
on top of the planted faults and signoff/comp_core.toml, so the whole run was
most likely over the 220 CPU-minutes allowed; the model's own CPU count for
its 24 runs was a third above that of the run on 90bfd59 for the same work.
Two changes cut work without changing any input, device of the converter or
tolerance:

- conversion_inl_ff_low's four parts had each converted the same eight fixed
  levels at the same instants before their carries began. Parts 1 to 3 now
  convert only the end points and the repeat before their carry (10
  conversions against 16).
- sar_cosim's twelve kit buffers on DOUT, DONE and READY loaded nothing and
  sat on the wrapper's ideal supply. They were 48 of adc_dc's 459 transistors,
  and callgrind counted 9.1% fewer instructions without them over the first
  40 ns of an adc_dc part (51.1 against 56.1 billion) in the same 3441
  iterations. adc_dc at tt gave the same 33 codes and figures without them,
  and adc_sine at tt the same fit_err_lsb of 0.428 LSB (``signoff sim``,
  comparator core extracted).

A profile of part 0 at ff, 1.08 V, 105 C (``rusage all``, 445 s) gave 85%
of its time to loading the matrix, 41,762 time points of which 9,471 were
rejected, and 155,513 iterations; ``perf`` over the first 200 ns of the same
deck gave half of all samples to the PSP model. The largest step changed
little: 200 ps, 400 ps and 1 ns took 445, 444 and 434 s with the same
end-point codes, so it stays at 200 ps. Those first 200 ns, unchanged, took
64 to 104 s of user time in four runs at different times, alone or beside up
to three others, so CPU times on this machine vary by a third or more with
its load.

``.ci/run`` of commit 80eed1c ran on a clean clone with an empty HOME on 8
cores and printed ``ci cpu time: 10042 s user, 68 s system`` (168.5
CPU-minutes for the build, the tests, every sign-off run and the planted
faults; the apt and pip installs before them are not counted) and ``ci wall
time: 1668 s on 8 cores``. It ended SIGNOFF PASS for
signoff/comp_core.toml and SIGNOFF OPEN for signoff/nevo_latch.toml, whose
only failed item is logic_power, in signoff/pending. Every other figure in spec/values.csv
equals that of 90bfd59 but the five bias settling figures, which moved by
less than 0.0001 percentage points (0.0184% to 0.0183% at tt, limit 5%). The run folders give the times below.

==============  =====  =============  ================
Bench           Runs   Time, min      Longest run, min
==============  =====  =============  ================
adc_dc          4      54.1           14.7
model           24     30.5           1.5
adc_dc, parts   4      20.4           7.0
comp_offset     60     17.0           0.4
adc_power       1      13.2           13.2
comp_kick       4      9.1            2.3
dac_step        4      5.5            2.5
adc_sine        1      3.7            3.7
fe_linearity    4      1.7            0.5
comp_tdec       4      1.5            0.4
boot_stress     4      1.5            0.4
logic_idle      1      1.3            1.3
other benches   15     0.4            0.1
Total           130    159.8
==============  =====  =============  ================

Part 0 of conversion_inl_ff_low took 7.0 minutes and parts 1 to 3 4.3 to 4.6.
The simulations took 23.2 minutes from the first start to the last end.
adc_sine, adc_power, the four adc_dc runs and the first model runs started in
the run's first seconds.

The ``.ci/run`` of commit 8be2ddb, which changes documents and a test only,
printed ``ci cpu time: 10187 s user, 66 s system`` (170.9 CPU-minutes) and
``ci wall time: 1649 s on 8 cores``, with the same verdicts and a
spec/values.csv equal to that of 80eed1c.

12 comp_kick on the arrays
==========================

comp_kick now holds two front ends on four arrays (1026 cap_cmim each, every
one with its own internal node) and ten decisions. One run at ss_hot took
9.5 minutes of user time alone (``signoff sim signoff/nevo_latch.toml
comp_kick --corner ss_hot`` on commit f47032a), against 3.9 minutes for the
bench on bare capacitors, so it has a 30-minute time-out. It was not profiled
and nothing was cut. The ``.ci/run`` of commit 3a345e4 ran on a machine that
carried up to eleven other simulations beside it. There adc_dc and adc_power
ran out of their time-outs, and it printed ``ci cpu time: 24561 s user, 122 s
system``, which that load inflates. No unloaded run of the redrawn core has
been timed yet, so the budget of the bench table above is not measured for it.
