* sar_cosim: SAR logic co-simulated in Icarus behind kit-cell drivers
* ==============================================================================
* sar_cosim.sp    co-simulated SAR logic with kit-cell drivers
* ==============================================================================

.subckt sar_cosim CLK RST_N EN COMP_P COMP_N SAMPLE SAMPLE_B CLKC
+ UP_P8 UP_P7 UP_P6 UP_P5 UP_P4 UP_P3 UP_P2 UP_P1 UP_P0
+ DOWN_P8 DOWN_P7 DOWN_P6 DOWN_P5 DOWN_P4 DOWN_P3 DOWN_P2 DOWN_P1 DOWN_P0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE READY
+ VDD VSS

* ------------------------------------------------------------------------------
* Comparator load
* ------------------------------------------------------------------------------
* The decision registers are falling-edge flip-flops, so each load flip-flop
* is clocked from an inverted CLK, as in the synthesised netlist.

XCLKB   clk_b CLK VDD VSS                        sg13g2_inv_1
XLOADP  load_p_q load_p_qn clk_b COMP_P VDD VDD VSS sg13g2_dfrbp_1
XLOADN  load_n_q load_n_qn clk_b COMP_N VDD VDD VSS sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------

AIN [CLK RST_N EN COMP_P COMP_N] [clk_d rst_n_d en_d comp_p_d comp_n_d] sar_in
.model sar_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p)

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* build/cosim/sar_logic.vvp is rtl/sar_logic.sv compiled with the kit's Verilog
* models and top module sar_logic. The Icarus shim takes the inputs and then the
* outputs in declaration order, vectors MSB first, so both lists follow the
* port list of sar_logic. The delay stands for a flip-flop's clock-to-output
* time at tt.

ASAR [clk_d rst_n_d en_d comp_p_d comp_n_d]
+ [sample_d sample_b_d clkc_d
+  up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d
+  down8_d down7_d down6_d down5_d down4_d down3_d down2_d down1_d down0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  done_d ready_d] sar_logic_vvp
.model sar_logic_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/sar_logic.vvp"] delay=150p

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------

AOUT [sample_d sample_b_d clkc_d
+  up8_d up7_d up6_d up5_d up4_d up3_d up2_d up1_d up0_d
+  down8_d down7_d down6_d down5_d down4_d down3_d down2_d down1_d down0_d
+  dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  done_d ready_d]
+ [sample_a sample_b_a clkc_a
+  up8_a up7_a up6_a up5_a up4_a up3_a up2_a up1_a up0_a
+  down8_a down7_a down6_a down5_a down4_a down3_a down2_a down1_a down0_a
+  DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+  DONE READY] sar_out
.model sar_out dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p)

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

XBSAMPLE   SAMPLE   sample_a   VDD VSS sg13g2_buf_1
XBSAMPLEB  SAMPLE_B sample_b_a VDD VSS sg13g2_buf_1
XBCLKC     CLKC     clkc_a     VDD VSS sg13g2_buf_4

XBUP8   UP_P8 up8_a VDD VSS sg13g2_buf_1
XBUP7   UP_P7 up7_a VDD VSS sg13g2_buf_1
XBUP6   UP_P6 up6_a VDD VSS sg13g2_buf_1
XBUP5   UP_P5 up5_a VDD VSS sg13g2_buf_1
XBUP4   UP_P4 up4_a VDD VSS sg13g2_buf_1
XBUP3   UP_P3 up3_a VDD VSS sg13g2_buf_1
XBUP2   UP_P2 up2_a VDD VSS sg13g2_buf_1
XBUP1   UP_P1 up1_a VDD VSS sg13g2_buf_1
XBUP0   UP_P0 up0_a VDD VSS sg13g2_buf_1

XBDOWN8 DOWN_P8 down8_a VDD VSS sg13g2_buf_1
XBDOWN7 DOWN_P7 down7_a VDD VSS sg13g2_buf_1
XBDOWN6 DOWN_P6 down6_a VDD VSS sg13g2_buf_1
XBDOWN5 DOWN_P5 down5_a VDD VSS sg13g2_buf_1
XBDOWN4 DOWN_P4 down4_a VDD VSS sg13g2_buf_1
XBDOWN3 DOWN_P3 down3_a VDD VSS sg13g2_buf_1
XBDOWN2 DOWN_P2 down2_a VDD VSS sg13g2_buf_1
XBDOWN1 DOWN_P1 down1_a VDD VSS sg13g2_buf_1
XBDOWN0 DOWN_P0 down0_a VDD VSS sg13g2_buf_1

* DOUT, DONE and READY come straight from the bridge. They load nothing in
* the converter benches and the wrapper's supply is an ideal source of its
* own, so kit buffers there would change no analog node and no code; they were
* 48 of the deck's 459 transistors and 9% of adc_dc's instructions (callgrind,
* the first 40 ns, the same 3441 iterations with and without).
* adc_power and logic_idle, which report the logic's power, use the routed
* block with its own output buffers (benches/sar_routed.sp).

.ends sar_cosim
