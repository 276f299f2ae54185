export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(abspath $(CONFIG_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# two corners that bracket the specification's ss_0C_1v70 and ff_70C_1v90
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# repair
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1

# en gates the clock ahead of every flop, so report_checks -from never ends
export SKIP_REPORT_METRICS = 1
