# ------------------------------------------------------------------------------
# flow.mk  OpenROAD-flow-scripts settings of the wadsum blocks
# ------------------------------------------------------------------------------

# A block's config.mk sets BLOCK_CLOCK_NS, includes this file, and includes
# wadsum.mk when MAPPING is wadsum. MAPPING=kit is the platform as it ships.

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MAPPING    ?= wadsum

ifeq ($(filter wadsum kit,$(MAPPING)),)
$(error MAPPING must be wadsum or kit, not $(MAPPING))
endif
ifeq ($(strip $(BLOCK_CLOCK_NS)),)
$(error $(DESIGN_NAME): BLOCK_CLOCK_NS is not set)
endif

export PLATFORM = ihp-sg13g2
export SDC_FILE := $(BLOCK_HOME)/constraint.sdc
export BLOCK_CLOCK_NS

# The SDC reads its period from the environment, so ABC is given it here.
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { print $(BLOCK_CLOCK_NS) * 1000 }')

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.60
export USE_FILL         = 1
export OR_SEED          = 1

# The platform's 17.5 um margin leaves about 1 um between the power ring's via
# stacks and the die edge, and a pin on a rail row then cannot be reached.

# Decap cells break M1.b when the flow fills.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
