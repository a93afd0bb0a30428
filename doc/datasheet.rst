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
nodes are cut off once the latch fires, together with its tail, and a PMOS
pull-up holds the latch's common source high during reset. A PMOS between the
dynamic amplifier's pair drains shorts them during reset, so every decision
starts from the same state whatever the one before. A constant-gm bias feeds the preamplifier,
and synchronous SAR logic runs each conversion from the 130 MHz clock.

Every figure in this datasheet names the run that made it and says whether it
comes from the model or from transistor-level simulation. The comparator core
(preamplifier, dynamic amplifier and latch) is drawn, and every bench that
holds it simulates its extracted layout (capacitance only). The bootstrap
switch, the arrays and the bias are simulated as schematics with junction
areas and estimated wire loads. The SNDR comes from the model (model/,
doc/model.rst), which converts a 4096-sample sine in Python from figures that
each run simulates on its own devices. The SAR logic goes through the stock
OpenROAD flow on sg13g2_stdcell.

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
UP_P, DOWN_P [8:0]    out        DAC bits, from gated falling-edge flip-flops
DOUT [9:0]            out        offset-binary result, updated in cycle 12
DONE                  out        high for one cycle with each new result
READY                 out        high from the 25th conversion after EN (2.5 us), once the bias has settled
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

5.1 Transistor-level figures
----------------------------

The table below gives each figure at every corner simulated. The comparator
rows (decision time, kickback, noise, offset), fe_linearity, dac_step,
boot_stress, bias_start, preamp_op and the sine fit error come from the
``.ci/run`` of commit 3a345e4 on a clean clone (``signoff run
signoff/nevo_latch.toml``), on the redrawn core. In that run adc_dc and
adc_power ran out of their time-outs on a machine loaded with other
simulations and gave no figure, so the INL, gain error and power rows still
give the ``.ci/run`` of commit 90bfd59, on the core before its redraw
(doc/notes/comp_kick_arrays.md). The last column says
which netlist carries the comparator core ("none" for a bench without it).
signoff's report labels every row of this configuration "schematic", but each
run that holds comp_core simulated its Magic extraction, as the run's
cells.spice and the report's notes show (signoff/pending,
report_netlist_label). conversion_sine and power run at tt alone, and
offset_sigma at the two slow corners.

=======================================  ==========  ========  ========  ========  ========  ==========
Figure (bench)                           Limit       tt        ss_cold   ss_hot    ff_hot    Core
=======================================  ==========  ========  ========  ========  ========  ==========
Decision time at 1 mV, ns (comp_tdec)    <= 1.8      0.621     1.181     1.087     0.469     extracted
Kickback, mV (comp_kick)                 <= 0.4      0.219     0.178     0.158     0.291     extracted
Noise, mV rms, .noise estimate           <= 0.5      0.217     0.173     0.273     0.280     schematic
Offset sigma of 30 samples, mV           <= 4        .         2.17      3.42      .         extracted
INL from endpoint line, LSB (adc_dc)     <= 2        0.392     0.419     0.419     0.384     extracted
Gain error, % (adc_dc)                   -5 to 5     2.32      2.11      2.11      2.54      extracted
Sine fit error, LSB (adc_sine)           <= 3        0.552     .         .         .         extracted
Power, mW (adc_power)                    <= 0.5      0.299     .         .         .         extracted
Bias start-up time, us (bias_start)      <= 2        0.140     0.330     0.129     0.055     none
Bias reference, uA (bias_start)          >= 5        10.16     7.14      9.46      14.28     none
Front-end residue, LSB (fe_linearity)    <= 0.25     0.042     0.026     0.026     0.065     extracted
Top-plate parasitics, % of array         <= 3        2.43      2.22      2.23      2.69      extracted
Step residue at CLKC, LSB (dac_step)     <= 0.25     0.018     0.027     0.009     0.016     extracted
Bootstrap device voltage, V              <= 1.65     1.530     1.586     1.514     1.523     none
Preamplifier gain (preamp_op)            4 to 6      5.06      5.28      4.12      4.44      schematic
Preamplifier tail, uA                    <= 100      58.5      38.5      54.1      85.3      schematic
Preamplifier output common mode, V       >= 0.73     0.882     0.853     0.752     0.901     schematic
Preamplifier time constant, ns           <= 0.3      0.203     0.236     0.218     0.164     schematic
=======================================  ==========  ========  ========  ========  ========  ==========

comp_noise and preamp_op instantiate the preamplifier and the dynamic
amplifier directly, so they simulate the schematic of those cells, as the
noise row allows. The kickback is the largest over inputs of +-1, +-10,
+-100 and +-200 mV and +-0.78 V, with each comparator input on its array as
nevo_latch wires it (the dac cell with every bit in its VCM state, the
references through 10 ohm), taken against an equal front end whose comparator
does not evaluate. It is largest at +-0.2 V at tt, ss_cold and ff_hot and at
+-0.78 V at ss_hot, and at +-1 mV it is 0.013 to 0.019 mV. At +-0.78 V the
preamplifier is still settling from its turn-on at the sampling instant when
b9 is decided, and its steered input device moves the top plates by 0.65,
0.18, 1.63 and 0.47 mV (tt, ss_cold, ss_hot, ff_hot) over the same window
with or without a decision. That settling is not kickback, no row bounds it,
and the converter benches carry it (doc/notes/comp_kick_full_scale.md,
doc/notes/comp_kick_arrays.md).

