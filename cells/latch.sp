* ==============================================================================
* latch.sp    regenerative latch, LAT timing and SR output latch
* ==============================================================================
* The SR latch sees LP and LN through two inverters. Driving its NAND inputs
* straight from LP and LN gives the two nodes a load that depends on the held
* state, and that imbalance outweighs a 1 mV input.

.subckt latch LP LN CLKC LAT COMP_P COMP_N VDD VSS

* ------------------------------------------------------------------------------
* Cross-coupled inverters
* ------------------------------------------------------------------------------
XM1   LP      LN      VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; latch PMOS, same width as XM3
XM2   LN      LP      VDD     VDD  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XM1
XM3   LP      LN      CS      VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; latch NMOS, sets the regeneration speed
XM4   LN      LP      CS      VSS  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XM3

* ------------------------------------------------------------------------------
* Common source: switch to VSS on LAT, pull-up while LAT is low
* ------------------------------------------------------------------------------
XM5   CS      LAT     VSS     VSS  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x XM3, grounds CS under both sides
XM6   CS      LAT     VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls CS to VDD to speed the reset

* ------------------------------------------------------------------------------
* LAT delay, about 240 ps at tt
* ------------------------------------------------------------------------------
* LAT = CLKC and CLKC delayed, so it rises late and falls with CLKC
XM11  D1      CLKC    VSS     VSS  sg13_lv_nmos w=0.5u l=0.15u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; delay stage, L 0.15 slows it
XM12  D1      CLKC    VDD     VDD  sg13_lv_pmos w=1u   l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x XM11
XM13  D2      D1      VSS     VSS  sg13_lv_nmos w=0.5u l=0.15u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM11
XM14  D2      D1      VDD     VDD  sg13_lv_pmos w=1u   l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM12
XM15  D3      D2      VSS     VSS  sg13_lv_nmos w=0.5u l=0.15u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM11
XM16  D3      D2      VDD     VDD  sg13_lv_pmos w=1u   l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM12
XM17  D4      D3      VSS     VSS  sg13_lv_nmos w=0.5u l=0.15u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM11
XM18  D4      D3      VDD     VDD  sg13_lv_pmos w=1u   l=0.15u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM12
XM21  LATB    CLKC    VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; LAT NAND, logic size
XM22  LATB    D4      VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM21
XM23  LATB    CLKC    NA      VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair at the PMOS width
XM24  NA      D4      VSS     VSS  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM23
XM25  LAT     LATB    VSS     VSS  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; LAT driver, 6.5 um of gate and 3 fF
XM26  LAT     LATB    VDD     VDD  sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x XM25, LAT rise starts regeneration

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
XM31  BP1     LP      VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on LP, equal for both states
XM32  BP1     LP      VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; equal to XM31 for a low trip point
XM33  BN1     LN      VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM31
XM34  BN1     LN      VDD     VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM32
XM35  BP2     BP1     VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one NAND input, logic size
XM36  BP2     BP1     VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2x XM35
XM37  BN2     BN1     VSS     VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XM35
XM38  BN2     BN1     VDD     VDD  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches XM36

* ------------------------------------------------------------------------------
* NAND SR latch, set by LN falling
* ------------------------------------------------------------------------------
XM41  COMP_P  BN2     VDD     VDD  sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; SR latch, drives one flip-flop D pin
XM42  COMP_P  COMP_N  VDD     VDD  sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XM41
XM43  COMP_P  BN2     SP      VSS  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; series pair at the PMOS width
XM44  SP      COMP_N  VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XM43
XM45  COMP_N  BP2     VDD     VDD  sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XM41
XM46  COMP_N  COMP_P  VDD     VDD  sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XM41
XM47  COMP_N  BP2     SN      VSS  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XM43
XM48  SN      COMP_P  VSS     VSS  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches XM43

.ends latch
