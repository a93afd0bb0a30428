# Bias: rise of the reference from tt to ff_hot

The preamplifier tail is about 7 units of the 10 uA reference and must stay at or below 100 uA at ff_hot, so the reference may rise by about 40% at most from tt to ff_hot.

## 1 What was seen

The first loops used rppd alone. The reference current in the VBN diode was taken from the device's drain current in an operating-point run with the 7-unit tail mirror on VBN (schematic, scratch testbench).

| Loop | tt | ff_hot | Rise |
|---|---|---|---|
| weak inversion, 20u/1u and 80u/1u (K = 4), rppd 46 um | 9.78 uA | 15.03 uA | 54% |
| as above, 40u/2u and 160u/2u | 9.29 uA | 14.21 uA | 53% |
| strong inversion, 2u/1u and 8u/1u, rppd 60 um | 12.57 uA | 19.17 uA | 53% |
| moderate inversion, 5u/1u and 20u/1u, rppd 50 um | 10.84 uA | 17.11 uA | 58% |

Taking one change at a time from tt, with the first loop, the rise splits into temperature (x1.27), supply from 1.2 to 1.32 V (x1.05), the ff MOS corner (x1.04) and the rppd best-case corner, which is 8.6% lower (x1.09).

## 2 Cause

A weak-inversion loop gives n UT ln(K) / R. UT alone rises by 26% from 27 to 105 C, and rppd has a small temperature coefficient (+2.4% from -40 to 105 C) and gets 8.6% lower at res_bcs, so the loop cannot stay within 40% with rppd alone. A strong-inversion loop (1 / mu R^2) does no better here.

## 3 Fix

The loop resistor is rppd (about 5.3 kohm) in series with rsil (about 5.6 kohm). rsil rises by 7% at ff_hot against tt and by 42% at ss_hot, which offsets most of the rise of UT. The loop devices are 2 um long to reduce the supply dependence.

| Corner | Reference | 7-unit tail at 1.2 V drain |
|---|---|---|
| tt | 10.16 uA | 94.0 uA |
| ss_cold | 7.14 uA | 74.2 uA |
| ss_hot | 9.46 uA | 84.8 uA |
| ff_hot | 14.28 uA | 120.7 uA |

The reference rises by 40.5% from tt to ff_hot, which is at the limit. The tail mirror itself carries 9.3 times the reference at tt and 8.5 times at ff_hot (its drain is at 1.2 V against 0.42 V on the diode), so the tail rises by 28%. The remaining supply dependence (about 4% from 1.2 to 1.32 V) comes from the unequal drain voltages of the mirror pairs and could be removed with cascodes.
