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

* ------------------------------------------------------------------------------
* Estimated wiring
* ------------------------------------------------------------------------------
CwOUTP   OUTP    VSS   3f ; estimate until extracted
CwOUTN   OUTN    VSS   3f ; estimate until extracted
CwLP     LP      VSS   2f ; estimate until extracted
CwLN     LN      VSS   2f ; estimate until extracted
CwLAT    LAT     VSS   3f ; estimate until extracted
CwCLKC   CLKC    VSS   2f ; estimate until extracted

.ends comp_core
