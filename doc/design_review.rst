==================================
nevo-latch design review findings
==================================

1 Findings on the plan
======================

Before design work the plan was worked through concrete cases at the worst
corner, and only faults that could be shown with a failing case were kept. The
table below keeps each finding with the fix taken into the design and the
bench that covers it. Every bench named here runs in CI through
``signoff run signoff/nevo_latch.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Preamplifier on while sampling: 10 to 14 fC of input-dependent gate
       charge of the 10 x 0.8 um pair lands on the floating top plates, an
       S-shaped error of 5 to 8 mV (INL 1.8 to 3.5 LSB, SNDR 47 to 52 dB).
     - high
     - While SAMPLE is high the preamplifier's tail current is steered to VDD
       and its common source is pulled to VDD, so the pair is in cut-off at the
       sampling instant. Steering the tail rather than switching it off keeps
       VBN still when the pair turns on. Top-plate capacitance present at the
       sampling instant is held to 3% of the array.
     - fe_linearity (resid_lsb, parasitic_pct), adc_dc (conversion_inl,
       conversion_gain) at every corner, adc_sine (conversion_sine) at tt
   * - 2
     - VCM switch at ss_cold: a switch conducting at 0.65 V has almost no gate
       drive, sits in the return path of every bit step and leaves the b8 step
       tens of mV off (missing codes near 256 and 768).
     - high
     - The VCM state is half of every unit at VREFP and half at VREFN, each
       half a minimum cap_cmim driven by an inverter between VREFP and VREFN.
       No switch conducts at 0.65 V.
     - dac_step at every corner, adc_dc at ss_cold
   * - 3
     - DAC reach at ff_hot: with the array at cap_bcs and 5.5% of top-plate
       parasitics the reach drops below 0.95 of full scale, so endpoints at
       0.95 clip (gain error 5.14%, INL 2.1 LSB).
     - high
     - Top-plate capacitance at the sampling instant at most 3% of the array
       at cap_bcs. adc_dc holds its inputs within plus and minus 0.9 of full
       scale.
     - adc_dc at ff_hot, fe_linearity (parasitic_pct) at every corner
   * - 4
     - CI time: a 512-cycle wait after EN makes adc_sine 720 cycles long and
       past the time-out of one run.
     - high
     - Conversions start with the first cycle 0 after EN. READY flags the bias
       start-up 320 cycles later and no bench waits for it.
     - adc_sine at tt, timed in doc/ci_time.rst
   * - 5
     - Bit cycle at the slow corner: flip-flop, break-before-make gate and
       buffer take 0.87 ns, and the MSB step leaves 0.9 to 1.4 LSB at the next
       decision.
     - medium
     - No break-before-make gate. DAC bits leave the flip-flops through at most
       one kit buffer. DAC step time constant at most 0.25 ns.
     - dac_step at ss_cold (kit-cell drivers), adc_dc at ss_cold
   * - 6
     - Logic power: 50 flip-flops clocked at 130 MHz take about 210 uW.
     - medium
     - Registers written once a conversion sit behind kit clock gates. The
       logic is supplied apart in the power bench. The DAC-bit flip-flops are
       still clocked every cycle, so the logic draws more than its 100 uW
       share (listed in signoff/pending) while the whole converter meets its
       power row.
     - adc_sine (power_mw, logic_power_mw printed apart)
   * - 7
     - Bootstrap stress at ff_hot: the boosted gate reaches about 2.3 V and a
       plain gate pull-down sees 2.37 V across it.
     - medium
     - Gate to VDD first and boost after, and a cascode with its gate at VDD in
       the pull-down. Every device stays within 1.65 V.
     - boot_stress (vmax_v) at every corner
   * - 8
     - Preamplifier at ss_hot: the constant-gm tail rises with temperature, the
       load drop reaches 0.57 V, and the dynamic amplifier's pair sits at its
       threshold.
     - medium
     - Load drop at most 0.35 V at ss_hot, output common mode at least 0.73 V
       at every corner, tail at most 100 uA at ff_hot.
     - preamp_op (gain, tail_ua, vocm_v, tau_ns) at every corner, comp_tdec at
       ss_hot
   * - 9
     - Power-up with EN high: a start-up that needs the EN edge passes a bench
       that raises EN late, then stays at zero current at a real power-up.
     - medium
     - bias_start ramps the supply in 100 ns and in 10 us with EN high from the
       start, and raises EN once with the supply up.
     - bias_start (startup_time, startup_current) at every corner

2 Findings of the second review
===============================

A second reading of the plan found the case below. It held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Converter benches that raise EN at the start finish before the bias
       has settled (up to 2 us against 0.8 and 1.6 us of run), so a correct
       converter may fail, and the power figure is read with the bias and
       preamplifier below their final current.
     - medium
     - adc_dc and adc_sine start from an operating point with EN high and
       RST_N low, so the bias is settled at time zero. Each prints the bias
       reference current at the start of the run against a row, discards the
       first conversion after reset, and averages power over whole
       conversions after it.
     - adc_dc and adc_sine (bias_ua printed, bias_settle_pct against the own
       rows adc_bias and adc_sine_bias)

