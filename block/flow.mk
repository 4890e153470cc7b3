# ------------------------------------------------------------------------------
# flow.mk  OpenROAD-flow-scripts settings shared by the wadsum blocks
# ------------------------------------------------------------------------------

# MAPPING=wadsum maps adders onto the wadsum cells named in WADSUM_CELLS,
# and MAPPING=kit onto kit gates.

BLOCK_HOME    := $(dir $(lastword $(MAKEFILE_LIST)))
WADSUM_HOME   := $(abspath $(BLOCK_HOME)/..)
MAPPING       ?= wadsum

export PLATFORM        = ihp-sg13g2
export SDC_FILE        := $(WADSUM_HOME)/block/constraint.sdc
export VERILOG_FILES  += $(WADSUM_HOME)/block/rtl/adder8.v \
                         $(WADSUM_HOME)/block/rtl/multiplier4.v

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.60
export USE_FILL         = 1
export OR_SEED          = 1

# The platform's 17.5 um margin leaves about 1 um between the power ring's via
# stacks and the die edge, and a pin on a rail row then cannot be reached.

# Decap cells break M1.b when the flow fills.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ==============================================================================
# Adder mapping
# ==============================================================================

# Both mappings share the techmap's adder structure. Its slots become wadsum
# cells in one and kit gates in the other, so only the cells differ.
export SYNTH_OPERATIONS_ARGS = -extra-map $(WADSUM_HOME)/block/techmap/wadsum_map.v

ifeq ($(MAPPING),wadsum)
export WADSUM_CELLS
export ADDITIONAL_LEFS      = $(WADSUM_HOME)/build/lef/wadsum.lef
export ADDITIONAL_GDS       = $(WADSUM_CELLS:%=$(WADSUM_HOME)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(WADSUM_HOME)/build/lib/wadsum_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WADSUM_HOME)/build/lib/wadsum_slow_1p08V_125C.lib
export ADDER_MAP_FILE       = $(WADSUM_HOME)/block/techmap/wadsum_cells.v
export PRE_FLOORPLAN_TCL    = $(WADSUM_HOME)/block/dont_touch.tcl
else ifeq ($(MAPPING),kit)
export ADDER_MAP_FILE       = $(WADSUM_HOME)/block/techmap/kit_cells.v
else
$(error MAPPING must be wadsum or kit, not $(MAPPING))
endif
