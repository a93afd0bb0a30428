# fe_linearity: input change during the hold

## 1 What was seen

The first fe_linearity deck changed the held inputs five clock periods into each slot, before the residue of that slot was read at 8.5 periods. At tt it printed parasitic_pct = 2.40 and resid_lsb = 0.042 (seven points, 9-period slots, about 11 CPU minutes, schematic).

## 2 Cause

An input that moves while the switch is off reaches the floating top plate through the switch's drain-source capacitance. In slot 0 the input moved by 0.36 V on each side between the two readings of the bit-8 step, so the step and the parasitic share derived from it were both disturbed.

## 3 Fix

Each input now changes at 6.7 periods, after the residue is read at 6.5 periods and before the next sampling phase. The deck was also shortened to five points and 7-period slots to cut its run time. At tt it now prints parasitic_pct = 2.16 and resid_lsb = 0.038. Because the slot length changed in the same step, the share of each change in the difference was not separated.
