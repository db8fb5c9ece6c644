SYSTEM_PYTHON ?= /usr/bin/python3
PYTHON = build/venv/bin/python
PYTHON_PACKAGES = numpy==2.5.5 pytest==9.2.0
VIN ?= 0.25
CONFIG = signoff/modulator.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_FLAGS ?=

# SET-UP CHECKS
# They run while make reads this file, so that a bad VIN or a missing kit, flow or Python
# stops every goal before its first step, and before the minutes of build/venv and ngspice.
# shelter.checks keeps to the standard library, because build/venv may not exist yet.
CHECKED_GOALS = all gds pytest typical test signoff corners mismatch model-sndr layout logic plots
SETUP_GOALS = $(filter $(CHECKED_GOALS),$(or $(MAKECMDGOALS),all))
SETUP_VARIABLES = VIN PDK_ROOT FLOW_HOME PYTHON_EXE SYSTEM_PYTHON
quote = '$(subst ','\'',$(1))'

ifneq ($(SETUP_GOALS),)
SETUP := $(shell $(SYSTEM_PYTHON) -B -m shelter.checks $(SETUP_GOALS) \
	$(foreach name,$(SETUP_VARIABLES),$(if $(filter undefined,$(origin $(name))),,$(call quote,$(name)=$($(name))))))
ifeq ($(.SHELLSTATUS),1)
$(error stopped before the first step)
else ifneq ($(.SHELLSTATUS),0)
$(error SYSTEM_PYTHON=$(SYSTEM_PYTHON) did not run the set-up checks. It must name Python 3.12 or later with its venv module)
endif
endif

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
# Each input has its own run folder. shelter.progress reads the clock count that the
# co-simulation prints into the ngspice log and reports it every 32 clocks. The decode's
# verdict is the last line, and a missed row of signoff sim fails it as well.
TYPICAL_VIN = $(patsubst vin=%,%,$(filter vin=%,$(SETUP)))
TYPICAL_OUT = build/typical/vin_fs_$(TYPICAL_VIN)
TYPICAL_CLOCKS = 256
TYPICAL_ROW = dc_error_tt

typical: all
	@echo "typical: modulator_dc at tt, input $(TYPICAL_VIN) FS, $(TYPICAL_CLOCKS) clocks on transistors"
	@echo "typical: signoff sim into $(TYPICAL_OUT)"
	@rm -rf $(TYPICAL_OUT); status=0; \
	$(PYTHON) -m shelter.progress $(TYPICAL_OUT) modulator_dc --clocks $(TYPICAL_CLOCKS) & watcher=$$!; \
	signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=$(TYPICAL_VIN) --out $(TYPICAL_OUT) || status=1; \
	kill $$watcher 2>/dev/null; wait $$watcher 2>/dev/null; \
	SIGNOFF_DIR=$$(echo $(TYPICAL_OUT)/spec/modulator_dc/tt*) $(PYTHON) -m shelter.decode dc \
		--expect $(TYPICAL_VIN) --row $(TYPICAL_ROW) $$(test $$status = 0 || echo --signoff-failed) || status=1; \
	exit $$status

# TESTS
# Each step runs whatever the others give, and the target fails if any of them does.
test: all
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

# The plot tests draw PNGs, so pytest runs with matplotlib as well.
pytest: all build/venv/plots-installed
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
	$(PYTHON_EXE) layout/integ1.py

layout: all
	signoff run signoff/integ1.toml
	$(PYTHON_EXE) layout/integ1_png.py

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
# PLOT_FLAGS passes other inputs to the script (python3 doc/plots.py --help). The inputs
# are checked before matplotlib is installed, and no PNG is written unless every plot
# could be drawn.
PLOT_PACKAGES = matplotlib==3.11.2
PLOT_FLAGS ?=

build/venv/plots-installed: build/venv/installed
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check $(PLOT_PACKAGES)
	touch $@

plots: build/venv/installed
	$(PYTHON) doc/plots.py --check $(PLOT_FLAGS)
	$(MAKE) --no-print-directory build/venv/plots-installed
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
