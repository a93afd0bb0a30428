# Bootstrap switch: release order at turn-off

The bootstrapped switch (cells/bootstrap.sp) holds its boosted nodes (GATE, GIN and the capacitor's top plate CTOP) about VDD above the bottom plate BOT while it tracks. When SAMPLE falls, these nodes must come down without any device seeing more than 1.65 V and without disturbing VIN before the switch is off.

## 1 What was seen

Two first cuts were simulated at tt (1.2 V, 27 C) in a scratch testbench with VIN = 1.05 V through 50 ohm and 2.15 pF on TOP. These were schematic simulations.

| Cut | Turn-off order | Held TOP | VIN during turn-off |
|---|---|---|---|
| 1 | GATE and GIN pulled to BOT on SAMPLE_B, BOT released to VSS three gate delays later | 1.0406 V (-9.4 mV) | dipped to 1.036 V |
| 2 | as cut 1, but GIN one gate delay after GATE | 1.0393 V (-10.7 mV) | dipped to 1.040 V |

In both cuts GATE and CTOP fell together, slowly, and BOT followed them down while GATE was still above VIN plus a threshold. The sample was therefore taken late and while VIN was loaded.

## 2 Cause

The pull-down from GATE to BOT is an NMOS with its gate at VDD and its source on BOT, which sits at VIN. At VIN = 1.05 V and VDD = 1.2 V it has 0.15 V of gate drive, so it barely conducts. Meanwhile XMTG stayed on (its gate PG is held at BOT) and the pull-down had to discharge the whole boost capacitor through it.

## 3 Fix

GATE, GIN and BOT are now all pulled to VSS on SAMPLE_B, GATE and GIN each through a cascode with its gate at VDD. CTOP follows BOT down through the boost capacitor, so the PMOS devices of the boosted domain never see more than about VDD across them. The held value at tt is now 1.0424 V (-7.6 mV, common to both sides) and VIN no longer dips. The delayed signals (DLY, SDB, SK) are used only at turn-on, where they hold BOT at VSS and GIN low while GATE first goes to VDD.

boot_stress reports the largest terminal voltage as 1.53 V at tt, 1.59 V at ss_cold, 1.51 V at ss_hot and 1.52 V at ff_hot (schematic).
