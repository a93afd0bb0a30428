# Comparator core design note

## 1 Design

The comparator core (cells/comp_core.sp) is a resistively loaded NMOS preamplifier (cells/preamp.sp, described in preamp_design.md), a dynamic amplifier (cells/dynamp.sp) and a regenerative latch with its timing and an SR output latch (cells/latch.sp). The core evaluates while CLKC is high and resets while it is low.

The dynamic amplifier follows the improved comparator of "A 14-bit 250 MS/s pipelined ADC in 180 nm CMOS with a parasitic-optimised bootstrapped SHA and low-cost foreground calibration", Section VI.B (Comparator) and Fig. 17(c). Small cascodes (XM3 and XM4, NM3/NM4 of the figure) sit between the input pair and the latch nodes LP and LN. They conduct while LAT is low and are cut off once LAT rises. During regeneration the latch nodes therefore see neither the input pair's drain capacitance nor its gate-drain capacitance, and the latch swing does not reach the preamplifier outputs. The latch's NMOS common source is switched to VSS by LAT and pulled up to VDD by a PMOS (XM6 of the latch, PM3 of the figure) while LAT is low, which speeds the reset.

## 2 Operation

Operation follows the CLKC cycle, as listed below.

| Phase | Condition | Action |
|---|---|---|
| Reset | CLKC low | PMOS resets hold LP and LN at VDD, the equaliser XM11 shorts XN to XP, the cascodes are on, the latch common source is at VDD, and the SR latch holds the last decision |
| Integration | CLKC high, LAT low | the long tail switch XM5 (0.5 um / 1 um) draws about 50 uA at tt, and LP and LN fall at rates set by the preamplified input |
| Regeneration | CLKC high, LAT high | the cascodes and the tail (XM10) are cut off, the latch common source is grounded, and the latch resolves |
| Output | LP or LN low | two inverters each side drive a NAND SR latch, and COMP_P goes high when INP was above INN |

LAT is the AND of CLKC and CLKC delayed by four inverters, so it rises 175 to 375 ps after CLKC and falls 80 to 175 ps after CLKC falls. The integration current is chosen so that LP and LN fall by a few hundred mV before LAT rises. A stronger tail makes them collapse within 50 ps, and the decision is then set by small load imbalances and not by the input. For the same reason the SR latch is driven through inverters and not straight from LP and LN, because a NAND input's load depends on the held state, and driving the NAND gates directly biased every decision towards the held one.

LP and LN are back within 5% of VDD 450 ps after CLKC falls at the slowest corner (ss_hot), inside the 1 ns allowed for reset.

XM10, on LATB between the pair's common source and the tail switch, ends the integration together with the cascodes. XN, XP and the pair's common source then stay where LAT found them until CLKC falls, when XM11 shorts XN to XP, so the next decision starts from equal drains whatever this one was (comp_memory.md). A tail left on until CLKC falls pulls all three to ground, and the pair's channel charge drags both preamplifier outputs down, which a steered preamplifier passes to one top plate (comp_kick_full_scale.md).

## 3 Devices

The table below lists the sizes of the dynamic amplifier and the latch. Every length not given is 0.13 um.

| Cell | Device | Function | W / L |
|---|---|---|---|
| dynamp | XM1A, XM1B, XM2A, XM2B | input pair as a cross quad, ng = 2 a unit | 1.5 um / 0.2 um a unit |
| dynamp | XM3, XM4 | cascodes | 1 um |
| dynamp | XM5 | tail switch on CLKC | 0.5 um / 1 um |
| dynamp | XM10 | tail cut-off on LATB, between the common source and XM5 | 1 um |
| dynamp | XM6, XM7 | PMOS resets | 1 um |
| dynamp | XM11 | PMOS equaliser of XN and XP on CLKC | 0.5 um |
| latch | XM1 to XM4 | cross-coupled inverters | PMOS 2 um, NMOS 2 um |
| latch | XM5 | common-source switch on LAT | 4 um |
| latch | XM6 | common-source pull-up | PMOS 1 um |
| latch | XM11 to XM18 | LAT delay inverters | 0.5 um and 1 um / 0.15 um |
| latch | XM41 to XM48 | NAND SR latch | 0.8 um |