adc_dc converts eight levels over the range, a repeat of the lowest after the
full-scale step, and the six codes around each b8 and b7 carry (253 to 258,
381 to 386, 637 to 642 and 765 to 770), which the run places on the line
through its own end points, where a comparator whose threshold follows its
previous decision would miss codes first. Every carry input gave its own code
at every corner, and at ff, 1.08 V, 105 C (conversion_inl_ff_low, 0.384 LSB),
so the INL above comes from the eight levels, and no code is missing at the
major carries. The gain error of about 2% comes from the top-plate
capacitance present at the sampling instant (2.2 to 2.7% of the array), which
shrinks the DAC's reach. The sine fit error of adc_sine moves between 0.2 and
1.6 LSB with the integration error of its reltol of 1e-3 in the last bit's
decision (doc/notes/adc_sine_last_bit.md); the row's limit is 3 LSB.

The extracted core decides 21 to 32% more slowly than its schematic, and at
ss_cold it takes 1.181 ns against the 1.0 ns target of the bit-cycle budget,
within the 1.8 ns limit. doc/comp_core_extracted.rst compares the two netlists
row by row.

5.2 SNDR
--------

The SNDR comes from the model (doc/model.rst), one run at each corner without
mismatch and one for each of five mismatch samples. The table below is the
``.ci/run`` of commit 90bfd59, on the core before its redraw. In the
``.ci/run`` of commit 3a345e4, on the redrawn core, the worst SNDR was
59.17 dB (ff_hot, sample 5), the largest model_agreement 4.31% (ss_cold) and
the worst tracking -84.7 dBc. Each
run simulates the comparator (offset, decision time against input, kickback
for each sign and input size, noise), both arrays (every bit's step for each sign, settling and top-plate
capacitance) and the sampling switches' tracking on its own devices, with
the comparator core extracted, and converts a coherent -1 dBFS sine of 4096
samples at 4.998 MHz with seeded comparator and sampling noise. The table
below gives the figures by corner.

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

sndr_stretch (at least 58 dB) is met at every corner and sample, and the
worst SNDR is 59.05 dB, at ff_hot in sample 5. model_agreement compares the
model's decision time at +1 mV and -1 mV, which its fit never uses, with the
extracted core simulated in the same run.

A record of 32 samples (15 cycles, 4.6875 MHz, -1 dBFS) was converted on
transistors at tt with the logic co-simulated in Icarus (``make record`` on a
tree whose RTL, cells and record deck equal those of commit 90bfd59,
comparator core extracted). It gave an SNDR of 61.76 dB, an SNR of 63.71 dB,
a THD of -66.16 dBc and an SFDR of 68.18 dBc. The model gives 60.74 dB for
the same 32 inputs at tt (CI run), and 62.11 dB without the comparator and
sampling noise, which a transient simulation does not carry. An ideal
quantiser gives 61.77 dB for those 32 inputs, so a record this short
resolves the SNDR only to a few dB.

5.3 Power
---------

The power row is measured by adc_power at tt, 1.2 V and 10 MS/s, with the
comparator core extracted and the logic as its routed block on kit-cell
transistors with each net's SPEF capacitance, over two whole conversions
(CI run 90bfd59). The table below gives the supplies and references apart.

==========================================  ==========  ==========
Part                                        uW          Budget, uW
==========================================  ==========  ==========
VDD: bias, comparator, switch drivers       126.3       130
VREFP and VREFN: DAC inverters and charge   12.3        15
Logic supply, with its kit output buffers   159.8       100
Total                                       298.5       500 (row limit)
==========================================  ==========  ==========

The logic is above its share of the budget after three recorded attempts on
the routed block (doc/attempts/, doc/notes/sar_logic_power.md, section 8),
which took it from 192 to 160 uW. Its flip-flops, clock gates and clock
drivers alone take about 97 uW. The Walden figure of merit P / (2^ENOB fs),
with the model's worst SNDR of 59.05 dB (9.52 effective bits) and the power
above, is 41 fJ per conversion step.

5.4 Logic timing
----------------

The SAR logic goes through the stock OpenROAD flow on sg13g2_stdcell
(flow/, ``make flow``) with CORNERS = slow fast (1.08 V, 125 C and 1.32 V,
-40 C Liberty), a 5% derate and 50 ps of clock jitter, timed at both limits of
CLK's duty (45% and 55% high). In the same CI run it routed with no violation,
a worst setup slack of 0.126 ns at the slow corner (0.307 ns at 45% high) and
a worst hold slack of 0.157 ns at the fast corner. The DAC bits and SAMPLE must move
at least 2.85 ns (2.6 ns of settling and 0.25 ns of margin) before the next
rise of CLKC at its port (doc/notes/flow_dac_bound.md). DOWN_P[8] arrives
1.22 ns after CLK falls at the slow corner, through the clock tree, the
inverter, its group's clock gate and the tree under it, and is the worst path.

