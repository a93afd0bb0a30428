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
XRP   VDD     OUTP    VSS  rppd w=1u l=42u b=0
XRN   VDD     OUTN    VSS  rppd w=1u l=42u b=0

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
XM1   OUTN    INP     CS      VSS  sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XM2   OUTP    INN     CS      VSS  sg13_lv_nmos w=24u l=0.5u  ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* ------------------------------------------------------------------------------
* Tail, 6 units of the VBN diode
* ------------------------------------------------------------------------------
XM3   CS      SAMPLEB TAIL    VSS  sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4   VDD     SAMPLE  TAIL    VSS  sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM5   TAIL    VBN     VSS     VSS  sg13_lv_nmos w=12u l=1u    ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* ------------------------------------------------------------------------------
* Output clamp
* ------------------------------------------------------------------------------
* After the first DAC steps the input can steer the whole tail into one device,
* whose drain would then fall well below its gate. Its triode channel charge
* settles with the outputs and lands on one floating top plate. The clamps
* hold the outputs within about 0.6 V of each other and are off near balance.
XM9   OUTP    OUTP    OUTN    VSS  sg13_lv_nmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10  OUTN    OUTN    OUTP    VSS  sg13_lv_nmos w=0.3u l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Common-source pull-up and SAMPLE inverter
* ------------------------------------------------------------------------------
XM6   CS      SAMPLEB VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7   SAMPLEB SAMPLE  VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8   SAMPLEB SAMPLE  VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends preamp
