# ------------------------------------------------------------------------------
# config.mk  flow settings of datapath
# ------------------------------------------------------------------------------

export DESIGN_NAME   = datapath
export VERILOG_FILES := $(dir $(lastword $(MAKEFILE_LIST)))datapath.v \
                        $(dir $(lastword $(MAKEFILE_LIST)))../rtl/comparator8.v

include $(dir $(lastword $(MAKEFILE_LIST)))../flow.mk
