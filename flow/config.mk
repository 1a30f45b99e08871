# ORFS design configuration of the SAR controller on sky130hd at 16 MHz.
# flow/sar_flow.py runs the stock Makefile with DESIGN_CONFIG pointing here and
# WORK_HOME under build/; nothing is written into $(FLOW_HOME).
EMBIS_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(EMBIS_FLOW)/../rtl/sar_ctrl.sv
export SDC_FILE      = $(EMBIS_FLOW)/constraint.sdc

# The flow repairs setup and hold at both corners. Slow is ss at 1.60 V and
# -40 C (the nearest view to ss_cold, 1.62 V and -40 C), fast is ff at 1.95 V and
# 100 C (the nearest to ff_hot, 1.98 V and 85 C).
EMBIS_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(EMBIS_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(EMBIS_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the built tree, so timing repair after the tree runs
# in flow/post_cts.tcl, once the SDC has been read again. SDC_FILE is unset by
# then, so the constraint file is passed under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(EMBIS_FLOW)/post_cts.tcl
export EMBIS_SDC    = $(SDC_FILE)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100
