# comp_core layout: extracted core decides LP low at both input signs

## 1 What was seen

The first extracted core passed DRC and LVS, but `signoff sim signoff/nevo_latch.toml comp_tdec --corner tt` gave no tdec_ns: neither COMP_P nor COMP_N ever rose ("measure tdp, tdn found nothing"). A copy of the deck with LP, LN, OUTP and OUTN saved showed LP falling in all three decisions, also in the second one, where OUTP was 4.3 mV above OUTN and LN should have fallen.

## 2 Cause

The extracted wiring loaded LP and LN with different aggressors. The crossing of the cross-coupled gates put the LN track next to the LAT track and the LP track next to CLKC, so LAT coupled 1.17 fF to LN against 0.48 fF to LP, and CLKC 1.32 fF to LP against 0.42 fF to LN. The latch's common source reached the rows through one Metal3 on the LP side. In the dynamic amplifier, XN's crossing ran under OUTP's for 2.7 um (0.93 fF) and XP's had no such neighbour (0.05 fF).

A second layout with LAT on both sides of the crossing still decided LP low. CLKC coupled 0.124 fF to LP and 0.178 fF to LN, and LAT 1.315 fF and 1.357 fF. The difference moved LN about 3 mV above LP when CLKC rose, which is close to what a 1 mV input gives on those nodes. The LN column from the PMOS gate came down next to the LAT pad, and the CLKC riser to the tail switch passed only the LN buffer's gate column.

## 3 Fix

The LP and LN gate tracks lie between two LAT tracks, and every gate column of the pair spans both tracks, so each track crosses the same metal. The latch common source rises through two mirrored Metal3. XN and XP cross between the OUTP and OUTN crossings. CLKC has an idle riser that mirrors the one to the tail switch. Every coupling of LP now equals that of LN within 0.03 fF, and comp_tdec at tt on the extracted core gives tdec_ns = 0.616 ns.
