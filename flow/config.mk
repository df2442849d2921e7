FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = morpeak_logic
export DESIGN_NICKNAME = morpeak_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/morpeak_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/morpeak_logic.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# PORT BUFFERS
# tog must reach the phi1 NOR within 0.8 ns of the phi2 fall, and an output buffer took 0.12 ns of
# that, so only the inputs are buffered. They start as buf_8, because the resizer grew the default
# buf_1 on dec_n into a buf_16, whose input loads the channel's inverter (16 ps less slack).
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sg13g2_buf_8

# CLOCK TREE
# The tree runs at 100 MHz whatever the events, and its leaves drive a few flip-flops each, so
# small buffers serve; the stock list's buf_4 cost about 26 uW more at the power bench's activity.
# buf_2 is allowed because with buf_1 alone tog missed the phi1 NOR by 3 ps at the slow corner
# once the search held three more flip-flops.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_1 sg13g2_buf_2

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
