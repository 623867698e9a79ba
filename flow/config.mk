# moltro_cal on sky130hd

export DESIGN_NAME = moltro_cal
export DESIGN_NICKNAME = moltro_cal
export PLATFORM = sky130hd

# Locate the sources from this file
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export MOLTRO_RTL ?= $(abspath $(FLOW_DIR)/../rtl)

# Read the SystemVerilog through slang, with rtl/ for the generated slope table
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(MOLTRO_RTL)/moltro_cal.sv
export VERILOG_INCLUDE_DIRS = $(MOLTRO_RTL)
export SDC_FILE = $(FLOW_DIR)/moltro_cal.sdc

# Repair at the slow and fast corners
# The kit has no view at 125 C, nor a hot ss view at the 1.75 V supply floor, so the slow corner
# is ss at 100 C and 1.60 V, 150 mV below the floor. At 1.8 V the tt views move the worst path by
# only 0.03 ns from 25 to 100 C. The cold end at the floor is faster: ss at -40 C and 1.76 V
# leaves 1.61 ns of setup slack where this corner left 0.56 ns (timing.tcl on the routed block
# before the index count; 0.432 ns with it, make flow).
# The fast corner, ff at -40 C and 1.95 V, is the fastest view, 100 mV above the 1.85 V ceiling,
# and bounds hold, since ff at 100 C leaves more hold slack.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins, in ns
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
# A placement density of 0.50, near the utilisation, spreads the cells. At the platform's 0.60 the
# detailed router took eight iterations and 261 s on the finished logic, against five and 94 s.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
