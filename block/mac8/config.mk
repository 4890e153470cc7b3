# ------------------------------------------------------------------------------
# config.mk  flow settings of mac8
# ------------------------------------------------------------------------------

MAC8_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = mac8
export VERILOG_FILES = $(MAC8_HOME)/mac8.v

# Clock of the pair, and a tighter clock for the run that searches for the
# minimum period
include $(MAC8_HOME)/clock.mk
export BLOCK_SEARCH_NS = 3.00

include $(MAC8_HOME)/../flow.mk

ifeq ($(MAPPING),wadsum)
WADSUM_HOME = $(abspath $(MAC8_HOME)/../..)
include $(WADSUM_HOME)/block/wadsum.mk
endif
