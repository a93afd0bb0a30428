# Comparator core layout

## 1 Placement

The comparator core is drawn by layout/comp_core.py, which writes build/gds/comp_core.gds with gdstk (`make gds`, part of `make build`). Every device is drawn from the kit's layer rules by one generator a device type (MOS, substrate or well tap, rppd), and nets are wired by hand-listed straight tracks: Metal1 inside devices, Metal2 horizontal and Metal3 vertical. The core is built up the vertical axis x = 0, from bottom to top, as listed below.

| Band | Contents |
|---|---|
| Loads | rppd RP and RN (1 um by 42 um) side by side with a dummy strip outside each, all heads at the bottom on VDD |
| Preamplifier | input pair in a substrate ring, steering pair (XM4, XM3, XM3, XM4 in one diffusion) and tail mirror to the right, the common-source pull-up XM6 above the mirror in an n-well of its own, clamps to the left as one diffusion on a shared VDD drain, fed from the left dummy load's VDD riser |
| Dynamic amplifier | cross quad of the input pair, cascodes above it, the equaliser XM11 on the axis between the cascodes in an n-well of its own, the LATB cut-off XM10 and the tail switch XM5 to the right, XM10 at the common source and XM5 between it and VSS, XM10's gate on the cascodes' LATB track |
| NMOS row | latch NMOS with the LAT switch, buffers and SR latch NMOS mirrored about the axis, delay chain and LAT NAND on the left |
| PMOS row | latch PMOS, resets and pull-ups, buffers and SR latch PMOS, in one n-well with its tap rail |

The NMOS row has its gates facing up and the PMOS row facing down, so a gate shared by both is one Metal1 column. VDD and VSS reach every band through two Metal3 spines on the right. The substrate ring is tied to VSS, the only ground, the PMOS row's n-well to VDD through its tap rail, the equaliser's well through a tap below it on a Metal2 track from the VDD spine, and the preamplifier pull-up's well through a tap above it in the same way. The preamplifier's common source stays inside the preamplifier band, away from the switching nets of the rows above (doc/notes/comp_kick_arrays.md).

## 2 Matching

The matched groups are drawn as follows.

| Group | Arrangement |
|---|---|
| Preamplifier pair | one diffusion of 10 fingers, dummy A A B B B B A A dummy, common-source strips outermost; the dummies have drain, gate and source on the common source and are dropped by LVS |
| Loads | dummy, RP, RN, dummy at a 1.6 um pitch, all in the same orientation, RP and RN mirrored about the axis |
| Dynamic amplifier pair | cross quad of separate diffusions, A B over B A, each unit 1.5 um in two fingers (cells/dynamp.sp holds XM1A, XM1B, XM2A and XM2B) |
| Cascodes | one row above the quad in the order of the row below it (XM4 over B, XM3 over A), so XN and XP are mirror images of one another |
| Latch and SR latch | cross-coupled pair in one diffusion with the LAT switch between its halves, XM6 as two halves, buffers and SR latch mirrored about the axis |
| OUTP, OUTN, LP, LN | routed as mirrored pairs; where a pair must cross, its two tracks lie between the same two nets (LAT under LN and over LP, OUTP's crossing under XP and OUTN's over XN, so that each output runs beside the drain of the other side's device) |

OUTP and OUTN rise from the loads to the dynamic amplifier as mirrored Metal3. Inside the preamplifier their tracks follow the pair's drains, so the OUTN track (outer A drains) is longer than the OUTP track, and both reach the clamps on the left. The extraction gives 6.71 fF of wiring on OUTP and 6.85 fF on OUTN, which changes the preamplifier's settling and not its balance.

CLKC comes down to the dynamic amplifier on two mirrored Metal3 risers at x = -4.45 and 4.45, because a 0.05 fF difference between the CLKC coupling of LP and LN is worth a few mV on those nodes. The right one feeds the tail switch, and the equaliser's gate track runs from one to the other, so XN and XP, which reach the equaliser on mirrored Metal1 from the cascodes, see the same CLKC coupling. In the extraction every coupling of LP differs from that of LN by less than 0.03 fF, apart from each one's own buffer and cascode.

## 3 Results

The figures below come from the tree of commit f47032a: `signoff run signoff/comp_core.toml` (SIGNOFF PASS), `signoff sim signoff/nevo_latch.toml comp_tdec` and `comp_kick`, and `signoff sim signoff/nevo_latch.toml comp_offset --corner tt --samples 0`, once as it is and once with `--schematic`.

| Figure | Value | Source |
|---|---|---|
| DRC (kit KLayout deck) | clean | build/gds/comp_core.gds |
| LVS | match, 68 devices, 35 nets | Magic and netgen |
| Area (lvs figure) | 2504.5 um2 | comp_core.area_um2 |
| Wiring capacitance | 142.9 fF | comp_core.wiring_fF, extracted |
| tdec_ns, tt / ss_cold / ss_hot / ff_hot | 0.621 / 1.181 / 1.087 / 0.469 ns | extracted, comp_tdec |
| kick_mv, tt / ss_cold / ss_hot / ff_hot | 0.219 / 0.178 / 0.158 / 0.291 mV | extracted, comp_kick on the arrays |
| vos_mv, tt, no mismatch | -0.156 mV | extracted, comp_offset |
| vos_mv, tt, no mismatch | -0.031 mV | schematic, comp_offset |

comp_offset resolves 0.06 mV, so the layout adds about 0.13 mV of systematic offset. doc/comp_core_extracted.rst compares the extracted core with its schematic at every corner. comp_noise and preamp_op simulate the schematic of the preamplifier and the dynamic amplifier. The loads set the height of the core, so the space beside them is empty.

The planted fault tests/faults/comp_core_pair_via.patch leaves out the Via1 on the right-hand INP pad of the preamplifier pair, and the same run reports it caught by lvs.
