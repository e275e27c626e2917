# notchpulser build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all rtl test test-python test-rtl signoff check demo pending crossed clean

all: rtl

# logic for d_cosim
rtl: build/rtl/np_timing.vvp

build/rtl/np_timing.vvp: rtl/np_timing.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/np_timing_tb.vvp: rtl/np_timing.sv tests/rtl/np_timing_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# own tests
test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/np_timing_tb.vvp
	vvp -n $<

# sign-off on every configuration
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

check: test signoff

# burst at the typical corner, with a plot of OUT and RXN
# signoff sim exits 1 while any row of the bench is missed; the plot still needs the run's raw file.
demo: rtl
	-signoff sim signoff/notchpulser.toml burst --corner tt
	$(PYTHON) -m measure.plot build/signoff/notchpulser.sim.burst/spec/burst doc/burst_tt.png

# crossed corners, outside CI; doc/crossed_corners.md records the last run
crossed: rtl
	signoff run -j 2 corners/crossed.toml

clean:
	rm -rf build