comp_core is drawn (comp_core_layout.md), and its wiring comes from the extracted layout.

## 4 Benches

Each bench below is a plain ngspice deck that prints its figures as name = number.

| Bench | Method |
|---|---|
| comp_tdec | Two bootstrap switches (cells/bootstrap.sp) sample 50 ohm sources onto 2.15 pF of cap_cmim a side, with SAMPLE high for two periods and CLKC high for half a period, half a period after the sampling instant. Clocks come from 100 ps pulses through 50 ohm and kit buffers, and COMP_P and COMP_N each drive a sg13g2_dfrbp_1 D pin. Three conversions at -1, +1 and -1 mV make the last two decisions flip the SR latch. tdec_ns is the slower of the two, from CLKC at the comp_core pin to the rising SR output, both at VDD/2. |
| comp_kick | The same front end, with eight conversions at +-1, +-10 and +-100 mV and +-0.78 V, beside an equal front end whose CLKC buffer is held low. kick_mv is the largest difference between the two changes of the differential top-plate voltage from 50 ps before CLKC rises to 100 ps before SAMPLE rises again, settle_mv the quiet copy's own largest change and total_mv the clocked one's (comp_kick_full_scale.md). |
| comp_noise | .noise of the preamplifier and the dynamic amplifier with CLKC high, LAT low and LP and LN held at VDD - 0.2 V by sources that sense the integrating current. The output current noise is weighted by sinc²(pi f T) of the integration window T, whose noise bandwidth is 1/(2T), from 1 kHz to 100 GHz, and referred to the input through the low-frequency transconductance. T is the LAT delay from a transient of the latch at the same corner, loaded by a dynamic amplifier. |
| comp_offset | Nine bisection steps from +-16 mV (0.06 mV resolution). Each step is a short transient of two decisions at one held input with the preamplifier on, and the second decision is read. The sampling switches are left out because the input moves between steps. |
| preamp_op | See preamp_design.md. |

The rppd loads must make noise for comp_noise to be trusted, because a resistor model without noise would make the figure read low. comp_noise prints the loads' share of the input-referred noise as rppd_share_pct, and gives no vn_mv if the share is below 1%. The share is 14 to 16% at every corner.

## 5 Results

doc/datasheet.rst gives every figure of the comparator at every corner and doc/comp_core_extracted.rst compares the schematic with the extracted core. The input pair accounts for about 1.6 mV of the offset sigma, and the dynamic amplifier and latch, divided by the preamplifier gain, for the rest. A sigma from 30 samples moves by about 13% from one draw to another, and a device added to or removed from the netlist changes the draw of every later device.

## 6 Open items

Decision time at ss_cold is 1.181 ns on the extracted core (`signoff sim signoff/nevo_latch.toml comp_tdec` on commit f47032a), over the 1.0 ns target of the bit-cycle budget and within the 1.8 ns limit. It is made of the LAT delay (about 370 ps), the latch's regeneration at 1.08 V and -40 C, and the three gates to the SR output. A stronger latch or a shorter delay at the slow corners would recover the target.

At full-scale input the preamplifier is still settling from its turn-on at the sampling instant when b9 is decided, and its steered device moves its top plate by up to 1.63 mV at ss_hot while it does (comp_kick's settle_mv, extracted, `signoff sim signoff/nevo_latch.toml comp_kick` on commit f47032a). This is not kickback, and the converter benches carry it.

comp_noise and preamp_op instantiate the preamplifier and the dynamic amplifier directly, because their operating points hold nets that are internal to comp_core. They still simulate the schematic of those cells, while every bench that instantiates comp_core simulates its extraction.
