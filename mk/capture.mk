# Capture range of the ring at the four corners (outside CI)

CAPTURE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
CAPTURE_BUILD := $(CAPTURE_ROOT)/build/capture
CAPTURE_JOBS ?= 2

.PHONY: capture

capture: build
	cd $(CAPTURE_ROOT) && signoff sim capture/capture.toml capture \
	  --corner tt,ss_hot,ss_cold,ff_cold -j $(CAPTURE_JOBS) --out $(CAPTURE_BUILD)
