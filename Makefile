PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

.PHONY: all rtl sim pytest test crossings clean

all: rtl

# LOGIC
rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o build/sar_ctrl.vvp rtl/sar_ctrl.sv rtl/sar_cosim.sv

# SIMULATION
# One run of the whole converter at the typical corner, eight levels at 1 MS/s
sim: rtl
	$(SIGNOFF) sim signoff/embis.toml adc --corner tt

# TESTS
pytest: rtl
	$(PYTHON) -m pytest -q tests

test: pytest
	$(SIGNOFF) run signoff/embis.toml

# CROSSINGS
# Outside CI: the shortest bench of each block at four corners that cross the
# extremes, at most three runs at a time
crossings: rtl
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
