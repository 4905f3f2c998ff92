# jelscope build and test

PYTHON ?= python3
# ivlng runs the vvp of the Icarus installed beside ngspice, so compile with that one
IVERILOG ?= $(dir $(shell command -v ngspice))iverilog
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim python test pytest signoff sine logic clean

all: cosim python

# Compile the sequencer for d_cosim
cosim: build/cosim/sequencer_cosim

build/cosim/sequencer_cosim: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# Install the measures
python:
	$(PYTHON) -m pip install --quiet --no-deps .

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration; only a last line of SIGNOFF PASS is signed off
signoff: cosim
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

logic:
	$(PYTHON) tb/logic_bench.py

# Capture the 100 MHz sine at typical and plot it
sine: cosim
	signoff sim signoff/jelscope.toml sine --corner tt
	$(PYTHON) -m measure.sine --plot doc/plots/sine.png build/signoff/jelscope.sim.sine/spec/sine/tt/conversions.txt

clean:
	rm -rf build
