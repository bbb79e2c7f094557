# Build and checks for the rajpipe first stage

NGSPICE  ?= ngspice
LATENCY  ?= 1
BUILD    := build
RTL_DIR  := $(BUILD)/rtl
RTL      := rtl/rajpipe_calibration.sv rtl/rajpipe_cosim.sv
COSIM_SO := $(RTL_DIR)/rajpipe_cosim.so

.PHONY: all rtl layout cosim-smoke logic flow test check sine crossings residue-corners plots linearity clean

all: rtl layout

rtl: $(COSIM_SO)

# vlnggen names its output after the first argument ending in .v, so with
# SystemVerilog sources it writes ".so" and "_obj_dir" in the current folder.
# Build in a scratch folder, then check that the ports reached the shim in the
# order the netlists connect them. The library is replaced by a rename, because a
# simulation still running maps the old file and crashes when it is overwritten.
$(COSIM_SO): $(RTL) Makefile
	rm -rf $(RTL_DIR)/vlnggen
	mkdir -p $(RTL_DIR)/vlnggen
	cd $(RTL_DIR)/vlnggen && $(NGSPICE) vlnggen -- --top-module rajpipe_cosim \
	    -GLATENCY=$(LATENCY) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $(RTL_DIR)/vlnggen/.so || { cat $(RTL_DIR)/vlnggen/vlnggen.log; \
	    echo "vlnggen built no library"; exit 1; }
	@grep -o 'VL_DATA([^)]*)' $(RTL_DIR)/vlnggen/_obj_dir/inputs.h | tr '\n' ' ' \
	    | grep -q '^VL_DATA(,inputs_high,20,0) VL_DATA(,inputs_low,19,0) $$' \
	    || { echo "unexpected d_cosim input order:"; \
	         cat $(RTL_DIR)/vlnggen/_obj_dir/inputs.h; exit 1; }
	cp $(RTL_DIR)/vlnggen/.so $@.tmp && mv $@.tmp $@

# comparator bank layout, one GDS with the comparator and the ladder as subcells
layout:
	mkdir -p $(BUILD)/layout
	python3 layout/rajpipe_bank.py --gds $(BUILD)/layout/rajpipe_subadc.gds

cosim-smoke: $(COSIM_SO)
	mkdir -p $(BUILD)/tests
	$(NGSPICE) -b tests/cases/cosim_smoke.sp > $(BUILD)/tests/cosim_smoke.log 2>&1 \
	    || { cat $(BUILD)/tests/cosim_smoke.log; exit 1; }
	@grep -E '^(code[1-6]|cosim_smoke_failures) = ' $(BUILD)/tests/cosim_smoke.log
	@grep -q '^cosim_smoke_failures = 0$$' $(BUILD)/tests/cosim_smoke.log

# calibration logic alone: the Verilator replay against the bit-true model, then the Icarus reset test
logic:
	mkdir -p $(BUILD)
	python3 benches/logic_bench.py > $(BUILD)/logic_bench.log 2>&1; status=$$?; \
	    grep -E '^(case_|logic_bench:)' $(BUILD)/logic_bench.log | grep -v ' = 0$$'; \
	    grep -E '^(cpu_s|failures) = ' $(BUILD)/logic_bench.log; \
	    [ $$status = 0 ] && grep -q '^failures = 0$$' $(BUILD)/logic_bench.log
	python3 benches/logic_reset.py > $(BUILD)/logic_reset.log 2>&1; status=$$?; \
	    grep -E '^(logic_reset:|cpu_s|unknown_outputs) ' $(BUILD)/logic_reset.log; \
	    [ $$status = 0 ] && grep -q '^unknown_outputs = 0$$' $(BUILD)/logic_reset.log

test: cosim-smoke
	python3 -m pytest -q tests

# the project's test command: unit tests, then the whole sign-off of both configurations, the
# second run even when the first fails
check: all test
	status=0; for config in signoff/rajpipe.toml signoff/rajpipe_bank.toml; do \
	    signoff run $$config || status=1; done; exit $$status

# the main job: the whole stage converting a sine at the typical corner
sine: all
	signoff sim signoff/rajpipe.toml sine --corner tt

# each block's shortest bench at the corner crossings, recorded in doc/crossings.md
crossings: all
	python3 tools/crossings.py

# the residue bench's mismatch samples at the extreme corners, recorded in doc/residue_corners.md
RESIDUE_CORNERS := signoff sim signoff/rajpipe.toml residue --corner ss_cold,ff_hot --samples 10 --out build/residue-corners
residue-corners: all
	mkdir -p build
	$(RESIDUE_CORNERS) > build/residue-corners.log 2>&1; status=$$?; \
	python3 tools/record.py "Residue error with mismatch at the extreme corners" "$(RESIDUE_CORNERS)" \
	    build/residue-corners.log $$status doc/residue_corners.md; exit $$status

# datasheet plots from fresh sine, stage and model runs at tt
plots: all
	signoff sim signoff/rajpipe.toml sine --corner tt --out build/signoff/rajpipe.sim.sine
	signoff sim signoff/rajpipe.toml stage --corner tt --out build/signoff/rajpipe.sim.stage
	signoff sim signoff/rajpipe.toml model_sndr --corner tt --out build/signoff/rajpipe.sim.model_sndr
	signoff sim signoff/rajpipe.toml model_calibration --corner tt --out build/signoff/rajpipe.sim.model_calibration
	python3 tools/plots.py

# INL and DNL of the model at tt over a slow ramp, recorded in doc/linearity.md
LINEARITY := signoff sim signoff/rajpipe.toml model_linearity --corner tt --out build/linearity
linearity: all
	mkdir -p build
	$(LINEARITY) > build/linearity.log 2>&1; status=$$?; \
	python3 tools/record.py "INL and DNL of the model" "$(LINEARITY)" build/linearity.log $$status doc/linearity.md; \
	exit $$status

# the calibration logic through the stock OpenROAD flow, as its bench runs it
flow:
	python3 benches/logic_flow.py

clean:
	rm -rf $(RTL_DIR) $(BUILD)/tests $(BUILD)/layout $(BUILD)/logic_bench $(BUILD)/logic_reset $(BUILD)/logic_flow
