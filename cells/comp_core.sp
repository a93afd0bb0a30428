* ==============================================================================
* comp_core.sp    comparator core: preamplifier, dynamic amplifier, latch
* ==============================================================================

.include preamp.sp
.include dynamp.sp
.include latch.sp

.subckt comp_core INP INN VBN SAMPLE CLKC COMP_P COMP_N VDD VSS

XPRE  INP     INN     OUTP    OUTN    VBN     SAMPLE  VDD     VSS     preamp
XDYN  OUTP    OUTN    LP      LN      CLKC    LAT     VDD     VSS     dynamp
XLAT  LP      LN      CLKC    LAT     COMP_P  COMP_N  VDD     VSS     latch

.ends comp_core
