# Whole-converter operating point failed at ss_cold

## 1 What was seen

adc_dc ran at tt, ss_hot and ff_hot, but at ss_cold ngspice stopped before the transient: gmin stepping, true gmin stepping and source stepping all failed, and every node of the converter showed NaN as its last voltage (run folder build/signoff/lead_adc_dc_all/spec/adc_dc/ss_cold).

## 2 Cause

At the operating point SAMPLE is low, so both top plates float on the arrays, and the comparator's SR latch has no preferred state. Each of the converter, the co-simulated logic and its kit-cell drivers found an operating point alone at ss_cold, and so did the converter driven from ideal logic levels, which left COMP_P at 0.53 V, halfway between the latch's two states. With the kit-cell drivers on every input as well, Newton's method did not converge. A .nodeset on the bias loop made it no better.

## 3 Fix

adc_dc and adc_sine give the top plates (VCM) and the SR latch outputs (COMP_P low, COMP_N high) a start state with .ic. The operating point then converged at ss_cold (schematic, build/signoff/lead_adc_dc_ss_cold) with the bias reference at 7.14 uA, the same current that bias_start gives there. The first conversion after reset is discarded in both benches, so the start state of the top plates does not reach a result.
