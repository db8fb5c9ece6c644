PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
VIN ?= 0.25
CONFIG = signoff/modulator.toml
# signoff names the run folder after the value as a float (0 becomes 0.0)
TYPICAL_RUN = build/signoff/modulator.sim.modulator_dc/spec/modulator_dc/tt_vin_fs_$(shell $(PYTHON) -c 'print(float("$(VIN)"))')

.PHONY: all typical test pytest signoff corners mismatch layout gds model-sndr logic clean

all: build/combiner.vvp

include mk/logic.mk

# MAIN JOB
typical: all
	signoff sim $(CONFIG) modulator_dc --corner tt --at vin_fs=$(VIN)
	SIGNOFF_DIR=$(TYPICAL_RUN) $(PYTHON) -m shelter.decode dc --expect $(VIN)

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all gds
	status=0; signoff run signoff/integ1.toml || status=1; signoff run $(CONFIG) || status=1; exit $$status

# LAYOUT
gds: build/gds/integ1.gds

build/gds/integ1.gds: layout/integ1.py
	$(LAYOUT_PYTHON) layout/integ1.py

layout: gds
	signoff run signoff/integ1.toml
	$(LAYOUT_PYTHON) layout/integ1_png.py

# LOGIC
logic: combiner-tb
	flow/combiner_flow.sh

# NOT BUILT YET
corners mismatch model-sndr:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
