# overt_balun build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/overt_balun.toml
BENCHES := sp noise p1db detector test_mode power function startup bias_loop psrr
export PYTHONPATH := $(CURDIR)/python
export OPENBLAS_NUM_THREADS := 1

.PHONY: all logic gds characterise check unit logic-bench signoff schematic tables calibrate plots results clean crossings model-records

all: logic characterise

# mode_logic from RTL through the flow to routed kit cells, and a SPICE netlist of them
logic: build/mode_logic.spice

build/mode_logic.spice: rtl/mode_logic.sv flow/run_flow.sh flow/config.mk flow/mode_logic.sdc \
		flow/final_report.tcl scripts/spice_from_yosys.py
	sh flow/run_flow.sh
	$(PYTHON) scripts/spice_from_yosys.py build/mode_logic.json \
		$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
		--ports EN,TEST_EN,BAND,BIAS_EN,BIAS_EN_B,DET_EN,DET_EN_B,SEL_DET,SEL_DET_B,SEL_MON,SEL_MON_B,BANK_IN,BANK_TAIL,VDD,VSS \
		--output $@

# lna_core's layout, from the gdstk script
gds: build/gds/lna_core.gds

build/gds/lna_core.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/lna_core.py $@

# every bench at the typical corner, with its mismatch samples where a row asks
# signoff sim exits 1 when a row misses, which the L1 rows do until the banks
# exist, so those benches are listed and the sign-off in make check judges them.
# Any other failure stops the target.
characterise: logic gds
	@missed=""; \
	for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --out build/characterise/$$bench; \
		status=$$?; \
		if [ $$status -eq 1 ]; then missed="$$missed $$bench"; elif [ $$status -ne 0 ]; then exit $$status; fi; \
	done; \
	if [ -n "$$missed" ]; then echo "characterise: rows missed or not measured in:$$missed (see build/characterise/)"; fi

check: unit logic-bench signoff

unit:
	$(PYTHON) -m pytest -q tests

logic-bench: logic
	sh tests/logic/run_logic_bench.sh

# both configurations run, and either failing fails the target
signoff: logic gds
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/lna_core.toml || status=1; \
	exit $$status

# gm/ID tables used for sizing
tables:
	$(PYTHON) scripts/gmid.py --out tables

# detector conversion constant, from the detector bench at tt
calibrate: logic
	$(PYTHON) scripts/calibrate_detector.py

# every bench on the schematics, for the figures beside the extracted ones
schematic: logic
	signoff sim $(CONFIG) $(BENCHES) --schematic --out build/schematic

# plots and the README's results tables, from the last sign-off and schematic runs
RUN ?= the last sign-off run
SCHEMATIC_RUN ?= the last make schematic
CURVES_RUN ?= the last make curves
MODEL_RUN ?= the last model records
plots: gds
	$(PYTHON) scripts/plots.py --signoff-run "lna_core extracted, $(RUN)" \
		--curves-run "lna_core extracted, $(CURVES_RUN)" --model-run "$(MODEL_RUN)"
	$(PYTHON_EXE) scripts/layout_png.py build/gds/lna_core.gds doc/lna_core_layout.png --label "$(RUN)"

results:
	$(PYTHON) scripts/results_table.py --run "$(RUN)" --schematic-run "$(SCHEMATIC_RUN)"

clean:
	rm -rf build

# the model's long records, from the model bench's runs (build/model_records/)
MODEL_RUNS ?= $(wildcard build/signoff/overt_balun/spec/model/*)
DETECTOR_RUNS ?= $(wildcard build/signoff/overt_balun/spec/detector/*)
model-records:
	$(PYTHON) -m model.records --run $(MODEL_RUNS) --detector-runs $(DETECTOR_RUNS)

# each block's shortest bench at the crossings that the sign-off corners leave out (build/crossings/)
crossings: logic gds
	$(PYTHON) scripts/crossings.py

# transistor IIP3 from two tones 2 MHz apart at -40 dBm each, at tt and outside CI (build/two_tone/)
.PHONY: two-tone
two-tone: logic gds
	$(PYTHON) scripts/two_tone.py

# the datasheet's own sweeps at the sign-off corners, outside CI (build/curves/, about 22 minutes)
.PHONY: curves
curves: logic gds
	$(PYTHON) scripts/curves.py
