PYTHON ?= python3
IVERILOG ?= iverilog

.PHONY: all rtl test clean

all: rtl

# LOGIC
rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o build/sar_ctrl.vvp rtl/sar_ctrl.sv rtl/sar_cosim.sv

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -f build/sar_ctrl.vvp
