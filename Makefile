# ==============================================================================
# Makefile    build, test and sign off nevo-latch
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
PDK_ROOT   ?= /opt/pdk
KIT_V      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
CONFIG     := signoff/nevo_latch.toml

export PDK_ROOT

.PHONY: all build cosim synth gds routed test pytest signoff converter sine power model flow \
        crossings record tables clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: cosim synth gds routed

cosim: build/cosim/sar_logic.vvp

synth: build/synth/sar_logic.sp

gds: build/gds/comp_core.gds

routed: build/routed/sar_logic_routed.sp

build/cosim/sar_logic.vvp: rtl/sar_logic.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ -s sar_logic rtl/sar_logic.sv \
	    $(KIT_V)/sg13g2_udp.v $(KIT_V)/sg13g2_stdcell.v 2>build/cosim/iverilog.log \
	    || { cat build/cosim/iverilog.log; exit 1; }

build/synth/sar_logic.json: rtl/sar_logic.sv tools/synth_sar.tcl
	TMPDIR=/tmp yosys -q -c tools/synth_sar.tcl

build/synth/sar_logic.sp: build/synth/sar_logic.json tools/sar_spice.py
	$(PYTHON) tools/sar_spice.py $< $@

build/gds/comp_core.gds: layout/comp_core.py
	$(PYTHON) layout/comp_core.py $@

# ------------------------------------------------------------------------------
# Routed logic
# ------------------------------------------------------------------------------
# The OpenROAD flow runs here, once, on two cores. run.sh records the hashes of
# the sources it read, which the sar_flow bench checks before it times the block.

FLOW_RESULTS := build/sar_flow/results/ihp-sg13g2/sar_logic/base
FLOW_SOURCES := rtl/sar_logic.sv flow/config.mk flow/constraint.sdc flow/clock_drivers.tcl \
                flow/post_cts.tcl flow/fastroute.tcl flow/make_tracks.tcl flow/run.sh

build/sar_flow/sources.sha256: $(FLOW_SOURCES)
	bash flow/run.sh

build/routed/sar_logic_routed.sp: build/sar_flow/sources.sha256 tools/routed_spice.py tools/sar_spice.py
	mkdir -p build/routed
	$(PYTHON) tools/routed_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@

# gm/ID tables in doc/gmid are generated and committed
tables:
	$(PYTHON) tools/gmid.py --out doc/gmid

# ------------------------------------------------------------------------------
# Test and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/comp_core.toml
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Whole converter at tt
# ------------------------------------------------------------------------------

# signoff sim runs a bench at the values of every row's at = {...} as well, so
# the supply and part are given: one run at 1.2 V with all four carries.
converter: build
	signoff sim $(CONFIG) adc_dc --corner tt --at vdd=1.2 --at part=-1
	@cat build/signoff/nevo_latch.sim.adc_dc/spec/adc_dc/tt_part_-1.0_vdd_1.2/post.log

sine: build
	signoff sim $(CONFIG) adc_sine --corner tt
	@cat build/signoff/nevo_latch.sim.adc_sine/spec/adc_sine/tt/post.log

power: build
	signoff sim $(CONFIG) adc_power --corner tt
	@cat build/signoff/nevo_latch.sim.adc_power/spec/adc_power/tt/post.log

# ------------------------------------------------------------------------------
# Model at tt, no mismatch
# ------------------------------------------------------------------------------
# One model run: the blocks' characterisation on transistors and a 4096-sample
# conversion in Python. The spectrum goes to build/model/model_spectrum.png.

MODEL_RUN := build/model/spec/model/tt

model: build
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model
	@cat $(MODEL_RUN)/command.log
	$(PYTHON) tools/plots.py --model build/model/spec/model --out build/model --label "make model"

# ------------------------------------------------------------------------------
# Logic flow
# ------------------------------------------------------------------------------
# The picture needs the klayout module, which $PYTHON_EXE carries.

flow: build/sar_flow/sources.sha256
	bash flow/figures.sh
	$(PYTHON_EXE) tools/plot_flow.py

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------
# One bench of each block at every crossing, one run at a time, each log in
# build/crossings. A case is name/corner or name/corner/at.

CROSSINGS       := tools/crossings.toml
CROSSED_BENCHES := bias_start boot_stress dac_step comp_tdec comp_kick preamp_op
CROSSED_CASES   := ss_cold/ss_cold ff_low/ff_hot/vdd=1.08 ff_cold/ff_hot/temp=-40 \
                   ss_bcs/ss_bcs ff_wcs/ff_wcs

crossings:
	@mkdir -p build/crossings; failed=0; \
	for case in $(CROSSED_CASES); do \
	    IFS=/; set -- $$case; unset IFS; \
	    for bench in $(CROSSED_BENCHES); do \
	        log=build/crossings/$$bench.$$1.log; \
	        echo "signoff sim $(CROSSINGS) $$bench --corner $$2 $${3:+--at $$3}" | tee $$log; \
	        signoff sim $(CROSSINGS) $$bench --corner $$2 $${3:+--at $$3} >>$$log 2>&1 || failed=1; \
	        tail -n +2 $$log; \
	    done; \
	done; \
	exit $$failed

# ------------------------------------------------------------------------------
# Sine record on transistors, outside CI
# ------------------------------------------------------------------------------
# 32 conversions of a -1 dBFS sine at 4.6875 MHz, in four parts of eight that
# run side by side at tt. The parts are joined into build/record/record.csv.

RECORD       := tools/record.toml
RECORD_PARTS := 0,1,2,3
RECORD_RUNS  := build/record/sim/spec/adc_record

record: build
	signoff sim $(RECORD) adc_record --corner tt --at part=$(RECORD_PARTS) -j 4 --out build/record/sim
	$(PYTHON) -m measure.record_sndr build/record/record.csv $(RECORD_RUNS)/tt_part_*

clean:
	rm -rf build
