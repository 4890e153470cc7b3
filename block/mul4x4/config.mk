# ------------------------------------------------------------------------------
# config.mk  flow settings of mul4x4
# ------------------------------------------------------------------------------

export DESIGN_NAME   = mul4x4
export VERILOG_FILES := $(dir $(lastword $(MAKEFILE_LIST)))mul4x4.v

include $(dir $(lastword $(MAKEFILE_LIST)))../flow.mk
