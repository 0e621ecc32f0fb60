# Layout rule checks on a GDS: LU.b tie distance and wide-line spacing

RULES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

PYTHON ?= python3
GDS ?= build/gds/ring_core.gds
CELL ?= ring_core

.PHONY: rules

rules:
	cd $(RULES_ROOT) && $(PYTHON) -m braidmon.layout_rules all $(abspath $(GDS)) --cell $(CELL)
