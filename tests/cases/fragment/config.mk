# ------------------------------------------------------------------------------
# config.mk  flow settings of the fragment test design
# ------------------------------------------------------------------------------

MUL6_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM      = ihp-sg13g2
export DESIGN_NAME   = mul6
export VERILOG_FILES = $(MUL6_HOME)/mul6.v
export SDC_FILE      = $(MUL6_HOME)/constraint.sdc

WADSUM_HOME ?= $(abspath $(MUL6_HOME)/../../..)
include $(WADSUM_HOME)/block/wadsum.mk
