# ------------------------------------------------------------------------------
# config.mk  jab_ctrl design configuration for the kit's flow
# ------------------------------------------------------------------------------
JAB_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
JAB_ROOT     := $(abspath $(JAB_FLOW_DIR)/..)

# ---- design --------------------------------------------------------------------

export DESIGN_NAME            = jab_ctrl
export DESIGN_NICKNAME        = jab_ctrl
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(JAB_ROOT)/rtl/jab_ctrl.sv
export SDC_FILE               = $(JAB_FLOW_DIR)/jab_ctrl.sdc
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_CANONICALIZE_TCL = $(JAB_FLOW_DIR)/clock_gate.tcl

# ---- corners -------------------------------------------------------------------

export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1

# ---- floorplan -----------------------------------------------------------------

# The kit's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA               = 0 0 180 180
export CORE_AREA              = 20 20 160 160
export PLACE_DENSITY          = 0.6

# ---- clock tree and routing ----------------------------------------------------

# The tree builder's arguments are given whole. Only step_clk, with 35 sinks,
# needs a tree; every other clock net has eight sinks at most and stays a plain
# net. A tree on the 10 MHz clk took 1.3 uW in three buffers for five sinks, and
# its two branches' skew drew hold buffers onto the strobe counter. The
# builder's delay buffers, which balance each clock gate's tree against the
# rest, took 2.3 uW more, so that balancing is off too: the paths between the
# trees have tens of nanoseconds of setup slack at 10 MHz, and hold repair
# covers their skew. The kit's fanout limit of 8 sets the cluster size, and at
# 100 um between buffers a root drove 16 leaves. The two smallest buffers are
# enough at these rates.
export CTS_ARGS               = -clk_nets step_clk -sink_clustering_enable -repair_clock_nets \
                                -distance_between_buffers 60 -sink_clustering_size 8 \
                                -buf_list {sg13g2_buf_1 sg13g2_buf_2} -no_insertion_delay
export MAKE_TRACKS            = $(JAB_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL          = $(JAB_FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b in the kit's deck.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
