# ------------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings of lomar_seq on sky130hd
# ------------------------------------------------------------------------------

export LOMAR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export LOMAR_ROOT := $(patsubst %/,%,$(dir $(LOMAR_FLOW)))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = lomar_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LOMAR_ROOT)/rtl/lomar_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOMAR_FLOW)/lomar_seq.sdc

# The SDC is in ns, and the flow would read its 62.5 as picoseconds for ABC
export ABC_CLOCK_PERIOD_IN_PS = 62500

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit has no Liberty at the amplifier's slow_cold and fast_hot corners. At
# 1.60 V these cells are slower cold than hot, so ss at -40 C covers ss at
# 1.62 V and -20 C. For hold, ff at 1.95 V and -40 C is the fastest view, and
# ff at 1.95 V and 100 C is within 10 ps of it on this block, so 1.98 V at
# 85 C is left to the 0.1 ns hold margin.

LOMAR_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LOMAR_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LOMAR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# ------------------------------------------------------------------------------
# Port budgets after the clock tree
# ------------------------------------------------------------------------------
# The SDC sets its port delays against the clock tree once it exists, so the
# timing repair that the flow runs inside CTS is moved to a hook that reads
# the SDC again first. The flow drops SDC_FILE before CTS, hence LOMAR_SDC.

export LOMAR_SDC              = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOMAR_FLOW)/post_cts.tcl

# ------------------------------------------------------------------------------
# Tie cell padding
# ------------------------------------------------------------------------------
# conb_1 next to some cells breaks the kit's npc.2 rule, so it is padded by one
# site on each side before every legalisation.

export PRE_DETAIL_PLACE_TCL = $(LOMAR_FLOW)/padding.tcl
export PRE_CTS_TCL          = $(LOMAR_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOMAR_FLOW)/padding.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 2
export OR_SEED   = 7
