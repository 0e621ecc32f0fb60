# Counter through the kit's OpenROAD flow, outside signoff

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_OUT := $(FLOW_ROOT)/build/flow

FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk

.PHONY: flow

# same run as the signoff bench flow, in build/flow
flow:
	mkdir -p $(FLOW_OUT)
	cd $(FLOW_ROOT) && SIGNOFF_DIR=$(FLOW_OUT) FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) bash flow/run.sh
