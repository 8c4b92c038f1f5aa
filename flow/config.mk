# stock OpenROAD flow on sky130hd for the sequencer; run by `make flow` with WORK_HOME under build/
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

# paths from this file's folder, since the flow runs in its own
PROJECT := $(realpath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc

# the flow repairs every corner it is given, with the kit's slow and fast Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
