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

CONFIGS      := $(filter-out %.limits.toml signoff/drawn.toml,$(wildcard signoff/*.toml))
# drawn blocks: one Magic script each under layout/ (draw.tcl is their helpers)
BLOCKS       := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))

.PHONY: all setup trim test test-python signoff pending constants package logic test-logic test-cosim synth-logic layout extract crossings model-sweep datasheet flow

all: logic

# ---- Python packages that the benches and tests import ----------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest pytest-xdist numpy matplotlib

# ---- main job: the closed loop at typical ----------------------------------------
trim: setup logic layout
	signoff sim signoff/toplark.toml trim --corner tt --samples 0

# ---- tests and sign-off ---------------------------------------------------------------
# The block runs, the pytest tests and the Icarus testbench are independent, so
# they run side by side; the testbench image is built first, because a pytest
# test builds it too. The configurations' sign-off runs also run side by side,
# each in its own build/signoff folder, and their logs are printed in turn.
test: setup logic layout extract build/rtl/calib_logic_tb.vvp
	$(MAKE) --no-print-directory -j3 constants test-python test-logic
	$(MAKE) --no-print-directory signoff pending

test-python: logic
	$(PYTHON) -m pytest -q -n 4 --dist loadfile tests

signoff: logic layout
	@for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "== signoff run $$config"; \
	  cat build/$$name.signoff.log; [ "$$(cat build/$$name.signoff.rc)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# ---- calibration constants ---------------------------------------------------
# Typical block runs, then the package. The committed package must equal the
# rebuilt one (signoff's rebuilt check).
constants: build/constants/typical.json
	$(PYTHON) scripts/gen_constants.py $(CONSTANTS_IN) build/constants/calib_constants_pkg.sv
	$(PYTHON) scripts/gen_model_params.py $(CONSTANTS_IN) build/constants/model_params_pkg.sv

build/constants/typical.json: scripts/block_runs.py benches/trim.py benches/rfmeas.py benches/model_fit.py $(wildcard circuit/*.spice) benches/parts.spice benches/mixer_load.spice $(addprefix build/extracted/,$(addsuffix .spice,$(BLOCKS))) signoff/toplark.toml signoff/drawn.toml
	$(PYTHON) scripts/block_runs.py $@

# ---- extracted core, as sign-off simulates it ------------------------------------------
extract: $(addprefix build/extracted/,$(addsuffix .spice,$(BLOCKS)))

build/extracted/core.spice: build/layout/core.gds circuit/core.spice circuit/lna.spice circuit/bank.spice circuit/refpair.spice signoff/core.toml
	signoff extract signoff/core.toml core

build/extracted/%.spice: build/layout/%.gds circuit/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# ---- the closed loop and block benches at the range crossings, outside CI ----------
# One signoff sim run of every bench at every corner of the crossing
# configuration; the figures it prints go to build/crossings/figures.log and
# the table of the specification's rows to build/crossings/table.md.
# CROSSING_CORNERS (commas) runs some crossings only.
CROSSING_BENCHES ?= trim rf stab timer comparator step
CROSSING_CORNERS ?=
CROSSING_JOBS    ?= 8
comma := ,
empty :=
space := $(empty) $(empty)

crossings: logic layout extract
	rm -f build/crossings.figures.log
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --out build/crossings \
	  $(if $(CROSSING_CORNERS),--corner $(CROSSING_CORNERS)) > build/crossings.figures.log; \
	  status=$$?; cat build/crossings.figures.log; \
	  if [ -d build/crossings ]; then mv build/crossings.figures.log build/crossings/figures.log; fi; exit $$status
	$(PYTHON) scripts/crossings_table.py build/crossings --benches $(subst $(space),$(comma),$(strip $(CROSSING_BENCHES))) \
	  $(if $(CROSSING_CORNERS),--corners $(CROSSING_CORNERS))

# ---- the logic through the stock OpenROAD flow (sky130hd, slow and fast) ----------
flow:
	bash flow/run.sh

# ---- records too long for CI: the model with the logic in the loop -----------------
model-sweep: setup
	$(PYTHON) benches/logic.py --sweep doc/model_sweep.csv
	$(PYTHON) scripts/model_sweep_plot.py doc/model_sweep.csv doc/model_sweep.png

# ---- the trim bench's event clock against its former analog clock, outside CI ------
# Both clocks at the five locked corners (signoff/clock/clock.toml), then the
# comparison; the table is recorded in doc/notes/trim-event-clock.md.
.PHONY: clock-check
CLOCK_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CLOCK_JOBS    ?= 3

clock-check: logic layout
	rm -rf build/clock
	signoff sim signoff/clock/clock.toml trim_analog --corner $(CLOCK_CORNERS) --samples 0 -j $(CLOCK_JOBS) --out build/clock/analog
	signoff sim signoff/clock/clock.toml trim_event --corner $(CLOCK_CORNERS) --samples 0 -j $(CLOCK_JOBS) --out build/clock/event
	$(PYTHON) scripts/clock_check.py build/clock/analog/spec/trim_analog build/clock/event/spec/trim_event

# ---- datasheet: tables and plots from the last sign-off run -----------------------
# RUN names the run, e.g. make datasheet RUN="CI on a clean clone of commit abc1234";
# CROSSINGS_RUN names the make crossings run in build/crossings, for the code's
# margin at the crossings.
datasheet: setup
	@test -n "$(RUN)" || { echo "make datasheet: RUN must name the run of build/signoff"; exit 1; }
	@test -n "$(CROSSINGS_RUN)" || { echo "make datasheet: CROSSINGS_RUN must name the run of build/crossings"; exit 1; }
	$(PYTHON) scripts/datasheet.py build/signoff --run "$(RUN)" --crossings build/crossings --crossings-run "$(CROSSINGS_RUN)"

package: constants
	cp build/constants/calib_constants_pkg.sv $(RTL_PACKAGE)
	cp build/constants/model_params_pkg.sv model/model_params_pkg.sv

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
# The clock gate is the kit's cell, read from its Liberty as a black box.
HD_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

synth-logic:
	mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log \
	  -p "read_liberty -lib $(HD_LIBERTY); read_slang $(RTL_SYNTH); synth -top calib_logic -flatten; check -assert; stat"

# ---- drawn blocks: Magic in batch, and the datasheet's pictures of them ---------
# One script a block, layout/NAME.tcl (draw.tcl holds the helpers they share),
# each run in its own folder build/layout/NAME, its GDS copied up beside the
# others.
MAGIC        ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY   ?= $(or $(PYTHON_EXE),python3)
BLOCK_GDS    := $(addprefix build/layout/,$(addsuffix .gds,$(BLOCKS)))

layout: $(BLOCK_GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(KLAYOUT_PY) scripts/layout_png.py build/layout/$*.gds $@
