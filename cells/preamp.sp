* ==============================================================================
* preamp.sp    resistively loaded NMOS preamplifier with sampling cut-off
* ==============================================================================
* While SAMPLE is high the tail current is steered to VDD and the common source
* is pulled to VDD, so the input pair is in cut-off at the sampling instant. The
* mirror keeps conducting, which keeps its drain and VBN still when the pair
* turns on.

.subckt preamp INP INN OUTP OUTN VBN SAMPLE VDD VSS

* ------------------------------------------------------------------------------
* Loads, about 11 kohm at tt
* ------------------------------------------------------------------------------
XRP   VDD     OUTP    VSS  rppd w=1u l=42u b=0 ; 0.33 V drop at ss_hot, 0.35 V allowed
XRN   VDD     OUTN    VSS  rppd w=1u l=42u b=0 ; matches XRP

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
XM1   OUTN    INP     CS      VSS  sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; gm/ID 20 at 29 uA a side (tt table), 16.4 at ss_hot
XM2   OUTP    INN     CS      VSS  sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; matches XM1, pair offset 1.6 mV sigma

* ------------------------------------------------------------------------------
* Tail, 6 units of the VBN diode
* ------------------------------------------------------------------------------
XM3   CS      SAMPLEB TAIL    VSS  sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; wide, takes under 20 mV of tail headroom
XM4   VDD     SAMPLE  TAIL    VSS  sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; matches XM3 to hold TAIL still when steered
XM5   TAIL    VBN     VSS     VSS  sg13_lv_nmos w=12u l=1u    ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u ; 6 units of bias XM6, 7 would reach 100 uA at ff_hot

* ------------------------------------------------------------------------------
* Output clamps
* ------------------------------------------------------------------------------
* After the first DAC steps the input can steer the whole tail into one device,
* whose drain would then fall well below its gate. Its triode channel charge
* settles with the outputs and lands on one floating top plate. Each clamp
* conducts from VDD once its output falls far below the balanced level, which
* matters at the fast corners with their large load drop, and is off near
* balance. Clamps across the outputs would hand the dynamic amplifier's dip on
* the high output to the low one, whose steered device passes it to the top
* plate.
XM9   VDD     VDD     OUTP    VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short for a high threshold, 6% of the gain at ff_hot
XM10  VDD     VDD     OUTN    VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches XM9

* ------------------------------------------------------------------------------
* Common-source pull-up and SAMPLE inverter
* ------------------------------------------------------------------------------
XM6   CS      SAMPLEB VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pulls CS to VDD to cut off the pair
XM7   SAMPLEB SAMPLE  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; SAMPLE inverter, logic size
XM8   SAMPLEB SAMPLE  VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x XM7

.ends preamp
