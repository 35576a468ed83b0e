# fx_ctrl flow settings

DECODER = fx_ctrl
include $(dir $(lastword $(MAKEFILE_LIST)))../decoder.mk
