SYSTEM_PYTHON ?= /usr/bin/python3
PYTHON = build/venv/bin/python
PYTHON_PACKAGES = numpy==2.5.5 pytest==9.2.0
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
VIN ?= 0.25
CONFIG = signoff/modulator.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_FLAGS ?=
# signoff names the run folder after the value as a float (0 becomes 0.0)
TYPICAL_RUN = build/signoff/modulator.sim.modulator_dc/spec/modulator_dc/tt_vin_fs_$(shell $(PYTHON) -c 'print(float("$(VIN)"))')

# The benches' post steps and the flow script call python3, so the environment's comes first.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all typical test pytest signoff corners mismatch layout gds model-sndr logic plots clean

all: build/combiner.vvp build/venv/installed build/gds/integ1.gds

include mk/logic.mk

# PYTHON ENVIRONMENT
build/venv/installed:
	rm -rf build/venv
	$(SYSTEM_PYTHON) -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# MAIN JOB
# The decode is printed even when signoff sim reports a missed row, and either fails the target.
typical: all
	@status=0; \
	signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=$(VIN) || status=1; \
	SIGNOFF_DIR=$(TYPICAL_RUN) $(PYTHON) -m shelter.decode dc --expect $(VIN) || status=1; \
	exit $$status

# TESTS
# Each step runs whatever the others give, and the target fails if any of them does.
test: all
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $(SIGNOFF_FLAGS) $$config || status=1; \
	done; \
	exit $$status

# LAYOUT
gds: build/gds/integ1.gds

build/gds/integ1.gds: layout/integ1.py
	$(LAYOUT_PYTHON) layout/integ1.py

layout: all
	signoff run signoff/integ1.toml
	$(LAYOUT_PYTHON) layout/integ1_png.py

# LOGIC
# The flow runs even when the bench fails, and the target fails if either does.
logic: all
	@status=0; \
	$(MAKE) --no-print-directory combiner-check || status=1; \
	flow/combiner_flow.sh || status=1; \
	exit $$status

# CROSSINGS AND MISMATCH
# Each block's short bench at the crossings of the specification's ranges, then the whole
# modulator at ss_cold at 0 and -0.25 FS. Results are recorded in doc/corners.rst and
# doc/mismatch.rst. JOBS limits the cores that signoff uses.
SWEEPS = sweeps/sweeps.toml
JOBS ?= 4
CROSSINGS = ff_cold,ff_hot_low_supply,ss_cold_high_supply,ss_cold_low_rc,ss_hot_low_rc,ff_hot_high_rc,ff_cold_high_rc
SHORT_BENCHES = ota1_ac ota2_ac integ1_step switch_sweep clkgen_tran comparator_tran cs1_charge charge_ratio powerdown
MISMATCH_SAMPLES = 30

# A missed row at one crossing must not stop the others, so the status is collected.
corners: all
	status=0; \
	signoff sim $(SWEEPS) $(SHORT_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/corners/short || status=1; \
	signoff sim $(SWEEPS) modulator_dc --corner ss_cold --at vin_fs=0,-0.25 --samples 0 -j $(JOBS) --out build/corners/modulator_dc || status=1; \
	exit $$status

mismatch: all
	signoff sim $(SWEEPS) ota_offset comparator_offset charge_ratio --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch

# DATASHEET PLOTS
# matplotlib is installed for this target alone, so CI and the tests run without it.
# PLOT_FLAGS passes other inputs to the script (python3 doc/plots.py --help).
PLOT_PACKAGES = matplotlib==3.11.2
PLOT_FLAGS ?=

build/venv/plots-installed: build/venv/installed
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check $(PLOT_PACKAGES)
	touch $@

plots: all build/venv/plots-installed
	$(PYTHON) doc/plots.py $(PLOT_FLAGS)

# MODEL
# The model bench at tt, then SNDR against input level and the histogram scaling, both on the
# parameters that the bench measured. The records in build/model_sndr feed make plots.
MODEL_RUN = build/model_sndr/bench

model-sndr: all
	signoff sim $(CONFIG) model --corner tt --samples 0 --out $(MODEL_RUN)
	$(PYTHON) -m shelter.model study --parameters $(MODEL_RUN)/spec/model/tt/parameters.txt \
		--out build/model_sndr

clean:
	rm -rf build