dac_step drives bits 8 and 7 from CLK through the logic's kit cells, with the
DAC-bit clock gate in the path. The table below gives the delay from CLK
falling to the bit line crossing VDD/2, from the same runs.

==========================  ========  ========  ========  ========
Delay, ns (dac_step)        tt        ss_cold   ss_hot    ff_hot
==========================  ========  ========  ========  ========
CLK fall to bit-8 line      0.557     0.871     0.860     0.396
CLK fall to bit-7 line      0.502     0.791     0.779     0.357
==========================  ========  ========  ========  ========

5.5 Crossings
-------------

Each block's shortest bench was also run once at the crossings of supply,
temperature and passive corners that the ranges allow. doc/crossings.rst gives
the figures. The preamplifier misses its output common mode (0.690 V) at ff,
1.08 V and 105 C and its gain (6.17) at ff, 1.32 V and -40 C, and both stand
as open items. The comparator meets its rows in every case, with a kickback of
at most 0.334 mV (ff, 1.32 V, -40 C). The converter's held inputs and carry
codes are also a row at ff, 1.08 V and 105 C, which CI runs
(conversion_inl_ff_low, 0.384 LSB in the run of section 5.1).

6 Layout
========

The comparator core is drawn by layout/comp_core.py (gdstk) from the kit's
layer rules. It measures 35.0 um by 71.7 um, 2504.5 um2 by the LVS figure,
passes the kit's KLayout DRC and matches its schematic in LVS (68 devices,
35 nets), in ``signoff run signoff/comp_core.toml``. The preamplifier pair is
one diffusion of dummy A A B B B B A A dummy, the rppd loads stand side by side
between dummy strips, the dynamic amplifier's pair is a cross quad with its
cascodes above it and the equaliser of its drains between them, and the latch and SR latch are mirrored about the vertical
axis. doc/notes/comp_core_layout.md describes the placement.

.. figure:: img/comp_core_layout.png

   The comparator core as drawn by layout/comp_core.py.

The SAR logic is placed and routed by the stock OpenROAD flow (flow/run.sh)
on a die of 122.5 um by 122.5 um, with 4864 um2 of standard cells at 67%
utilisation (synthesis alone gives 147 cells, 41 flip-flops and 5 clock
gates in 3320 um2). The bootstrap switches, the arrays and the bias are not
drawn, so the converter's total area is not given here.

.. figure:: img/sar_flow.png

   The routed SAR logic, 6_final.gds of the flow in the CI run of commit
   60a2861, drawn by tools/plot_flow.py.

7 Curves
========

The figures below are drawn by tools/plots.py from the records of the runs
that they name.

.. figure:: img/model_tdec.png

   Decision time against input: points from the extracted core, lines from the
   model's fit, one run without mismatch at each corner (model bench, CI run
   of commit 90bfd59). The fit never uses the 1 mV points.

.. figure:: img/model_spectrum.png

   The model's output spectrum of the run with the lowest SNDR (CI run of
   commit 90bfd59), 4096 samples, no window.

.. figure:: img/model_sndr.png

   SNDR of each mismatch sample at each corner (model, CI run of commit
   90bfd59).

.. figure:: img/adc_dc_tt.png

   Deviation of each held-input code from the endpoint line, the levels over
   the range and the six codes around each b8 and b7 carry, against the code
   given (adc_dc at tt, comparator core extracted, CI run of commit 90bfd59).

.. figure:: img/adc_sine_tt.png

   Codes of the seven kept samples of the 4.29 MHz sine and their fitted sine
   (adc_sine at tt, comparator core extracted, logic co-simulated, CI run of
   commit 90bfd59).

.. figure:: img/gmid_nmos_tt.png

   gm/ID of sg13_lv_nmos against current density at three lengths, from
   tools/gmid.py.

8 Open items
============

The items below are not met yet, or stand for a fault of the sign-off tool.
Each stands in signoff/pending with its reason.

======================  ==========================================================
Item                    State
======================  ==========================================================
logic power             0.1598 mW against a 0.1 mW share of the power
                        budget, after three recorded attempts; the power row
                        itself is met at 0.2985 mW (adc_power, CI run 90bfd59)
preamplifier crossings  output common mode 0.690 V at ff, 1.08 V, 105 C (at least
                        0.73 V) and gain 6.17 at ff, 1.32 V, -40 C (at most 6),
                        schematic, outside CI, no repair attempted yet
netlist label           signoff labels every row "schematic", although the runs
                        that hold comp_core simulate its extraction
record parameter        signoff sim refuses a deck parameter written after a
                        space in a brace expression
======================  ==========================================================

The model does not carry an offset of the first decision after sampling (b9)
that differs from the later decisions', which some mismatch samples show
(doc/notes/model_slot_offset.md).
