# Kickback on the arrays

## 1 What was seen

comp_kick loaded each comparator input with a 2.15 pF cap_cmim capacitor to ground. In the converter the top plate is the array, whose bottom plates reach the references only through the bits' drivers and the 10 ohm reference sources. A current that the comparator draws from a top plate flows through those drivers, and its drop across them adds to the charge step while it lasts. A bare capacitor has no such drop.

With its top plates on the dac cell (every bit in its VCM state, references through 10 ohm) in both copies and slots at +-0.2 V added, comp_kick gave 0.466 mV at ss_hot on the released core (extracted, `signoff sim signoff/nevo_latch.toml comp_kick --corner ss_hot` on commit 6ef30cd with the bench of commit f47032a), against 0.209 mV with the bare capacitors and the 0.4 mV limit. Its largest slot was +-0.78 V (0.466 mV), with 0.300 mV at +-0.2 V. At ss_cold it gave 0.482 mV, and at tt and ff_hot 0.358 and 0.386 mV (section 4).

## 2 Cause

A scratch copy of comp_kick (slots at +-1 mV, +-0.78 V and +-0.2 V only, inner nodes saved) gave the waveforms at ss_hot and +0.78 V, on the released core (extracted). The input device of the preamplifier whose gate is the high top plate is steered and in triode, so its whole gate capacitance couples its top plate to its drain (OUTN) and to the common source. Both moved by about 6 mV against the quiet copy between LAT rising and LATB falling, and the differential top plate fell from -0.07 to -0.45 mV within 0.3 ns. At reset they rose again by about 5 mV.

The extraction showed where the common source got its step. Its wire ran from the preamplifier up through the latch and logic rows to its pull-up, the PMOS XM6 of the preamplifier, which sat at the end of the latch's PMOS row. On the way it took 0.38 fF from CLKC, 0.36 fF from LATB, 0.48 fF from BN2 and 0.17 fF each from COMP_P and COMP_N, and every one of them switches at the firing or at reset. A second part came from the dynamic amplifier. CLKC's falling edge pulled the pair's common source down through the long tail switch XM5, which sat at the common source, and the pair's drains XN and XP each ran beside the preamplifier output that drives their own device (0.94 fF OUTN to XP, 0.88 fF OUTP to XN), which added to the pair's gate-drain capacitance.

At +-0.2 V and the fast corners the largest change comes earlier, during the integration. The dynamic amplifier's on-side device pulls its gate, the high preamplifier output, down by up to 90 mV (ff_hot). The preamplifier device whose drain that is, nearly off, hands the dip to its top plate through its gate-drain capacitance.

## 3 Fix

Each candidate was first tried on the released core's extracted netlist, edited by a script in a scratch folder and run in the scratch deck of section 2, a run a case. The table gives the kick in mV at +0.78, -0.78, +0.2 and -0.2 V.

| Netlist | ss_hot | ff_hot | ff, 1.32 V, -40 C |
|---|---|---|---|
| released core | 0.459, 0.369, 0.294, 0.300 | 0.320, 0.340, 0.368, 0.386 | 0.408, 0.440, 0.498, 0.514 |
| A: common source's couplings to switching nets moved to VSS | 0.283, 0.311, 0.270, 0.281 | 0.247, 0.273, 0.366, 0.404 | |
| A, and the LATB inverter's PMOS 0.3 um by 1 um (B) | 0.161, 0.138, 0.160, 0.180 | 0.215, 0.236, 0.358, 0.395 | |
| A, and XM10 at the common source, XM5 below it (D) | 0.200, 0.209, 0.193, 0.199 | 0.226, 0.240, 0.338, 0.371 | |
| A, B and D | 0.127, 0.113, 0.154, 0.169 | 0.205, 0.232, 0.341, 0.374 | 0.285, 0.314, 0.398, 0.416 |
| A, D, and the OUTN-XP and OUTP-XN wiring moved to VSS (N) | 0.173, 0.181, 0.169, 0.174 | 0.192, 0.201, 0.301, 0.323 | 0.233, 0.249, 0.345, 0.367 |
| A, D, and that wiring moved to OUTN-XN and OUTP-XP (Q) | | 0.125, 0.134, 0.236, 0.261 | 0.125, 0.144, 0.273, 0.300 |

Cases that did not help or could not be kept:

- The cascodes and XM10 on the latch's LAT NAND output instead of LATB, so that they cut off one gate before the latch fires. The kick at +-1 mV rose from 0.017 to 0.193 mV at ss_hot.
- 20 fF and 40 fF from each preamplifier output to VSS, with A, B and D. The kick at ff_hot fell to 0.218 and 0.157 mV, but the preamplifier's output time constant, 0.236 ns at ss_cold against its 0.3 ns row, would have about doubled.
- 20 fF between the outputs, with A, B and D. The kick at +-0.78 V rose to 0.446 mV at ff_hot.
- The wiring of OUTP and OUTN to the dynamic amplifier's common source moved to VSS, with A, D and N. The kick barely changed (0.320 against 0.323 mV at ff_hot, 0.371 against 0.367 mV at ff, 1.32 V, -40 C).

B, a slow LATB rise, helps most at ss_hot, where the core already has margin. It adds little at the fast corners and makes XN and XP recharge over 1 to 2 ns of the reset, so it was not kept.

The kept core has A, D and Q, drawn in layout/comp_core.py (DRC and LVS pass in signoff/comp_core.toml):

- The preamplifier's pull-up XM6 sits above the tail mirror in an n-well of its own, so the common source stays inside the preamplifier. Its remaining couplings to other nets are to SAMPLE (0.14 fF) and SAMPLEB (0.23 fF), which are still during a decision.
- The dynamic amplifier's tail has XM10 (LATB) at the common source and XM5 (CLKC) below it (cells/dynamp.sp).
- XN and XP cross over the other way between the quad's rows. OUTN now runs beside XN (0.67 fF) more than beside XP (0.30 fF), and OUTP beside XP (0.70 fF) more than beside XN (0.28 fF), so the wiring cancels part of the pair's gate-drain capacitance.

The extraction's wiring is 142.9 fF against 144.0 fF before.

## 4 Result

comp_kick as committed, on the released core (`signoff sim signoff/nevo_latch.toml comp_kick` on commit 6ef30cd with the bench of commit f47032a) and on the kept core (the same on commit f47032a), both extracted:

| Corner | released | kept | largest slot, kept | settle_mv, kept |
|---|---|---|---|---|
| tt | 0.358 | 0.219 | +-0.2 V | 0.650 |
| ss_cold | 0.482 | 0.178 | +-0.2 V | 0.178 |
| ss_hot | 0.466 | 0.158 | +-0.78 V | 1.633 |
| ff_hot | 0.386 | 0.291 | +-0.2 V | 0.472 |

At the crossings of doc/crossings.rst the kept core gives 0.334 mV at ff, 1.32 V, -40 C (+-0.2 V), 0.165 mV at ff, 1.08 V, 105 C, 0.190 mV at ss_bcs and 0.279 mV at ff_wcs (`signoff sim tools/crossings.toml comp_kick` on commit f47032a).

On the kept core, at commit f47032a, decision time at 1 mV is 0.621, 1.181, 1.087 and 0.469 ns (tt, ss_cold, ss_hot, ff_hot; 0.617, 1.202, 1.058 and 0.448 ns before). Noise is at most 0.280 mV rms (ff_hot), and the offset sigma is 2.17 and 3.42 mV at ss_cold and ss_hot (2.56 and 3.69 mV before, 30 fixed-seed samples).
