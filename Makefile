# Ammos

SPEC ?= specs/mems_mic_20k.spec
CHIP := $(shell sed -n 's/^chip[[:space:]]*//p' $(SPEC))
BUILD := $(if $(AMMOS_BUILD),$(AMMOS_BUILD),build)/$(CHIP)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
FIRST_CHIP := mems_mic_20k
PYTHON ?= .venv/bin/python
# Python tests that read the build
BUILD_TESTS = tests/test_guard_ring_layout.py tests/test_loopfilter_build.py tests/test_predict.py \
	tests/test_resonator_scipy.py tests/test_second_simulation.py tests/test_ntf_build.py \
	tests/test_swing_build.py tests/test_swing_scipy.py tests/test_swing_sweep_build.py \
	tests/test_detector_range.py tests/test_floorplan_build.py tests/test_resonator_benches_build.py
PYTEST = $(PYTHON) -m pytest -q -p no:cacheprovider

# Python environment, made from requirements.txt unless PYTHON names another
VENV := $(if $(filter .venv/bin/python,$(PYTHON)),.venv/installed)

.PHONY: all check test venv units gmid loopfilter-report table1-doc pulse-check swing-check guard-ring floorplan views signoff pending clean

all:
	tclsh bin/ammos build $(SPEC)

# Unit tests only
check: $(VENV)
	tclsh tests/all.tcl -notfile build.test
	$(PYTEST) tests $(addprefix --ignore=,$(BUILD_TESTS))

# Everything CI runs; every part runs, and any failure fails the target
test: $(VENV)
	@status=0; \
	$(MAKE) --no-print-directory all || status=1; \
	$(MAKE) --no-print-directory check || status=1; \
	tclsh tests/all.tcl -file build.test || status=1; \
	$(PYTEST) $(BUILD_TESTS) || status=1; \
	$(MAKE) --no-print-directory loopfilter-report || status=1; \
	signoff run signoff/resonator.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	if [ $$status -ne 0 ]; then echo "make test: FAILED"; else echo "make test: passed"; fi; \
	exit $$status

# Make .venv and install requirements.txt into it
venv: $(VENV)

.venv/installed: requirements.txt
	@echo "make: installing requirements.txt into .venv"
	@python3 -m venv .venv || { echo "make: python3 -m venv failed; install the Debian package python3-venv"; exit 1; }
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Kit unit table of rhigh, rppd and cap_cmim
units:
	tclsh kit/sg13g2/units/sweep.tcl

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at every corner
gmid:
	tclsh kit/sg13g2/gmid/sweep.tcl

# Independent checks of the loop filter, and the Table I report in the build
loopfilter-report: $(VENV)
	$(PYTHON) ammos/loopfilter_check.py report $(BUILD)

# Table I report of the first chip, the only one kept in doc/reports/table1.md
table1-doc: $(VENV)
	@echo "table1-doc: writing the Table I report of build/$(FIRST_CHIP) into doc/reports/table1.md"
	$(PYTHON) ammos/loopfilter_check.py table1 build/$(FIRST_CHIP) --output doc/reports/table1.md

# Pulse response of the mapped loop filter against the scipy model
pulse-check: $(VENV)
	$(PYTHON) ammos/loopfilter_check.py pulse $(BUILD)

# OA1 in the resonator network under the loop's swing, at every corner
swing-check: $(VENV)
	$(PYTHON) ammos/swing_check.py $(BUILD)

# Input pair's guard ring in the built layout
guard-ring:
	$(PYTHON_EXE) ammos/guard_ring.py $(BUILD)/ota1.gds

# Mirrored floorplan and top-edge ports of the built ota1
floorplan: $(VENV)
	$(PYTHON) ammos/floorplan.py $(BUILD)

# Build, then copy the schematic, symbol and benches into views/CHIP for committing
views: all
	@test -n "$(CHIP)"
	@echo "views: copying $(BUILD) into views/$(CHIP)"
	rm -rf views/$(CHIP)
	mkdir -p views/$(CHIP)/benches
	cp $(BUILD)/*.sch $(BUILD)/*.sym views/$(CHIP)/
	cp $(BUILD)/benches/*.sp views/$(CHIP)/benches/

signoff:
	signoff run signoff/resonator.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
