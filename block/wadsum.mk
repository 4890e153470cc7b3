# ------------------------------------------------------------------------------
# wadsum.mk  wadsum cells in an OpenROAD-flow-scripts design
# ------------------------------------------------------------------------------

# A design's config.mk sets WADSUM_HOME and includes this file after its own
# settings:
#
#   WADSUM_HOME = /path/to/wadsum
#   include $(WADSUM_HOME)/block/wadsum.mk

ifeq ($(strip $(WADSUM_HOME)),)
$(error wadsum.mk: set WADSUM_HOME to the wadsum folder before including this file)
endif

WADSUM_LEF      := $(WADSUM_HOME)/build/lef/wadsum.lef
WADSUM_TYP_LIB  := $(WADSUM_HOME)/build/lib/wadsum_typ_1p20V_25C.lib
WADSUM_SLOW_LIB := $(WADSUM_HOME)/build/lib/wadsum_slow_1p08V_125C.lib

# ==============================================================================
# Views
# ==============================================================================

WADSUM_MISSING := $(strip $(foreach view,$(WADSUM_LEF) $(WADSUM_TYP_LIB) $(WADSUM_SLOW_LIB),$(if $(wildcard $(view)),,$(view))))
ifneq ($(WADSUM_MISSING),)
$(error wadsum.mk: $(firstword $(WADSUM_MISSING)) is missing; run make in $(WADSUM_HOME) to build the wadsum views)
endif

# The GDS of every macro in the LEF, so the merged layout has no empty cell.
WADSUM_MACROS := $(shell sed -n 's/^MACRO[[:space:]]\{1,\}\([^[:space:]]*\).*/\1/p' $(WADSUM_LEF))
ifeq ($(WADSUM_MACROS),)
$(error wadsum.mk: $(WADSUM_LEF) names no macro; run make in $(WADSUM_HOME) to rebuild it)
endif
WADSUM_GDS    := $(WADSUM_MACROS:%=$(WADSUM_HOME)/build/gds/%.gds)
WADSUM_MISSING := $(strip $(foreach view,$(WADSUM_GDS),$(if $(wildcard $(view)),,$(view))))
ifneq ($(WADSUM_MISSING),)
$(error wadsum.mk: $(firstword $(WADSUM_MISSING)) is missing; run make in $(WADSUM_HOME) to build the wadsum layouts)
endif

# The ihp-sg13g2 platform reads its corners from these three lists and
# ignores ADDITIONAL_LIBS. wadsum has no fast corner yet.
export ADDITIONAL_LEFS      += $(WADSUM_LEF)
export ADDITIONAL_GDS       += $(WADSUM_GDS)
export ADDITIONAL_TYP_LIBS  += $(WADSUM_TYP_LIB)
export ADDITIONAL_SLOW_LIBS += $(WADSUM_SLOW_LIB)

# ==============================================================================
# Adder mapping
# ==============================================================================

# Full adders that extract_fa finds, those of multiplier arrays among them,
# become wadsum cells. The platform keeps its own adder architecture.
WADSUM_ADDER_MAP := $(WADSUM_HOME)/block/techmap/wadsum_cells.v
ifneq ($(filter-out $(WADSUM_ADDER_MAP),$(strip $(ADDER_MAP_FILE))),)
$(error wadsum.mk: ADDER_MAP_FILE is already set to $(ADDER_MAP_FILE); the flow takes one adder map, and wadsum.mk needs its own)
endif
export ADDER_MAP_FILE = $(WADSUM_ADDER_MAP)

# Area mode maps every adder bit to a ripple chain of wadsum cells. It saves
# area and power but lengthens the carry path, so it suits only designs whose
# clock leaves room.
# SWAP_ARITH_OPERATORS and SYNTH_WRAPPED_OPERATORS replace the synthesis
# step that reads SYNTH_OPERATIONS_ARGS, so neither can be combined with it.
ifeq ($(WADSUM_AREA_MODE),1)
ifneq ($(strip $(SWAP_ARITH_OPERATORS)$(SYNTH_WRAPPED_OPERATORS)),)
$(error wadsum.mk: WADSUM_AREA_MODE has no effect with SWAP_ARITH_OPERATORS or SYNTH_WRAPPED_OPERATORS; set one of them)
endif
WADSUM_OPERATIONS := -extra-map $(WADSUM_HOME)/block/techmap/wadsum_map.v
ifneq ($(filter-out $(WADSUM_OPERATIONS),$(strip $(SYNTH_OPERATIONS_ARGS))),)
$(error wadsum.mk: WADSUM_AREA_MODE sets SYNTH_OPERATIONS_ARGS, which is already $(SYNTH_OPERATIONS_ARGS))
endif
export SYNTH_OPERATIONS_ARGS = $(WADSUM_OPERATIONS)
endif
