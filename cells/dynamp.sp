* ==============================================================================
* dynamp.sp    dynamic amplifier with cascodes cut off in regeneration
* ==============================================================================
* The cascodes XM3 and XM4 follow NM3/NM4 of Fig. 17(c) in "A 14-bit 250 MS/s
* pipelined ADC in 180 nm CMOS with a parasitic-optimised bootstrapped SHA and
* low-cost foreground calibration", Section VI.B. They conduct while LAT is low
* and are cut off once the latch fires, which takes the input pair's drain
* capacitance off LP and LN and keeps the latch swing away from the inputs.
* The long tail switch sets the integration current, so that LP and LN fall by
* only a few hundred mV before LAT rises.
*
* XM11 shorts XN to XP while CLKC is low, so that every decision starts from
* equal drains whatever the one before. Without it the two float between
* decisions and keep the last decision's imbalance, which moves the next
* threshold by up to 6.7 mV. Equalising them rather than resetting them to VDD
* keeps their swing small: a reset to VDD adds about a threshold voltage to it,
* and the pair hands that charge back to the preamplifier outputs as kickback.
*
* XM10 cuts the tail off together with the cascodes. A tail left on after LAT
* pulls XN, XP and CS to ground, and the pair's channel charge then drags both
* preamplifier outputs down, the high one by up to 150 mV, which the steered
* preamplifier device passes to one top plate at large inputs. XM10 sits at CS
* and XM5 below it, so that XM5's long channel, which CLKC's falling edge
* pulls down, hangs on TS while XM10 is off rather than on CS and through the
* pair on the preamplifier outputs.

.subckt dynamp INP INN LP LN CLKC LAT VDD VSS

* ------------------------------------------------------------------------------
* Input pair and tail switch
* ------------------------------------------------------------------------------
* Each side is two units of a cross quad, A B over B A, so XM1 is XM1A and XM1B.
XM1A  XN      INP     CS      VSS  sg13_lv_nmos w=1.5u l=0.2u  ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u ; half of 3 um, small gate charge on the preamplifier output
XM1B  XN      INP     CS      VSS  sg13_lv_nmos w=1.5u l=0.2u  ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u ; diagonal partner of XM1A
XM2A  XP      INN     CS      VSS  sg13_lv_nmos w=1.5u l=0.2u  ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u ; matches XM1A, about 1.7 mV offset after preamp gain
XM2B  XP      INN     CS      VSS  sg13_lv_nmos w=1.5u l=0.2u  ng=2 as=0.51p ad=0.285p ps=4.36u pd=2.26u ; diagonal partner of XM2A
XM10  CS      LATB    TS      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; off with the cascodes, small beside XM5's resistance
XM5   TS      CLKC    VSS     VSS  sg13_lv_nmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; long, about 50 uA at tt sets the integration rate

* ------------------------------------------------------------------------------
* Cascodes
* ------------------------------------------------------------------------------
XM3   LN      LATB    XN      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, adds little capacitance to LN
XM4   LP      LATB    XP      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM3
XM8   LATB    LAT     VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; LATB inverter, logic size
XM9   LATB    LAT     VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x XM8

* ------------------------------------------------------------------------------
* Resets and equaliser
* ------------------------------------------------------------------------------
XM6   LN      CLKC    VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets LN to within 5% of VDD in 450 ps at ss_hot
XM7   LP      CLKC    VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM6
XM11  XN      CLKC    XP      VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small; at ss_cold, where XN and XP sit lowest, takes 112 mV to 7 mV by the next decision (extracted)

.ends dynamp
