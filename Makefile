# braidmon build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/braidmon.toml signoff/pulse_gate.toml signoff/ring_core.toml)

include mk/logic.mk

.PHONY: all build test signoff macro check pending clean

all: build

build: synth cosim

test: build
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# the main job: the whole macro at the typical corner
macro: build
	signoff sim signoff/braidmon.toml macro --corner tt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
