* ==============================================================================
* nevo_latch.sp    converter top: switches, arrays, bias, comparator
* ==============================================================================

.include bootstrap.sp
.include dac.sp
.include bias.sp
.include comp_core.sp

.subckt nevo_latch VINP VINN VREFP VREFN EN SAMPLE SAMPLE_B CLKC
+ UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0
+ DOWN_P8 DOWN_P7 DOWN_P6 DOWN_P5 DOWN_P4 DOWN_P3 DOWN_P2 DOWN_P1 DOWN_P0
+ COMP_P COMP_N VDD VSS

* sampling switches
XBOOTP VINP TOPP SAMPLE SAMPLE_B VDD VSS bootstrap
XBOOTN VINN TOPN SAMPLE SAMPLE_B VDD VSS bootstrap

* arrays
* The N side takes UP and DOWN swapped, so a P-side DOWN moves the N side up.
XDACP TOPP VREFP VREFN
+ UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0
+ DOWN_P8 DOWN_P7 DOWN_P6 DOWN_P5 DOWN_P4 DOWN_P3 DOWN_P2 DOWN_P1 DOWN_P0
+ VDD VSS dac
XDACN TOPN VREFP VREFN
+ DOWN_P8 DOWN_P7 DOWN_P6 DOWN_P5 DOWN_P4 DOWN_P3 DOWN_P2 DOWN_P1 DOWN_P0
+ UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0
+ VDD VSS dac

* bias and comparator
XBIAS EN VBN VDD VSS bias
XCOMP TOPP TOPN VBN SAMPLE CLKC COMP_P COMP_N VDD VSS comp_core

* estimated wiring
CwVBN    VBN  VSS 20f
CwSAMPLE SAMPLE VSS 15f
CwCLKC   CLKC VSS 10f

.ends nevo_latch