3 Findings of the third review
==============================

A reading of the plan for corners, layout, model and flow, against the first
cut as built and its measured figures, found the cases below. Each is entered
with the run that shows it fixed, or the reason that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - adc_sine sets CI's wall time. 67 CPU-minutes for 17 conversions, and
       signoff started it after the comparator benches, so CI took 74
       minutes.
     - high
     - adc_sine converts eight times and keeps seven samples of a 3-in-7
       sine at 4.29 MHz, with the synthesised logic on transistors and the
       power figure, so one run takes 21 to 24 minutes. adc_dc restores
       ngspice's truncation tolerance, which its XSPICE devices had lowered,
       and halves its time with the same codes. trap and KLU were measured on
       whole runs and are used by no bench. signoff queues runs in the order
       of the locked rows, so adc_sine starts about 4 minutes in rather than
       first, which stands in signoff/pending as a tool item.
     - The final ``.ci/run`` (1775 s on 8 cores, longest run adc_sine at
       24.4 minutes) and the profiles and run times in doc/ci_time.rst
   * - 12
     - A model run as planned (decision time at four inputs, offset, noise,
       DAC weights and the front end's charge error at three inputs) costs
       about 5.8 CPU-minutes, so 24 runs add about 139 CPU-minutes to CI.
     - high
     - Per sample the model simulates only what mismatch changes (DAC
       weights, offset, noise), takes kickback from its decision-time deck
       and the front end's gain from the top-plate capacitance, and is timed
       on one real run before it is budgeted.
     - The model simulates per run the comparator's offset, decision time
       and kickback in one deck, the arrays' steps and capacitance in
       another, the noise and the switches' tracking. Its runs took 89 to
       164 CPU-seconds in the CI run of commit 60a2861, 24 runs in 45
       CPU-minutes (doc/model.rst, doc/ci_time.rst).
   * - 13
     - No bench showed the delay from the falling edge of CLK to the DAC
       inverters at ss_cold, where a clock gate on the DAC-bit registers
       would add 0.11 to 0.22 ns to about 0.7 ns.
     - medium
     - dac_step drives bits 8 and 7 from CLK through 50 ohm, the logic's
       clock inverter, its flip-flops and bit buffers, into both arrays and
       the comparator, and reads the residue at the next CLKC rise. Without a
       gate the bit-8 line moves 0.616 ns after CLK falls at ss_cold and the
       residue is 0.012 LSB. With the gate the bit-8 line moves 0.813 ns
       after CLK falls at ss_cold and the residue is 0.018 LSB. The flow's
       constraints bound the bits against the next CLKC rise at its port
       (doc/notes/flow_dac_bound.md).
     - dac_step (resid_lsb, delay_b9_ns, delay_b8_ns) at every corner;
       sar_flow setup slack
   * - 14
     - The preamplifier pair's ABBA BAAB order cannot be drawn in one
       diffusion, because the strip between fingers 4 and 5 is a drain of
       both devices and shorts OUTP to OUTN.
     - medium
     - The pair is one diffusion of dummy A A B B B B A A dummy with the
       common-source strips outermost, and the dummies have drain, gate and
       source on the common source. The dynamic amplifier's pair is a cross
       quad of separate diffusions, with the cascodes in a row above it.
     - signoff/comp_core.toml (drc, lvs: 68 devices, the dummies dropped),
       decision time on the extracted core at every corner
   * - 15
     - Two crossings could not be kept as rows as planned: ``at`` reaches
       only vdd and temp, and no ``at`` reaches the resistor and capacitor
       corners.
     - medium
     - ff at 1.08 V is ff_hot with ``at = {vdd = 1.08}``, ff cold is ff_hot
       with ``at = {temp = -40}``, and the passive crossings are corners of
       tools/crossings.toml, outside signoff/, so that CI does not run every
       row at them.
     - ``make crossings``, doc/crossings.rst. The preamplifier misses its
       output common mode at ff, 1.08 V, 105 C and its gain at ff, 1.32 V,
       -40 C, and both stand in signoff/pending.

4 Faults of the released design
===============================

The table below keeps the faults found in the released design with their
repair and the bench that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - Kickback was measured at +-1 mV only. At +-0.78 V the comparator
       kicked the top plates by 1.56 mV at ff_hot.
     - high
     - Tail cut with the cascodes, clamps from VDD, pair halved.
     - comp_kick, +-1 mV to +-0.78 V
   * - 16
     - XN and XP floated between decisions: codes 3 LSB off at b8 carries
       (ss_hot; ff, 1.08 V, 105 C).
     - high
     - PMOS equaliser across XN and XP while CLKC is low.
     - adc_dc carry codes, conversion_inl_ff_low
   * - 17
     - comp_kick's top plates were bare capacitors. On the arrays the
       kickback was 0.466 mV at ss_hot.
     - high
     - Preamplifier pull-up beside its tail, dynamic-amplifier tail
       order swapped, XN and XP crossed the other way.
     - comp_kick on the arrays
