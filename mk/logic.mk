# COMBINER LOGIC

# ivlng drives the first top-level module of the image, so combiner_cosim must be named first.
# combiner_progress only prints a clock count into the ngspice log, which make typical reads.
build/combiner.vvp: rtl/combiner.sv benches/combiner_progress.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s combiner_cosim -s combiner_progress -o $@ $^

.PHONY: cosim
cosim: build/combiner.vvp

# SELF-CHECKING BENCH

build/combiner_tb.vvp: rtl/combiner.sv rtl/combiner_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s combiner_tb -o $@ $^

.PHONY: combiner-tb
combiner-tb: build/combiner_tb.vvp
	vvp -n $<

# CHECKS
# vvp exits 0 whatever the bench finds, so its counts are read here.

.PHONY: combiner-check
combiner-check: build/combiner_tb.vvp
	@status=0; \
	counts=$$(vvp -n $<) || status=1; \
	echo "$$counts"; \
	echo "$$counts" | grep -qx "failures = 0" || { echo "combiner bench: failures, or no count" >&2; status=1; }; \
	echo "$$counts" | grep -qx "unknown_outputs = 0" || { echo "combiner reset: unknown outputs, or no count" >&2; status=1; }; \
	exit $$status
