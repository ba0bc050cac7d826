# PER-BIT LOGIC IN THE KIT'S STOCK FLOW
# make -C $FLOW_HOME DESIGN_CONFIG=<this file> STOLVO_ROOT=<project> WORK_HOME=<run folder>
export PLATFORM = asap7
export DESIGN_NAME = stolvo_logic
export DESIGN_NICKNAME = stolvo_logic
export FLOW_VARIANT = base

export VERILOG_FILES = $(sort $(wildcard $(STOLVO_ROOT)/rtl/*.sv))
export SDC_FILE = $(STOLVO_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Synthesis at the slow corner; placement, tree and routing repair both.
export CORNER = WC
export CORNERS = WC BC
export WC_LIB_FILES = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 15

# FLOORPLAN
# Two sites of padding beside every cell in global placement and one in detailed placement
# cut pin access from about 400 CPU s to 50 in each of global and detailed routing.
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# RUN
export NUM_CORES = 2
export SKIP_LAST_GASP = 1
