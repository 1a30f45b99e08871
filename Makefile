PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

.PHONY: all rtl sim pytest test clean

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

clean:
	rm -rf build
