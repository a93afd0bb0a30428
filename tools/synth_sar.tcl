# ==============================================================================
# synth_sar.tcl    Yosys synthesis of sar_logic onto sg13g2_stdcell
# ==============================================================================
# Run from the project root: yosys -c tools/synth_sar.tcl

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/synth

file mkdir $out

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------
# The Liberty is read first as blackboxes, for the kit cells that the RTL
# instantiates (clock gates and the falling-edge clock inverter).

yosys read_liberty -lib $liberty
yosys read_slang rtl/sar_logic.sv --top sar_logic
yosys hierarchy -check -top sar_logic

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------
# Delay cells, hold cells and scan flip-flops are kept out of the mapping.

set dont_use {-dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp
              -dont_use sg13g2_sdf* -dont_use sg13g2_slgcp_1 -dont_use sg13g2_ebufn*
              -dont_use sg13g2_einvn*}

yosys synth -top sar_logic -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert

# ------------------------------------------------------------------------------
# Report and write
# ------------------------------------------------------------------------------

yosys tee -o $out/sar_logic.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/sar_logic.v
yosys write_json $out/sar_logic.json
