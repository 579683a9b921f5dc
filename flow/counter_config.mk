export DESIGN_NAME = knit_counter
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/knit_counter.sv)
export SDC_FILE = $(DESIGN_DIR)/counter.sdc
export SYNTH_HDL_FRONTEND = slang

# two threads, as the machine is shared
export NUM_CORES = 2

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5

# TIMING
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# the platform's fillers without its decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
