# notchpulser build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all rtl extracted probes test test-python test-rtl signoff check demo plots pending clean

all: rtl

# logic for d_cosim
rtl: build/rtl/np_timing.vvp

build/rtl/np_timing.vvp: rtl/np_timing.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/np_timing_tb.vvp: rtl/np_timing.sv tests/rtl/np_timing_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# extracted core, once the core is drawn
extracted:
	@if [ -f signoff/np_core.toml ]; then signoff extract signoff/np_core.toml; fi

# .save lines of the channel benches, from the extracted core once it is drawn
probes: extracted
	@mkdir -p build
	@if [ -f signoff/np_core.toml ]; then \
	  $(PYTHON) -m measure.probes benches/burst.sp --core build/extracted/np_core.spice > build/probes.inc; \
	else \
	  $(PYTHON) -m measure.probes benches/burst.sp > build/probes.inc; \
	fi
	mv build/probes.inc benches/probes.inc

# own tests
test: test-python test-rtl

test-python: extracted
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
# signoff sim also exits 1 when a row of the bench is missed, so the demo judges the simulation by
# its own log and raw file, which measure.plot checks before it draws.
BURST_RUN := build/signoff/notchpulser.sim.burst/spec/burst/tt

demo: rtl
	@signoff sim signoff/notchpulser.toml burst --corner tt || \
	  echo "signoff sim: exit status $$? (a missed row also gives 1); checking the run itself"
	$(PYTHON) -m measure.plot $(BURST_RUN) build/demo/burst_tt.png

# the committed plot of the README
plots: demo
	cp build/demo/burst_tt.png doc/burst_tt.png

clean:
	rm -rf build
