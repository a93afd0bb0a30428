# adc_sine: mirrored samples of the 3-in-7 sine

## 1 What was seen

The first run of adc_sine with seven kept samples of a 4.29 MHz sine (3 cycles in 7 conversions, phase 22 degrees, trap with KLU, `signoff sim signoff/nevo_latch.toml adc_sine --corner tt`, schematic) sampled the inputs -444.9, 159.0, 158.3, -444.2, 642.2, -713.0 and 642.6 mV. Three pairs of conversions held the same level to within 1 mV, so the fit saw four input levels instead of seven. The run printed fit_err_lsb = 0.1604, power_mw = 0.3237 and logic_power_mw = 0.1877.

## 2 Cause

Seven coherent samples of three cycles lie 51.4 degrees apart on the sine. At a phase where the sampling instants are symmetric about a peak of the sine, each sample has a mirror image at the same level. With the first sampling instant at 127.4 ns, 22 degrees is such a phase.

## 3 Fix

The deck's phase is now 15.6 degrees, halfway between a symmetric set and one with a sample on a zero crossing. The seven kept samples then sit at -380.0, 80.6, 234.7, -503.6, 672.7, -708.6 and 604.1 mV (computed from the same sampling instants).
