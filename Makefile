PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

.PHONY: all rtl layout sim pytest test clean

all: rtl layout

# LOGIC
rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o build/sar_ctrl.vvp rtl/sar_ctrl.sv rtl/sar_cosim.sv

# LAYOUT
layout: build/cdac.gds

build/cdac.gds: layout/cdac.py spice/cdac.spice
	$(PYTHON) layout/cdac.py build/cdac.gds

# SIMULATION
# One run of the whole converter at the typical corner, eight levels at 1 MS/s
sim: rtl layout
	$(SIGNOFF) sim signoff/embis.toml adc --corner tt

# TESTS
pytest: rtl layout
	$(PYTHON) -m pytest -q tests

test: pytest
	$(SIGNOFF) run signoff/cdac.toml
	$(SIGNOFF) run signoff/embis.toml

clean:
	rm -rf build
