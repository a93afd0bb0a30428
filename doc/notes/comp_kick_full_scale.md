# Kickback at full-scale input

## 1 What was seen

comp_kick stepped its input by +-1 mV only, where both top plates move alike, and printed 0.017 mV at ff_hot. b9 decides the whole sampled input, and b8 and b7 decide residues of hundreds of mV. With slots at +-1, +-10 and +-100 mV and +-0.78 V, the released core (extracted) gave a largest change of the differential top-plate voltage of 2.24 mV at ff_hot, against the 0.4 mV row.

That change has two parts, which a second front end in the same deck tells apart. The copy is equal in every part, but its CLKC buffer is held low, so its comparator never evaluates.

| Part | What it is | Released core, ff_hot, extracted |
|---|---|---|
| kick_mv | clocked change less the quiet copy's change, the evaluate and reset cycle's own | 1.56 mV |
| settle_mv | the quiet copy's change, with no decision | 1.48 mV |
| total_mv | clocked change, both parts | 2.24 mV |

settle_mv is the preamplifier still settling from its turn-on at the sampling instant, 3.85 ns before CLKC rises. At +-0.78 V the steered input device sits in triode with its drain within about 40 mV of its source, so its whole gate capacitance hangs on its load through the channel, and the output settles with a time constant near 2 ns (ss_hot, schematic) instead of about 0.2 ns near balance. The device draws charge from its own top plate only while it settles. It is there with or without a decision, it ends once the front end has settled, and dac_step, fe_linearity and adc_dc see it in the converter. It is printed, and the row is held to kick_mv.

## 2 Cause

In the released core the dynamic amplifier's tail stayed on after LAT rose. With the cascodes cut off it pulled XN, XP and the pair's common source from about 1.0 V to 0.1 V within 1 ns (ff_hot, +0.78 V, schematic, in a copy of comp_kick that saves the inner nodes). The pair's channel charge dragged the preamplifier outputs down, the high one by 150 mV. The diode clamps across the outputs conducted at that input, so they handed the dip on the high output to the low one (OUTN, 0.579 to 0.534 V), and the steered preamplifier device in triode passed the low output's dip and its common source's to TOPP. The reset then lifted XN and XP again, and the high output rose by 90 mV.

## 3 Fix

Three changes were made, and the table below gives the kick at +-0.78 V after each, from copies of the schematic cells (``signoff sim --schematic``, comp_kick's slots at +-0.78 V and +-1 mV, the quiet copy as a second run).

| Cells | kick, mV, tt / ss_cold / ss_hot / ff_hot | Remark |
|---|---|---|
| released core | 1.13 / 0.59 / 0.74 / 1.69 | |
| XM10 on LATB under the tail switch | 0.47 / 0.20 / 0.35 / 0.66 | the integration ends with the cascodes |
| and the pair halved | 0.32 / 0.15 / 0.23 / 0.46 | 1.5 um a unit |
| XM10, no clamps | 0.25 / 0.18 / 0.21 / 0.30 | settle_mv 3.04 at ff_hot |
| XM10, clamps from VDD, 1 um | 0.25 / 0.18 / 0.13 / 0.31 | gain 3.87 at ff_hot |
| XM10, clamps from VDD with the gate on the other output, 1 um | 0.78 / 0.17 / 0.65 / 1.36 | a follower passes the high output's dip on |
| XM10, pair halved, clamps from VDD, 0.5 um | 0.19 / 0.15 / 0.13 / 0.23 | gain 3.97 at ff, 1.08 V, 105 C |

The kept cells have XM10, the halved pair and clamps from VDD of 0.3 um by 0.13 um. A clamp from VDD sees VDD less the output common mode at balance, 0.41 V at ff_hot, and conducts a little there, so its width is set by the gain at ff, 1.08 V, 105 C (4.09 against the 4 of the preamplifier's row, 4.30 with the clamps across the outputs). At the slow corners it hardly conducts, which leaves settle_mv at ss_hot near its released value.

## 4 Result

The table below gives comp_kick on the extracted core before and after, from the bench as committed (the released core with `signoff sim signoff/nevo_latch.toml comp_kick` on the tree of commit ff00f36, the kept cells from the `.ci/run` of commit 540be03).

| Corner | kick_mv, released | kick_mv, kept | settle_mv, released | settle_mv, kept | total_mv, kept |
|---|---|---|---|---|---|
| tt | 1.051 | 0.241 | 0.713 | 0.716 | 0.867 |
| ss_cold | 0.536 | 0.261 | 0.168 | 0.211 | 0.462 |
| ss_hot | 0.740 | 0.233 | 1.883 | 1.855 | 1.890 |
| ff_hot | 1.561 | 0.284 | 1.482 | 0.528 | 0.654 |

Decision time at 1 mV is unchanged (1.246 ns at ss_cold against 1.248 ns), the offset sigma at ss_hot is 3.07 mV (2.42 mV before, limit 4 mV) and the noise 0.280 mV rms at ff_hot (0.246 mV at ss_hot before, limit 0.5 mV), with the smaller dynamic amplifier pair. At the crossings of doc/crossings.rst the largest kick is 0.356 mV, at ff, 1.32 V, -40 C.

Since the full-scale kick fell, the largest kick comes from the +-100 mV slots at the fast corners. There the preamplifier is steered but not in triode, the dynamic amplifier's pair drags the high output down by about 80 mV and the low one by about 35 mV during integration (ff_hot, schematic), and the preamplifier's gate-drain capacitance hands the difference to the top plates. It has decayed about 1 ns after CLKC rises. Cross-coupled neutralising capacitors would cancel it, but they would add their capacitance to the top plates at the sampling instant, where fe_parasitic stands at 2.69% of its 3% limit at ff_hot.
