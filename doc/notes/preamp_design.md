# Preamplifier design note

## 1 Design

The preamplifier is a resistively loaded NMOS pair with rppd loads and a tail mirrored from VBN. Its gain is gm R, which can be written as (gm/ID) times the load drop ID R. The drop is capped at 0.35 V at ss_hot so that the output common mode stays at or above 0.73 V, and the gain must stay at or above 4. Together these require at least 11.4 of gain per volt of drop at ss_hot. The pair's gm/ID must be well above that, because the pair's output resistance takes about a quarter of it. At the ss_hot tail current the planned 10 um by 0.8 um pair has gm/ID of 11.1, which would give a gain near 3. The pair is therefore 24 um by 0.5 um (four fingers), with gm/ID of 17.0 at ss_hot. Its 12 um² of gate area, against the planned 8 um², lowers the pair's offset to 1.6 mV sigma.

The tail takes its current from the constant-gm bias (cells/bias.sp), whose loop runs in weak inversion. Its current follows n UT / R, so gm R of the pair stays nearly constant over temperature and the resistor corners, and the spread that is left comes mainly from the pair's inversion level. The load drop rises with temperature and is largest at ss_hot.

While SAMPLE is high, XM4 steers the tail current to VDD and XM6 pulls the common source to VDD. The input pair is then in cut-off with its gates near 0.65 V and its source at VDD. The mirror keeps conducting, so its drain and VBN stay still when the pair turns on at the sampling instant. With the tail switched off instead, the mirror drain fell to ground, and on turn-on VBN was kicked by 80 mV and took about 1 ns to recover. Steering costs the tail current for two of the thirteen cycles, about 12 uW at tt.

After the b9 DAC step the top plates are about 0.4 V apart, which steers the whole tail into one device of the pair. Without a clamp, that device's drain falls to within 0.05 V of its source at ss_hot and ff_hot, and its channel charge then settles over about 1 ns with the outputs and lands on one floating top plate. dac_step showed this as a residue of 0.31 LSB at ff_hot, 2.6 ns after the step. Two diode-connected NMOS across the outputs held the outputs within 0.5 to 0.65 V of each other and brought that residue to 0.038 LSB. At full-scale input they also handed the dynamic amplifier's dip on the high output to the low one, whose steered device passed it to its top plate (comp_kick_full_scale.md). Each output now has its own clamp from VDD instead (XM9 and XM10, gate and drain on VDD), short for a high threshold, which conducts once its output falls well below the balanced level. At ff_hot the load drop is largest, and with +0.766 V on the inputs the clamp holds the steered output at 0.60 V where the clamps across the outputs held it at 0.56 V (operating point of the schematic preamplifier and dynamic amplifier in a copy of preamp_op, not committed). At balance it sees VDD less the output common mode (0.41 V at ff_hot) and conducts a little, which takes 6% of the gain at ff_hot (4.44 against 4.72 in preamp_op), so it is 0.3 um wide.

## 2 Devices

The table below lists the sizes.

| Device | Function | Size |
|---|---|---|
| XRP, XRN | loads, rppd | w = 1 um, l = 42 um, about 11 kohm at tt |
| XM1, XM2 | input pair | 24 um / 0.5 um, ng = 4 |
| XM5 | tail mirror | 12 um / 1 um, ng = 6, six units of the VBN diode |
| XM3 | tail switch to the common source | 8 um / 0.13 um |
| XM4 | tail steering to VDD while sampling | 8 um / 0.13 um |
| XM6 | common-source pull-up while sampling | PMOS 2 um / 0.13 um |
| XM9, XM10 | output clamps, NMOS from VDD with the gate on VDD | 0.3 um / 0.13 um |
| XM7, XM8 | SAMPLE inverter | 0.5 um and 1 um / 0.13 um |

## 3 Performance

The figures below come from benches/preamp_op.sp on the schematic with the real bias cell (EN high). The dynamic amplifier in its reset state (CLKC low) and 3 fF of wiring load each output. The time constant is 1/(2 pi f3dB) of the differential gain. The figures are from the `.ci/run` of commit 90bfd59, with the halved dynamic amplifier pair as the load and its drains shorted by the equaliser while CLKC is low, which adds about 3% to the time constant.

| Corner | tail_ua | vocm_v | gain | tau_ns |
|---|---|---|---|---|
| tt | 58.5 | 0.882 | 5.06 | 0.203 |
| ss_cold | 38.5 | 0.853 | 5.28 | 0.236 |
| ss_hot | 54.1 | 0.752 | 4.12 | 0.218 |
| ff_hot | 85.3 | 0.901 | 4.44 | 0.164 |

The capacitance of one input with the pair in cut-off (SAMPLE high) is 32 fF at every corner, which is 1.5% of the 2.15 pF array and 1.7% at cap_bcs. With the pair on it rises to about 80 fF. That capacitance is present only after the sampling instant, and the DAC steps see it as well.

## 4 Tail current

The tail has six units (k = 6), so it carries about 58 uA at tt rather than 70 uA. Across the corners the bias reference rises by 46% from tt to ff_hot (9.75 uA to 14.2 uA per unit). Seven units would give about 68 uA at tt and 99.5 uA at ff_hot, which leaves no margin against the 100 uA limit. A reference that rose by no more than 40% would allow k = 7.
