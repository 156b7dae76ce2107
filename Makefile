# overt_balun build and checks

PYTHON ?= python3
CONFIG := signoff/overt_balun.toml
BENCHES := sp noise p1db detector test_mode power function startup
export PYTHONPATH := $(CURDIR)/python
export OPENBLAS_NUM_THREADS := 1

.PHONY: all logic characterise check unit logic-bench signoff tables calibrate plots results clean

all: logic characterise

# mode_logic from RTL to a SPICE netlist of kit cells
logic: build/mode_logic.spice

build/mode_logic.spice: rtl/mode_logic.sv flow/synth_mode_logic.tcl scripts/spice_from_yosys.py
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/mode_logic_synth.log -c flow/synth_mode_logic.tcl
	$(PYTHON) scripts/spice_from_yosys.py build/mode_logic.json \
		$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
		--ports EN,TEST_EN,BIAS_EN,BIAS_EN_B,DET_EN,DET_EN_B,SEL_DET,SEL_DET_B,SEL_MON,SEL_MON_B,VDD,VSS \
		--output $@

# every bench at the typical corner, with its mismatch samples where a row asks
characterise: logic
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --out build/characterise/$$bench || exit 1; \
	done

check: unit logic-bench signoff

unit:
	$(PYTHON) -m pytest -q tests

logic-bench: logic
	sh tests/logic/run_logic_bench.sh

signoff: logic
	signoff run $(CONFIG)

# gm/ID tables used for sizing
tables:
	$(PYTHON) scripts/gmid.py --out tables

# detector conversion constant, from the detector bench at tt
calibrate: logic
	$(PYTHON) scripts/calibrate_detector.py

# plots and the README's results table, from the last sign-off run
RUN ?= the last sign-off run
plots:
	$(PYTHON) scripts/plots.py --label "schematic, $(RUN)"

results:
	$(PYTHON) scripts/results_table.py --run "$(RUN)"

clean:
	rm -rf build
