SYSTEM_PYTHON ?= /usr/bin/python3
PYTHON = build/venv/bin/python
PYTHON_PACKAGES = numpy==2.5.5 pytest==9.2.0
VIN ?= 0.25
CONFIG = signoff/modulator.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_FLAGS ?=
# signoff names the run folder after the value as a float (0 becomes 0.0)
TYPICAL_RUN = build/signoff/modulator.sim.modulator_dc/spec/modulator_dc/tt_vin_fs_$(shell $(PYTHON) -c 'print(float("$(VIN)"))')

# The benches' post steps and the flow script call python3, so the environment's comes first.
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all typical test pytest signoff corners mismatch layout model-sndr logic clean

all: build/combiner.vvp build/venv/installed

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

# LOGIC
logic: combiner-tb
	flow/combiner_flow.sh

# NOT BUILT YET
corners mismatch layout model-sndr:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
