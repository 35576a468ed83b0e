# fx_pair flow settings

DECODER = fx_pair
include $(dir $(lastword $(MAKEFILE_LIST)))../decoder.mk
