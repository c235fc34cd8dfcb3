# ==============================================================================
# Makefile: Toplark build and test targets
# ==============================================================================

PYTHON       ?= python3
IVERILOG     ?= iverilog
VVP          ?= vvp
YOSYS        ?= yosys
CONSTANTS_IN ?= build/constants/typical.json

RTL_PACKAGE  := rtl/calib_constants_pkg.sv
RTL_SOURCES  := $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE),$(sort $(wildcard rtl/*.sv)))
RTL_SYNTH    := $(filter-out rtl/calib_cosim.sv,$(RTL_SOURCES))
LOGIC_TB     := $(sort $(wildcard tests/logic/*.sv))
LOGIC_CASES  := tests/cases/logic_cases.txt

CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup trim test test-python signoff pending constants package logic test-logic test-cosim synth-logic

all: logic

# ---- Python packages that the benches and tests import ----------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy

# ---- main job: the closed loop at typical ----------------------------------------
trim: setup logic
	signoff sim signoff/toplark.toml trim --corner tt --samples 0

# ---- tests and sign-off ---------------------------------------------------------------
test: setup logic constants test-python test-logic signoff pending

test-python: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# ---- calibration constants ---------------------------------------------------
# Typical block runs, then the package. The committed package must equal the
# rebuilt one (signoff's rebuilt check).
constants: build/constants/typical.json
	$(PYTHON) scripts/gen_constants.py $(CONSTANTS_IN) build/constants/calib_constants_pkg.sv

build/constants/typical.json: scripts/block_runs.py benches/trim.py benches/rfmeas.py $(wildcard circuit/*.spice) benches/parts.spice benches/mixer_load.spice
	$(PYTHON) scripts/block_runs.py $@

package: constants
	cp build/constants/calib_constants_pkg.sv $(RTL_PACKAGE)

# ---- logic image for d_cosim ---------------------------------------------------
logic: build/rtl/calib.vvp

build/rtl/calib.vvp: $(RTL_SOURCES)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s calib_cosim -o $@ $(RTL_SOURCES)

# ---- Icarus testbench ------------------------------------------------------------
build/rtl/calib_logic_tb.vvp: $(RTL_SOURCES) $(LOGIC_TB)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s calib_logic_tb -o $@ $(RTL_SOURCES) $(LOGIC_TB)

test-logic: build/rtl/calib_logic_tb.vvp
	$(VVP) -n build/rtl/calib_logic_tb.vvp +cases=$(LOGIC_CASES)

# ---- d_cosim in ngspice ------------------------------------------------------------
test-cosim: logic
	$(PYTHON) -m pytest -q tests/test_cosim.py

# ---- synthesis check, generic cells ------------------------------------------------
synth-logic:
	mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log \
	  -p "read_slang $(RTL_SYNTH); synth -top calib_logic -flatten; check -assert; stat"
