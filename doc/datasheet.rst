=====================
nevo-latch datasheet
=====================

1 Description
=============

nevo-latch is a 10-bit, 10 MS/s differential SAR converter for SG13G2
microcontrollers. Two bootstrapped NMOS switches sample the inputs onto the top
plates of two binary cap_cmim arrays. Each bit then moves from its VCM state to
VREFP or VREFN, so the comparator's input common mode stays at the sampled
0.65 V. The comparator is a resistively loaded NMOS preamplifier, a dynamic
amplifier and a cross-coupled latch with an SR output latch. The dynamic
amplifier follows Section VI.B and Fig. 17 of "A 14-bit 250 MS/s pipelined ADC
in 180 nm CMOS with a parasitic-optimised bootstrapped SHA and low-cost
foreground calibration": small cascodes between its input pair and the latch
nodes are cut off once the latch fires, and a PMOS pull-up holds the latch's
common source high during reset. A constant-gm bias feeds the preamplifier,
and synchronous SAR logic runs each conversion from the 130 MHz clock.

Every figure in this datasheet comes from transistor-level simulation of the
schematic netlists, with estimated wire loads, and names the run that made it.
The comparator core has since been drawn (doc/notes/comp_core_layout.md), and
the benches that hold it now simulate its extraction, but no figure below comes
from that layout yet. The model that carries the SNDR rows is not built.

2 Operating conditions
======================

The converter is specified over the conditions below.

============================  =================================================
Quantity                      Value
============================  =================================================
Supply VDD                    1.08 to 1.32 V, 1.2 V typical
Temperature                   -40 to 105 C
Clock CLK                     130 MHz, full swing
References                    VREFN 0.25 V, VCM 0.65 V, VREFP 1.05 V
Input                         1.6 V peak-to-peak differential, common mode VCM
LSB                           1.5625 mV
Conversion                    13 clock cycles, 2 of them for sampling
Output code                   floor(Vdiff / LSB) + 512, clipped to 0..1023
============================  =================================================

The corners simulated are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 105 C) and ff_hot (1.32 V, 105 C). Resistors and capacitors are at
their worst-case-speed extremes in the slow corners and best-case in the fast
one.

3 Ports
=======

The analog top cell nevo_latch (cells/nevo_latch.sp) has the ports below. The
N-side array takes UP and DOWN swapped.

=================  =========  ==================================================
Port               Direction  Function
=================  =========  ==================================================
VINP, VINN         in         differential input
VREFP, VREFN       in         references, 1.05 V and 0.25 V
EN                 in         enables the bias, active high
SAMPLE, SAMPLE_B   in         track while SAMPLE is high, from the logic
CLKC               in         comparator clock, evaluate while high
UP_P8..UP_P0       in         moves a P-side bit's B halves to VREFP
DOWN_P8..DOWN_P0   in         moves a P-side bit's A halves to VREFN
COMP_P, COMP_N     out        SR-latched decision, COMP_P high when VINP > VINN
VDD, VSS           supply     1.2 V analog supply and ground
=================  =========  ==================================================

The logic sar_logic (rtl/sar_logic.sv) has the ports below.

====================  =========  ==================================================
Port                  Direction  Function
====================  =========  ==================================================
CLK                   in         130 MHz clock
RST_N                 in         asynchronous reset, active low
EN                    in         starts conversions at the first cycle 0 after it rises
COMP_P, COMP_N        in         comparator decision (COMP_P is used)
SAMPLE, SAMPLE_B      out        sampling switch control
CLKC                  out        CLK gated to cycles 2 to 11
UP_P, DOWN_P [8:0]    out        DAC bits, straight from falling-edge flip-flops
DOUT [9:0]            out        offset-binary result, updated in cycle 12
DONE                  out        high for one cycle with each new result
READY                 out        high from 320 cycles after EN, once the bias has settled
====================  =========  ==================================================

4 Conversion timing
===================

Each conversion is thirteen cycles, numbered 0 to 12. The comparator evaluates
while CLKC is high and resets while it is low. Each decision is registered on
the falling edge of its cycle and moves the next bit from there, so the array
and the preamplifier settle in the low half.

