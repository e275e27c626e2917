# notchpulser build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all deps rtl model layout layout-png extracted probes test test-python test-rtl flow signoff check demo plots pending crossed records \
  datasheet sheet-plots clean

all: rtl

# Python packages that the measurement code, its tests and the plots import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

# logic for d_cosim
# The clock gate is the kit's cell, simulated from the kit's own functional model.
rtl: build/rtl/np_timing.vvp

CELL_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS = $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v
IVERILOG = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=
CHECK_MODELS = @for model in $(CELL_MODELS); do \
	  test -s "$$model" || { echo "missing the kit's cell model $$model (PDK_ROOT is '$(PDK_ROOT)')" >&2; exit 1; }; \
	done

build/rtl/np_timing.vvp: rtl/np_timing.sv
	$(CHECK_MODELS)
	@mkdir -p build/rtl
	$(IVERILOG) -s np_timing -o $@ $(CELL_MODELS) $<

build/rtl/np_timing_tb.vvp: rtl/np_timing.sv tests/rtl/np_timing_tb.sv
	$(CHECK_MODELS)
	@mkdir -p build/rtl
	$(IVERILOG) -s np_timing_tb -o $@ $(CELL_MODELS) $^

build/rtl/np_timing_reset_tb.vvp: rtl/np_timing.sv tests/rtl/np_timing_reset_tb.sv
	$(CHECK_MODELS)
	@mkdir -p build/rtl
	$(IVERILOG) -s np_timing_reset_tb -o $@ $(CELL_MODELS) $^

# channel model for ngspice, through OpenVAF
model: build/model/np_channel.osdi

build/model/np_channel.osdi: model/np_channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# drawn core, from the kit's device generators
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/np_core.gds

# Magic exits 0 even when the script stops on an error, so the target checks for the GDS itself.
build/layout/np_core.gds: layout/np_core.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/np_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log >&2; exit 1; }

# committed picture of the drawn core, written by layout/snapshot.py through KLayout's Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout-png: build/layout/np_core.gds
	$(KLAYOUT_PYTHON) layout/snapshot.py $< doc/np_core_layout.png

# extracted core, as every channel bench simulates it
extracted: layout
	signoff extract signoff/np_core.toml

# .save lines of the channel benches, from the extracted core
probes: extracted
	$(PYTHON) -m measure.probes benches/burst.sp --core build/extracted/np_core.spice > build/probes.inc
	mv build/probes.inc benches/probes.inc

# own tests
test: test-python test-rtl

test-python: deps extracted model
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/np_timing_tb.vvp build/rtl/np_timing_reset_tb.vvp
	vvp -n build/rtl/np_timing_tb.vvp
	vvp -n build/rtl/np_timing_reset_tb.vvp +fail_on_unknown

# np_timing through the stock OpenROAD flow on sky130hd, timed at each corner alone
flow:
	bash flow/run.sh

# sign-off on every configuration
signoff: rtl layout model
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

demo: deps rtl layout
	@signoff sim signoff/notchpulser.toml burst --corner tt --samples 0 || \
	  echo "signoff sim: exit status $$? (a missed row also gives 1); checking the run itself"
	$(PYTHON) -m measure.plot $(BURST_RUN) build/demo/burst_tt.png

# the committed plot of the README
plots: demo
	cp build/demo/burst_tt.png doc/burst_tt.png

# crossed corners, outside CI; doc/crossed_corners.md records the last run
crossed: rtl layout
	signoff run -j 2 corners/crossed.toml

# generated tables of doc/datasheet.md and the README, from the last sign-off run of each configuration
# SHEET_REV names the commit that those runs were made on, and SHEET_COMMAND the command.
SHEET_RUN ?= build/signoff/notchpulser
SHEET_CORE_RUN ?= build/signoff/np_core
SHEET_REV ?= HEAD
SHEET_COMMAND ?= make check

datasheet:
	$(PYTHON) -m measure.sheet $(SHEET_RUN) $(SHEET_CORE_RUN) --readme README.md --command "$(SHEET_COMMAND)" \
	  --readme-row rx_power --readme-row ron_long \
	  --commit "$$(git log -1 --format='%h, "%s"' $(SHEET_REV))"

# plots of the datasheet: bursts and edges from the same sign-off run, on-resistance against
# frequency from a sweep of the ron bench's probe at tt, outside CI (sweeps/ron.toml)
sheet-plots: rtl layout
	$(PYTHON) -m measure.sheet_plots bursts $(SHEET_RUN) doc/sheet_bursts.png
	$(PYTHON) -m measure.sheet_plots edges $(SHEET_RUN) doc/sheet_edges.png
	signoff sim -j 2 sweeps/ron.toml ron_sweep --out build/sweeps/ron
	$(PYTHON) -m measure.sheet_plots ron build/sweeps/ron doc/sheet_ron.png

# long records on the model at every corner, outside CI; doc/model_records.md records the last run
RECORDS_RUN := build/signoff/notchpulser-records/spec/records

records: rtl layout model
	signoff run -j 2 corners/records.toml
	$(PYTHON) -m model.plot $(RECORDS_RUN) doc

clean:
	rm -rf build
