==================
nevo-latch CI time
==================

1 Measured runs
===============

CI runs every bench through ``signoff run signoff/nevo_latch.toml`` on one
machine, one ngspice run a core. The machine of these measurements has
8 cores (``nproc``). CPU times are the user time of one run, read with
``time`` around ``signoff sim``. Some were taken while other simulations shared
the machine, which can inflate user time.

The table below gives the CPU time of one run of each bench at tt.

==============  ==============  ===========================================
Bench           CPU, one run    Run
==============  ==============  ===========================================
adc_dc          20 min          ``signoff sim ... adc_dc --corner tt``
adc_sine        67 min          ``signoff sim ... adc_sine --corner tt``
comp_tdec       58 s            ``signoff sim ... comp_tdec``
comp_kick       40 s            ``signoff sim ... comp_kick``
comp_offset     31 s            ``signoff sim ... comp_offset`` (one sample)
comp_noise      4 s             ``signoff sim ... comp_noise``
preamp_op       2 s             ``signoff sim ... preamp_op``
fe_linearity    about 6 min     ``signoff sim ... fe_linearity``
dac_step        about 80 s      ``signoff sim ... dac_step``
boot_stress     about 45 s      ``signoff sim ... boot_stress``
bias_start      about 10 s      ``signoff sim ... bias_start``
==============  ==============  ===========================================

The adc_dc figure is the user time of one run at tt (20 min 8 s); its runs at
the other three corners took 20 to 21 minutes each. The adc_sine figure is the
user time of one run at tt (66 min 59 s).

The whole of ``.ci/run`` of commit aa269a0 on a clean clone with an empty HOME
took 4429 s (74 minutes) of wall time and 214 CPU-minutes. A separate adc_sine
run shared the machine for its first 48 minutes. adc_sine sets the floor of
the wall time, because it is one run of over an hour and signoff starts it
only after the comparator benches.

On a machine with 2 cores the same 214 CPU-minutes would take at least 107
minutes of wall time, close to CI's limit of 120 minutes. The CI time must come
down before the model and the extracted comparator add their runs.

``make signoff`` also runs ``signoff run signoff/comp_core.toml`` (DRC, LVS,
extraction, comp_tdec on the extracted core at four corners and the layout
fault). On commit 9516ffa it took 46 s of wall time and 2 min 49 s of user time.
The converter benches that hold comp_core now simulate its extraction, and
their run times have not been measured again.

2 Against the plan
==================

The plan put the whole CI run near 25 minutes, with 7 CPU-minutes for an adc_dc
run and 20 for adc_sine. The measured runs are longer for three reasons.

- Device evaluation dominates. ngspice spends about 80% of a run in loading the
  PSP devices, about 13 us a device and iteration, so the 46 kit flip-flops of
  the synthesised logic make adc_sine several times slower than adc_dc, whose
  logic is co-simulated.
- ngspice takes the print step of ``.tran`` as its largest step unless a
  largest step is given. The first decks walked every quiet stretch in 20 ps
  steps. Bounding the step at 250 ps cut the time points by a factor of two
  to four (doc/notes/adc_run_time.md).
- adc_sine needs the simulator's default reltol of 1e-3 to stay near one
  CPU-hour. At the configuration's 1e-4 a run was projected at over two
  CPU-hours.

The 60 comp_offset samples cost about 31 CPU-minutes against the 20 planned,
and fe_linearity alone costs about 24 CPU-minutes over its four corners against
the 8 planned for all four own benches.
