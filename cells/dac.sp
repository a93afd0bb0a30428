* ==============================================================================
* dac.sp    one side of the binary cap_cmim array
* ==============================================================================
* Every unit is two minimum cap_cmim halves. In the VCM state half A sits at
* VREFP and half B at VREFN. DOWNk moves the A halves of bit k to VREFN and UPk
* moves its B halves to VREFP, so no switch ever conducts at 0.65 V.
* Bit k is a tree of 2^k separate unit instances, never m=, because the kit
* draws capacitor mismatch once an instance.

* ------------------------------------------------------------------------------
* Unit tree
* ------------------------------------------------------------------------------
.subckt dac_unit TOP A B
XCA   TOP  A  cap_cmim w=1.14u l=1.14u ; minimum cap_cmim, about 2.1 fF
XCB   TOP  B  cap_cmim w=1.14u l=1.14u ; matches XCA
.ends dac_unit

.subckt dac_u2 TOP A B
X1    TOP  A  B  dac_unit
X2    TOP  A  B  dac_unit
.ends dac_u2

.subckt dac_u4 TOP A B
X1    TOP  A  B  dac_u2
X2    TOP  A  B  dac_u2
.ends dac_u4

.subckt dac_u8 TOP A B
X1    TOP  A  B  dac_u4
X2    TOP  A  B  dac_u4
.ends dac_u8

.subckt dac_u16 TOP A B
X1    TOP  A  B  dac_u8
X2    TOP  A  B  dac_u8
.ends dac_u16

.subckt dac_u32 TOP A B
X1    TOP  A  B  dac_u16
X2    TOP  A  B  dac_u16
.ends dac_u32

.subckt dac_u64 TOP A B
X1    TOP  A  B  dac_u32
X2    TOP  A  B  dac_u32
.ends dac_u64

.subckt dac_u128 TOP A B
X1    TOP  A  B  dac_u64
X2    TOP  A  B  dac_u64
.ends dac_u128

.subckt dac_u256 TOP A B
X1    TOP  A  B  dac_u128
X2    TOP  A  B  dac_u128
.ends dac_u256

* ------------------------------------------------------------------------------
* Array and drivers
* ------------------------------------------------------------------------------
.subckt dac TOP VREFP VREFN UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DOWN8 DOWN7 DOWN6 DOWN5 DOWN4 DOWN3 DOWN2 DOWN1 DOWN0 VDD VSS

* Array
XU8   TOP  A8  B8  dac_u256
XU7   TOP  A7  B7  dac_u128
XU6   TOP  A6  B6  dac_u64
XU5   TOP  A5  B5  dac_u32
XU4   TOP  A4  B4  dac_u16
XU3   TOP  A3  B3  dac_u8
XU2   TOP  A2  B2  dac_u4
XU1   TOP  A1  B1  dac_u2
XU0   TOP  A0  B0  dac_unit
XUD   TOP  VREFP VREFN dac_unit        ; dummy unit, always in the VCM state
CwTOP TOP  VSS  10f                     ; estimated wiring

* Drivers
* 0.15u of NMOS and 0.3u of PMOS for every 8 units keeps the step time constant
* about 0.15 ns at ss_cold. Bits 0 to 2 use minimum devices. UBk is UPk inverted
* in the VDD domain, so the B halves rest at VREFN.
* bit 8
XPA8  A8  DOWN8 VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 0.3u per 8 units
XNA8  A8  DOWN8 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15u per 8 units
XPU8  UB8 UP8   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; quarter of XPB8
XNU8  UB8 UP8   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; quarter of XNB8
XPB8  B8  UB8   VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 0.3u per 8 units
XNB8  B8  UB8   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15u per 8 units
* bit 7
XPA7  A7  DOWN7 VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 0.3u per 8 units
XNA7  A7  DOWN7 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15u per 8 units
XPU7  UB7 UP7   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; quarter of XPB7
XNU7  UB7 UP7   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; quarter of XNB7
XPB7  B7  UB7   VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 0.3u per 8 units
XNB7  B7  UB7   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15u per 8 units
* bit 6
XPA6  A6  DOWN6 VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNA6  A6  DOWN6 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
XPU6  UB6 UP6   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; quarter of XPB6
XNU6  UB6 UP6   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; quarter of XNB6
XPB6  B6  UB6   VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNB6  B6  UB6   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
* bit 5
XPA5  A5  DOWN5 VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNA5  A5  DOWN5 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
XPU5  UB5 UP5   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; quarter of XPB5
XNU5  UB5 UP5   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; quarter of XNB5
XPB5  B5  UB5   VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNB5  B5  UB5   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
* bit 4
XPA4  A4  DOWN4 VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNA4  A4  DOWN4 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
XPU4  UB4 UP4   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; smallest UB inverter, 2x the NMOS
XNU4  UB4 UP4   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPB4  B4  UB4   VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNB4  B4  UB4   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
* bit 3
XPA3  A3  DOWN3 VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNA3  A3  DOWN3 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
XPU3  UB3 UP3   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; smallest UB inverter, 2x the NMOS
XNU3  UB3 UP3   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPB3  B3  UB3   VREFP VREFP sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.3u per 8 units
XNB3  B3  UB3   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 0.15u per 8 units
* bit 2
XPA2  A2  DOWN2 VREFP VREFP sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XNA2  A2  DOWN2 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPU2  UB2 UP2   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; smallest UB inverter, 2x the NMOS
XNU2  UB2 UP2   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPB2  B2  UB2   VREFP VREFP sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XNB2  B2  UB2   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
* bit 1
XPA1  A1  DOWN1 VREFP VREFP sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XNA1  A1  DOWN1 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPU1  UB1 UP1   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; smallest UB inverter, 2x the NMOS
XNU1  UB1 UP1   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPB1  B1  UB1   VREFP VREFP sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XNB1  B1  UB1   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
* bit 0
XPA0  A0  DOWN0 VREFP VREFP sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XNA0  A0  DOWN0 VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPU0  UB0 UP0   VDD   VDD   sg13_lv_pmos w=0.3u l=0.13u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; smallest UB inverter, 2x the NMOS
XNU0  UB0 UP0   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XPB0  B0  UB0   VREFP VREFP sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum
XNB0  B0  UB0   VREFN VSS   sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum

.ends dac
