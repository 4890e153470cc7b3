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

# OpenROAD 26Q2's incremental global route loses track of a net's routing
# when repair_timing removes a buffer after global routing. On the wadsum run
# it then reports 65524 tracks of Metal4 overflow at 4 % use and stops, while
# a full global route of the same placement has none. Both runs of the pair
# keep their buffers (signoff/pending, flow:incremental_global_route).
export SKIP_BUFFER_REMOVAL = 1

ifeq ($(MAPPING),wadsum)
WADSUM_HOME = $(abspath $(MAC8_HOME)/../..)
include $(WADSUM_HOME)/block/wadsum.mk
endif
