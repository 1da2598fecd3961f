PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
GDS := build/gds/lna_core.gds
BENCHES := sparam noise p1db function neutralization kick blocker sparam_off off_input bias coil trim model model_large
# lna first: signoff_all.tcl runs the first at full priority, since its planted faults run last.
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := signoff/lna.toml $(filter-out signoff/lna.toml %.limits.toml,$(CONFIGS))

.PHONY: setup tt test pytest signoff gds model layout-png coil coil-caps corners results plots plots-step datasheet-table clean step

# SET-UP
setup:
	@PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check \
	  --root-user-action=ignore -r requirements.txt

# MAIN JOB
# Every bench once at the typical corner, without mismatch samples, on JOBS cores (default all).
# It ends with the table of every figure, also in build/tt/table.md.
JOBS ?=
# The GDS and the model build quietly, into build/tt_build.log.
tt: setup
	@SIGNOFF="$(SIGNOFF)" tclsh scripts/bench_runs.tcl --names-only signoff/lna.toml build/tt tt $(BENCHES)
	@mkdir -p build && $(MAKE) --no-print-directory gds model > build/tt_build.log 2>&1 \
	  || { echo "tt: the GDS or the model did not build, see build/tt_build.log" >&2; exit 1; }
	@echo "built $(GDS) and build/model/lna.osdi, log in build/tt_build.log"
	@SIGNOFF="$(SIGNOFF)" JOBS="$(JOBS)" tclsh scripts/bench_runs.tcl signoff/lna.toml build/tt tt $(BENCHES)

# TESTS
# pytest runs beside the sign-off runs, at low priority, so that it takes the cores they leave.
test: setup
	@$(MAKE) --no-print-directory -j2 pytest signoff

pytest:
	nice -n 10 $(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration at once; the logs print in turn when all have ended.
signoff: gds model
	tclsh scripts/signoff_all.tcl build/signoff_logs $(CONFIGS)

# LAYOUT
# The core is drawn by one script with the kit's PCells, run by KLayout's Python.
gds:
	$(PYTHON_EXE) layout/lna_core.py $(GDS)

# MODEL
# OpenVAF compiles the behavioural model; the model benches of lna.toml load it.
model: build/model/lna.osdi

# A failed link can still exit 0, so the file is checked before it takes the name.
build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	rm -f build/model/lna.new.osdi
	openvaf model/lna.va -o build/model/lna.new.osdi
	test -s build/model/lna.new.osdi
	mv build/model/lna.new.osdi $@

layout-png: gds
	@$(PYTHON_EXE) layout/png.py $(GDS) doc/lna_core.png

# COIL
coil:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_coil.py

# The capacitance laws in design/coil.spice and design/coil_se.spice come from this table.
coil-caps:
	$(PYTHON_EXE) scripts/coil_caps.py

# CORNERS
# Each bench at every corner of the lock, without mismatch, for design work, into build/corners.
# Every corner and bench name is checked before the first bench runs.
CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
# The names are checked first, then the GDS and the model build quietly, into build/corners_build.log.
corners:
	@SIGNOFF="$(SIGNOFF)" tclsh scripts/bench_runs.tcl --names-only signoff/lna.toml build/corners "$(CORNERS)" $(BENCHES)
	@mkdir -p build && $(MAKE) --no-print-directory gds model > build/corners_build.log 2>&1 \
	  || { echo "corners: the GDS or the model did not build, see build/corners_build.log" >&2; exit 1; }
	@SIGNOFF="$(SIGNOFF)" JOBS="$(JOBS)" tclsh scripts/bench_runs.tcl signoff/lna.toml build/corners "$(CORNERS)" $(BENCHES)

# GAIN-STEP VARIANT
# Every bench of lna_step once at the typical corner, each stepping through all gain states.
STEP_BENCHES := step_sparam step_noise step_p1db step_neut1 step_neut2
step: setup
	@for bench in $(STEP_BENCHES); do \
	  $(SIGNOFF) sim signoff/lna_step.toml $$bench --corner tt --samples 0 || exit 1; \
	done

# Table of every state at every corner, from the last `signoff run signoff/lna_step.toml`.
.PHONY: step-table
step-table:
	tclsh scripts/step_table.tcl build/signoff/lna_step/spec

# CROSSINGS
# Each bench once at the crossings of the specification's ranges and the trim extremes, outside CI.
.PHONY: crossings crossings-step
crossings: setup gds model
	tclsh scripts/crossings.tcl build/crossings lna

# The same for the gain-step variant, every state in each run.
crossings-step: setup
	tclsh scripts/crossings.tcl build/crossings_step lna_step

# RECORD LENGTH
# The p1db bench at four corners with records of 1.2 to 8 ns, and its level search against
# every level of its grid, outside CI. SETTLE=--search runs the search against the grid alone.
.PHONY: p1db-settle
p1db-settle: setup gds model
	tclsh scripts/p1db_settle.tcl build/p1db_settle $(SETTLE)

clean:
	rm -rf build .pytest_cache

# RESULTS TABLE
# Rewrites the README's results section from the last sign-off run.
results:
	@tclsh scripts/results_table.tcl build/signoff/lna/spec/values.csv README.md

# WIRING ESTIMATES
# sparam and noise at tt with the wiring inductances of lna and with them shorted, outside CI.
.PHONY: wiring
wiring: setup gds
	tclsh scripts/wiring_compare.tcl build/wiring

# DATASHEET
# Plots and the datasheet's table from the last sign-off run of each configuration.
# PLOTS_FROM=build/tt draws the last make tt run instead, into build/tt/plots.
PLOTS_FROM ?= build/signoff/lna/spec
PLOTS_TO ?= $(if $(filter build/signoff/lna/spec,$(PLOTS_FROM)),doc/plots,$(PLOTS_FROM)/plots)
STEP_DIR ?= build/signoff/lna_step/spec/step_sparam/tt
plots:
	@$(PYTHON) scripts/plots.py lna $(PLOTS_FROM) $(PLOTS_TO)

plots-step:
	$(PYTHON) scripts/plots.py steps $(STEP_DIR) doc/plots/gain_steps.png

datasheet-table:
	tclsh scripts/datasheet_table.tcl doc/datasheet.md signoff/lna.toml --if-run signoff/lna_step.toml

# MODEL RECORDS
# Long records on the Verilog-A model, outside CI, with the parameters of the last
# sign-off or signoff sim run of the large-signal model bench, model_large, at CORNER.
CORNER ?= tt
.PHONY: model-sweep model-twotone
model-sweep: model
	$(PYTHON) scripts/model_records.py sweep --corner $(CORNER)

model-twotone: model
	$(PYTHON) scripts/model_records.py twotone --corner $(CORNER)
