# COMBINER LOGIC

build/combiner.vvp: rtl/combiner.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s combiner_cosim -o $@ $<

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
# vvp and the flow script exit 0 with a figure out of its limit, so the figures are read here.

.PHONY: combiner-check
combiner-check: build/combiner_tb.vvp
	@status=0; \
	counts=$$(vvp -n $<) || status=1; \
	echo "$$counts"; \
	echo "$$counts" | grep -qx "failures = 0" || { echo "combiner bench: failures, or no count" >&2; status=1; }; \
	echo "$$counts" | grep -qx "unknown_outputs = 0" || { echo "combiner reset: unknown outputs, or no count" >&2; status=1; }; \
	exit $$status

.PHONY: combiner-flow-check
combiner-flow-check:
	@status=0; \
	figures=$$(flow/combiner_flow.sh) || status=1; \
	echo "$$figures"; \
	echo "$$figures" | awk '/^route_violations = / { seen++; if ($$3 != 0) bad = 1 } \
		/^(setup|hold)_slack_ns = / { seen++; if ($$3 < 0) bad = 1 } \
		END { exit !(seen == 3 && !bad) }' || { echo "combiner flow: route violations, negative slack or a missing figure" >&2; status=1; }; \
	exit $$status