=======  ==========================================  =========================================
Cycle    CLK high                                    CLK low
=======  ==========================================  =========================================
0        track                                       track
1        track                                       SAMPLE falls: sampling instant
2        b9 decided                                  b9 registered, bit 8 (256 units) moves
3 to 10  b8 to b1 decided                            bit registered, the next bit moves
11       b0 decided                                  b0 registered
12       DOUT and DONE update                        SAMPLE rises, every bit returns to VCM
=======  ==========================================  =========================================

EN low holds SAMPLE and CLKC low, every bit in its VCM state, the bias off and
DONE and READY low. Results before READY are not specified. The benches start
from an operating point with EN high, so the bias is settled when reset is
released, and discard the first conversion.

5 Performance
=============

The table below gives each figure at every corner simulated, from the
``.ci/run`` of commit aa269a0 on a clean clone. All are schematic simulations
(transistor level, estimated wire loads). conversion_sine and power run at tt
alone, and offset_sigma at the two slow corners.

=======================================  ============  ========  ========  ========  ========
Figure (bench)                           Limit         tt        ss_cold   ss_hot    ff_hot
=======================================  ============  ========  ========  ========  ========
Decision time at 1 mV, ns (comp_tdec)    <= 1.8        0.497     1.014     0.848     0.363
Kickback, mV (comp_kick)                 <= 0.4        0.0074    0.0084    0.0052    0.0137
Noise, mV rms, .noise estimate           <= 0.5        0.194     0.164     0.246     0.239
Offset sigma of 30 samples, mV           <= 4          .         2.23      2.91      .
INL from endpoint line, LSB (adc_dc)     <= 2          0.419     0.475     0.475     0.392
Gain error, % (adc_dc)                   -5 to 5       2.11      1.89      1.89      2.32
Sine fit error, LSB (adc_sine)           <= 3          0.586     .         .         .
Power, mW (adc_sine)                     <= 0.5        0.322     .         .         .
Bias start-up time, us (bias_start)      <= 2          0.140     0.330     0.129     0.055
Bias reference, uA (bias_start)          >= 5          10.16     7.14      9.46      14.28
Front-end residue, LSB (fe_linearity)    <= 0.25       0.038     0.024     0.024     0.059
Top-plate parasitics, % of array         <= 3          2.16      1.97      1.97      2.39
Step residue at 2.6 ns, LSB (dac_step)   <= 0.25       0.023     0.030     0.015     0.038
Bootstrap device voltage, V              <= 1.65       1.530     1.586     1.514     1.523
Preamplifier gain (preamp_op)            4 to 6        5.06      5.28      4.12      4.72
Preamplifier tail, uA                    <= 100        58.5      38.5      54.1      85.3
Preamplifier output common mode, V       >= 0.73       0.882     0.853     0.752     0.897
Preamplifier time constant, ns           <= 0.3        0.224     0.260     0.241     0.194
=======================================  ============  ========  ========  ========  ========

Of the power at tt, the SAR logic draws 0.186 mW, above its 0.1 mW share of
the budget, because its 18 DAC-bit flip-flops are clocked every cycle. The
gain error of about 2% comes from the top-plate capacitance present at the
sampling instant (2.0 to 2.4% of the array), which shrinks the DAC's reach.
The SNDR rows and the model's agreement with the transistors are not measured,
because the model is not built yet.

6 Curves
========

The figures below are drawn by tools/plots.py from the records of the runs
that they name.

.. figure:: img/adc_dc_tt.png

   Deviation of each held-input code from the endpoint line (schematic,
   adc_dc at tt).

.. figure:: img/adc_sine_tt.png

   Codes of the near-Nyquist sine and their fitted sine (schematic, adc_sine
   at tt).

.. figure:: img/gmid_nmos_tt.png

   gm/ID of sg13_lv_nmos against current density at three lengths, from
   tools/gmid.py.

7 Open items
============

The items below are not built or not met yet. Each stands in signoff/pending
with its reason.

======================  ==========================================================
Item                    State
======================  ==========================================================
sndr, model_agreement   the Python model is not built, so neither figure exists;
                        the stretch row sndr_stretch is printed unmeasured and
                        gates nothing
flow, slack             the OpenROAD flow script of the SAR logic is not written
faults                  the circuit fault that moves a model figure is not
                        written
bootstrap tracking      the -70 dBc tracking budget at 5 MHz has no bench
logic power             0.186 mW against a 0.1 mW share, as above
======================  ==========================================================
