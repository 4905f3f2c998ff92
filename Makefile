# jelscope build and test

PYTHON ?= python3
# ivlng runs the vvp of the Icarus installed beside ngspice, so compile with that one
IVERILOG ?= $(dir $(shell command -v ngspice))iverilog
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim python layout test pytest signoff plots sine layout-plot logic flow crossings mc-master model-sweep clean

all: cosim python layout

# Compile the sequencer for d_cosim
cosim: build/cosim/sequencer_cosim

build/cosim/sequencer_cosim: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Draw the sampler chain
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sampler.tcl < /dev/null

# Install the measures
python:
	$(PYTHON) -m pip install --quiet --no-deps .

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration; only a last line of SIGNOFF PASS is signed off
signoff: cosim layout
	@echo "== signoff/pending: rows not met yet and parts not built yet"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

logic:
	$(PYTHON) tb/logic_bench.py

# Take the sequencer through the stock OpenROAD flow on sky130hd
flow:
	$(PYTHON) flow/sequencer_flow.py

# Plots of the datasheet
PYTHON_EXE ?= python3

plots: sine layout-plot model-sweep

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout doc/plots/layout.png

# Capture the 100 MHz sine at typical and plot it
sine: cosim
	signoff sim signoff/jelscope.toml sine --corner tt
	$(PYTHON) -m measure.sine --plot doc/plots/sine.png build/signoff/jelscope.sim.sine/spec/sine/tt/conversions.txt

# Longer runs, recorded in doc/ whether signoff passes them or not
crossings: cosim layout
	@status=0; signoff run bench/crossings.toml || status=$$?; \
	$(PYTHON) -m measure.crossings && exit $$status

mc-master: cosim layout
	@status=0; signoff run bench/mc_master.toml || status=$$?; \
	$(PYTHON) -m measure.mc_master && exit $$status

# The model's 8-bit sweeps at every corner, with the transfer-error plot
model-sweep: cosim layout
	$(PYTHON) -m measure.model_sweep

clean:
	rm -rf build
