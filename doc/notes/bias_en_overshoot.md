# Bias: overshoot when EN rises

## 1 What was seen

The first bias_start runs showed the reference current rising to 19.3 uA before settling to 10.2 uA when EN rose with the supply already up (90% overshoot at tt, 72% at ss_cold, 51% at ff_hot, schematic). The current came back without ringing, within about 0.1 us, and every start-up time was below 0.16 us.

## 2 Cause

When EN rises, SU is already high and the start-up device XMS3 (0.5u/0.5u) pulls the PMOS gate line down hard until VBN is high enough for XMS2 to pull SU low. The loop is briefly driven well past its operating point.

## 3 Fix

XMS3 is now 0.15u/1u. It still starts the loop in every case, and the largest overshoot is 13% (ff_hot). The start-up times are now 0.14 us at tt, 0.33 us at ss_cold, 0.13 us at ss_hot and 0.055 us at ff_hot, against 2 us.
