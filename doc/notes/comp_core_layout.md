# Comparator core layout

## 1 Placement

The comparator core is drawn by layout/comp_core.py, which writes build/gds/comp_core.gds with gdstk (`make gds`, part of `make build`). Every device is drawn from the kit's layer rules by one generator a device type (MOS, substrate or well tap, rppd), and nets are wired by hand-listed straight tracks: Metal1 inside devices, Metal2 horizontal and Metal3 vertical. The core is built up the vertical axis x = 0, from bottom to top, as listed below.

| Band | Contents |
|---|---|
| Loads | rppd RP and RN (1 um by 42 um) side by side with a dummy strip outside each, all heads at the bottom on VDD |
| Preamplifier | input pair in a substrate ring, steering pair (XM4, XM3, XM3, XM4 in one diffusion) and tail mirror to the right, clamps to the left |
| Dynamic amplifier | cross quad of the input pair, cascodes above it, tail switch to the right |
| NMOS row | latch NMOS with the LAT switch, buffers and SR latch NMOS mirrored about the axis, delay chain and LAT NAND on the left |
| PMOS row | latch PMOS, resets and pull-ups, buffers and SR latch PMOS, every PMOS in one n-well with its tap rail |

The NMOS row has its gates facing up and the PMOS row facing down, so a gate shared by both is one Metal1 column. VDD and VSS reach every band through two Metal3 spines on the right. The substrate ring is tied to VSS, the only ground, and the n-well to VDD through its tap rail.

## 2 Matching

The matched groups are drawn as follows.

| Group | Arrangement |
|---|---|
| Preamplifier pair | one diffusion of 10 fingers, dummy A A B B B B A A dummy, common-source strips outermost; the dummies have drain, gate and source on the common source and are dropped by LVS |
| Loads | dummy, RP, RN, dummy at a 1.6 um pitch, all in the same orientation, RP and RN mirrored about the axis |
| Dynamic amplifier pair | cross quad of separate diffusions, A B over B A, each unit 3 um in two fingers (cells/dynamp.sp holds XM1A, XM1B, XM2A and XM2B) |
| Cascodes | one row above the quad in the order of the row below it (XM4 over B, XM3 over A), so XN and XP are mirror images of one another |
| Latch and SR latch | cross-coupled pair in one diffusion with the LAT switch between its halves, XM6 as two halves, buffers and SR latch mirrored about the axis |
| OUTP, OUTN, LP, LN | routed as mirrored pairs; where a pair must cross, its two tracks lie between the same two nets (LAT under LN and over LP, OUTP's crossing under XN and OUTN's over XP) |

OUTP and OUTN rise from the loads to the dynamic amplifier as mirrored Metal3. Inside the preamplifier their tracks follow the pair's drains, so the OUTN track (outer A drains) is longer than the OUTP track, and both reach the clamps on the left. The extraction gives 7.13 fF of wiring on OUTP and 7.40 fF on OUTN, which changes the preamplifier's settling and not its balance.

CLKC has an idle Metal3 riser at x = -4.45 that mirrors the one which feeds the dynamic amplifier's tail, because a 0.05 fF difference between the CLKC coupling of LP and LN is worth a few mV on those nodes. In the extraction every coupling of LP differs from that of LN by less than 0.03 fF, apart from each one's own buffer and cascode.

## 3 Results

The figures below come from `signoff run signoff/comp_core.toml` (SIGNOFF PASS) on commit 9516ffa, with comp_tdec on the extracted core at each corner, and from `signoff sim signoff/nevo_latch.toml` at tt on the extracted core and on the schematic. The layout of commits bab08d6 and 9516ffa is the same shape for shape.

| Figure | Value | Source |
|---|---|---|
| DRC (kit KLayout deck) | clean | build/gds/comp_core.gds |
| LVS | match, 66 devices, 34 nets | Magic and netgen |
| Area (lvs figure) | 2504.5 um2 | comp_core.area_um2 |
| Wiring capacitance | 138.7 fF | comp_core.wiring_fF, extracted |
| tdec_ns, tt | 0.616 ns | extracted, comp_tdec |
| tdec_ns, ss_cold | 1.248 ns | extracted, comp_tdec |
| tdec_ns, ss_hot | 1.059 ns | extracted, comp_tdec |
| tdec_ns, ff_hot | 0.446 ns | extracted, comp_tdec |
| tdec_ns, tt | 0.481 ns | schematic without wire loads, comp_tdec |
| kick_mv, tt | 0.0098 mV | extracted, comp_kick |
| kick_mv, tt | 0.0078 mV | schematic without wire loads, comp_kick |
| vos_mv, tt, no mismatch | -0.094 mV | extracted, comp_offset with --samples 0 |
| vos_mv, tt, no mismatch | 0.031 mV | schematic without wire loads, comp_offset with --samples 0 |

Decision time at ss_cold is 1.248 ns on the extracted core against 1.014 ns on the schematic with estimated wire loads, within the 1.8 ns limit and further over the 1.0 ns target. The two front-end benches that hold comp_core were run once at tt on the extracted core with `signoff sim signoff/nevo_latch.toml`. fe_linearity gave resid_lsb = 0.041 LSB and parasitic_pct = 2.43 % (limits 0.25 LSB and 3 %), and dac_step gave resid_lsb = 0.031 LSB (limit 0.25 LSB).

comp_offset resolves 0.06 mV, so the layout adds about 0.1 mV of systematic offset. The 30-sample offset row and the whole-converter rows have not been run on the extracted core yet, and comp_noise and preamp_op still simulate the schematic of the preamplifier and the dynamic amplifier. The loads set the height of the core, so the space beside them is empty.

The planted fault tests/faults/comp_core_pair_via.patch leaves out the Via1 on the right-hand INP pad of the preamplifier pair, and the same run reports it caught by lvs.
