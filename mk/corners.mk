# Runs outside CI: the crossings of the ranges and the long mismatch runs

CORNERS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CORNERS_BUILD := $(CORNERS_ROOT)/build/corners
CORNERS_JOBS ?= 8

.PHONY: crossings matching

# shortest bench of each block at every crossing
crossings:
	cd $(CORNERS_ROOT) && signoff run crossings/crossings.toml -j $(CORNERS_JOBS) --out $(CORNERS_BUILD)/crossings

# start-up yield at the four corners and the period spread: 100 samples at ss_cold, 30 at
# ss_hot and ff_cold and 300 at tt; the first 30 of a run are the seeds of the rows
MATCHING_SAMPLES := ss_cold:100 ss_hot:30 ff_cold:30 tt:300

matching:
	mkdir -p $(CORNERS_BUILD)
	cd $(CORNERS_ROOT) && for run in $(MATCHING_SAMPLES); do \
	  corner=$${run%%:*}; samples=$${run##*:}; \
	  signoff sim signoff/braidmon.toml ring --corner $$corner --samples $$samples -j $(CORNERS_JOBS) \
	    --out $(CORNERS_BUILD)/matching_$$corner > $(CORNERS_BUILD)/matching_$$corner.log 2>&1; \
	  echo "== $$corner"; \
	  $(PYTHON) -m braidmon.matching $(CORNERS_BUILD)/matching_$$corner --corner $$corner || exit 1; \
	done
