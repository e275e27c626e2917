# np_timing on sky130hd, read by the stock OpenROAD-flow-scripts through DESIGN_CONFIG
NP_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
NP_ROOT := $(abspath $(NP_FLOW_DIR)..)
NP_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = np_timing
export DESIGN_NICKNAME = np_timing
export PLATFORM = sky130hd

export VERILOG_FILES = $(NP_ROOT)/rtl/np_timing.sv
export SYNTH_HDL_FRONTEND = slang

# The platform maps every adder onto the kit's half and full adder cells, which makes the 13-bit
# counter a ripple chain of about 0.4 ns a bit at the slow corner. Left empty, the adders go to
# ABC with the rest of the logic.
export ADDER_MAP_FILE =
export SDC_FILE = $(NP_FLOW_DIR)constraint.sdc

# The SDC is sourced again once the tree is built, and SDC_FILE is unset by then.
export NP_SDC_FILE = $(NP_FLOW_DIR)constraint.sdc

# slow and fast corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(NP_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(NP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Hold is repaired with margin because sign-off times one corner at a time on the routed netlist.
# Setup is repaired up to half a nanosecond, since the repair leaves alone any path that already
# meets its margin, and the slow corner's command path otherwise keeps the cells that synthesis chose.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export SKIP_CTS_REPAIR_TIMING = 1

# The free clock reaches only the four synchronizer flops and the clock gate, so the tree is built
# from the gate's output alone. Left to itself, CTS also buffers the free clock and balances it
# against the gated tree with delay buffers, about 0.3 mW of clock buffers at the fast corner that
# never stop.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk
export POST_CTS_TCL = $(NP_FLOW_DIR)post_cts.tcl
