# dac_step: comparator evaluation counted as residue

## 1 What was seen

The first version of dac_step with the kit-cell bit chain read the residue at the next CLKC rise and took the settled value just before the next registering CLK edge, with the comparator latched. It printed resid_lsb = 0.141 at ss_hot and 0.126 at ff_hot, both from the b9 step, against 0.0025 at tt and 0.044 at ss_cold (`signoff sim signoff/nevo_latch.toml dac_step --corner C`, schematic).

## 2 Cause

The top plates had settled before the read. The waveform of the same deck at ff_hot (plain ngspice in a scratch folder) shows the differential top-plate voltage flat to within 0.01 LSB for 0.5 ns before the CLKC rise. After the b9 step the comparator sees about -0.38 V, and its evaluation at that input pulls the top plates by up to 0.74 LSB about 1 ns after the CLKC rise. They are still 0.13 LSB away when CLK falls, so the settled value was read from the comparator's own disturbance.

## 3 Fix

Each step is now followed by one whole cycle with no step, and the residue is the difference between the voltage at the next CLKC rise and at the CLKC rise after it, so both are read with the comparator in the same phase. With this, `signoff sim signoff/nevo_latch.toml dac_step --corner C` prints resid_lsb = 0.0094 at tt, 0.0115 at ss_cold, 0.0176 at ss_hot and 0.0280 at ff_hot (schematic), and CLK falling to the bit line takes 0.62 ns (bit 8) and 0.55 ns (bit 7) at ss_cold. The disturbance itself is not part of this row. comp_kick bounds it only at 1 mV inputs, and its effect on whole conversions shows in adc_dc and adc_sine.
