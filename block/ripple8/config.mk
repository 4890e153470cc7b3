# ------------------------------------------------------------------------------
# config.mk  flow settings of ripple8
# ------------------------------------------------------------------------------

export DESIGN_NAME   = ripple8
export VERILOG_FILES := $(dir $(lastword $(MAKEFILE_LIST)))ripple8.v

include $(dir $(lastword $(MAKEFILE_LIST)))../flow.mk
