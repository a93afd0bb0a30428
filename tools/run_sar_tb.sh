#!/usr/bin/env bash
# ==============================================================================
# run_sar_tb.sh    SAR logic testbench in Icarus
# ==============================================================================
# Usage: tools/run_sar_tb.sh [+reset_only]. Prints the testbench's figures and
# exits non-zero if it cannot compile or run.
set -euo pipefail

kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-$(mktemp -d)}

iverilog -g2012 -o "$work/sar_tb.vvp" -s sar_tb benches/sar_tb.sv rtl/sar_logic.sv \
    "$kit/sg13g2_udp.v" "$kit/sg13g2_stdcell.v" 2>"$work/iverilog.log" \
    || { cat "$work/iverilog.log" >&2; exit 1; }
vvp -n "$work/sar_tb.vvp" "$@"
