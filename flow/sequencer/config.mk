SEQUENCER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(abspath $(SEQUENCER_DIR)/../..)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = read_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/read_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc

# CORNERS
# The macro runs from 1.40 to 1.95 V over 0 to 70 C. The kit's ss and ff views at those supplies are at -40 and
# 100 C only, so the worse of each pair bounds the range. Both are the cold ones: at 1.40 V the ss cells are slower
# cold (temperature inversion, dfrtp_1 clock to Q 1.06 against 0.84 ns), and at 1.95 V the ff cells are faster
# cold (0.18 against 0.19 ns).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# Synthesis gives about 60 cells (680 um2), and port buffers, taps and hold delays bring that to about 970 um2. A
# 60 um square takes three straps of the stock grid on met4 and three on met5, and ends with 40 % of the core filled.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40
export PLACE_DENSITY = 0.55
export IO_CONSTRAINTS = $(SEQUENCER_DIR)/pins.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 1
