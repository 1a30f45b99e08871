PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

.PHONY: all rtl layout picture bridge sim pytest test crossings montecarlo benchmark datasheet clean

all: rtl layout

# LOGIC
rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_cosim.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o build/sar_ctrl.vvp rtl/sar_ctrl.sv rtl/sar_cosim.sv

# SAR LOGIC TESTBENCH
# Self-checking testbench and reset test in Icarus, the command of bench sar_tb
.PHONY: sar_tb
sar_tb:
	$(PYTHON) benches/sar_tb.py --out build/sar_tb

# LAYOUT
# Each drawn cell takes its sizes from its own SPICE file
DRAWN = cdac preamp strongarm sr_latch bias

layout: $(DRAWN:%=build/%.gds)

build/%.gds: layout/%.py layout/devices.py spice/%.spice
	$(PYTHON) layout/$*.py $@

# Pictures of the drawn cells for the documents
picture: layout
	for cell in $(DRAWN); do $(PYTHON) layout/picture.py build/$$cell.gds doc/$${cell}_layout.png; done

# BRIDGE CENTRING
# The shielded bench at ss_cold (hrhc) and ff_hot (lrlc), then the MIM whose
# rollover steps in those two extractions are equal and opposite. A missed row
# ends signoff sim with an error, so only a missing log stops the target. Each
# corner runs in its own folder, which signoff empties first.
bridge: layout
	for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/embis.toml shielded --corner $$corner --out build/bridge/$$corner || :; \
	done
	$(PYTHON) scripts/bridge_centre.py build/bridge/ss_cold/spec/shielded/ss_cold/command.log \
	    build/bridge/ff_hot/spec/shielded/ff_hot/command.log

# SIMULATION
# One run of the whole converter at the typical corner, eight levels at 1 MS/s
sim: rtl layout
	$(SIGNOFF) sim signoff/embis.toml adc --corner tt

# TESTS
pytest: rtl layout
	$(PYTHON) -m pytest -q tests

test: pytest
	$(SIGNOFF) run signoff/cdac.toml
	$(SIGNOFF) run signoff/comparator.toml
	$(SIGNOFF) run signoff/bias.toml
	$(SIGNOFF) run signoff/embis.toml

# CROSSINGS
# Outside CI: the shortest bench of each block at four corners that cross the
# extremes, at most three runs at a time
crossings: rtl layout
	$(PYTHON) scripts/crossings.py

# MODEL
# Outside CI: the model over MIM mismatch at ss_cold against the 40 transistor
# runs of the dac bench there, and the model's speed against the transistor
# converter. A missed row ends signoff sim with an error, so only a missing
# run folder stops the target.
montecarlo: layout
	$(SIGNOFF) sim signoff/embis.toml model --corner ss_cold --out build/montecarlo/model || :
	$(SIGNOFF) sim signoff/embis.toml dac --corner ss_cold --samples 40 --out build/montecarlo/dac || :
	$(PYTHON) scripts/model_montecarlo.py build/montecarlo/model/spec/model/ss_cold/model.json \
	    build/montecarlo/dac/spec/dac

benchmark: rtl layout
	$(PYTHON) scripts/model_benchmark.py

# FLOW
# The SAR logic through the kit's stock OpenROAD flow in build/flow, on two
# threads: prints slack_slow_ns, slack_fast_ns and route_violations (the
# sar_flow bench of signoff/embis.toml runs the same script)
.PHONY: flow
flow:
	$(PYTHON) flow/sar_flow.py

# DATASHEET
# Outside CI: the model bench at each corner and the comparator over input
# level at ss_cold, then the plots of doc/datasheet.md. The comp deck scales its
# plate step for 0.9 mV alone, so at the other levels it prints resolve_ns as
# failed and signoff sim ends with an error. scripts/datasheet.py reads the
# rise and fall delays instead and stops on a missing run or figure.
COMP_LEVELS = 0.01m,0.02m,0.05m,0.1m,0.2m,0.45m,1m,2m,5m,10m,50m

datasheet: layout
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/embis.toml model --corner $$corner -j 1 --out build/datasheet/model_$$corner || :; \
	done
	$(SIGNOFF) sim signoff/embis.toml comp --corner ss_cold -j 1 --at vsmall=$(COMP_LEVELS) \
	    --out build/datasheet/comp_sweep || :
	$(PYTHON) scripts/datasheet.py build/datasheet doc

clean:
	rm -rf build
