# Runs outside CI: the crossings of the ranges and the long mismatch runs

CORNERS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CORNERS_BUILD := $(CORNERS_ROOT)/build/corners
CORNERS_JOBS ?= 8

.PHONY: crossings matching

# shortest bench of each block at every crossing
crossings:
	cd $(CORNERS_ROOT) && signoff run crossings/crossings.toml -j $(CORNERS_JOBS) --out $(CORNERS_BUILD)/crossings

# ring period spread: 300 samples at tt, 30 at ss_cold
matching:
	cd $(CORNERS_ROOT) && signoff sim signoff/braidmon.toml ring --corner tt --samples 300 -j $(CORNERS_JOBS) --out $(CORNERS_BUILD)/matching_tt
	cd $(CORNERS_ROOT) && $(PYTHON) -m braidmon.matching $(CORNERS_BUILD)/matching_tt --corner tt
	cd $(CORNERS_ROOT) && signoff sim signoff/braidmon.toml ring --corner ss_cold --samples 30 -j $(CORNERS_JOBS) --out $(CORNERS_BUILD)/matching_ss_cold
	cd $(CORNERS_ROOT) && $(PYTHON) -m braidmon.matching $(CORNERS_BUILD)/matching_ss_cold --corner ss_cold
