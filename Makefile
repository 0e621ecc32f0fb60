# braidmon build and checks

PYTHON ?= python3
BENCH ?= ring
CORNER ?= tt

# every configuration in signoff/ but the locked limits
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
REQUIRED_CONFIGS := signoff/braidmon.toml signoff/pulse_gate.toml signoff/ring_core.toml

include mk/logic.mk
include mk/rules.mk
include mk/corners.mk
include mk/capture.mk
include mk/layout.mk
include mk/plots.mk
include mk/times.mk
include mk/flow.mk

.PHONY: all help build test signoff sim macro check pending clean

all: build

help:
	@echo "make build                      synthesise the counter, build its co-simulation module, draw the layout"
	@echo "make test                       pytest: extractors, layout rules, logic bench, co-simulation, flow and power steps"
	@echo "make signoff                    signoff run on every configuration in signoff/, side by side"
	@echo "make sim BENCH=ring CORNER=tt   one bench at one corner"
	@echo "make macro                      the whole macro at the typical corner"
	@echo "make flow                       the counter through the kit's OpenROAD flow into build/flow"
	@echo "make layout                     GDS of pulse_gate, pulse_gate_tap and ring_core in build/gds"
	@echo "make layout-plot                doc/plots/ring_core_layout.png from the drawn ring_core"
	@echo "make plots PLOTS_JOBS=8         datasheet plots in doc/plots from the benches at four corners (outside CI)"
	@echo "make rules GDS=... CELL=...     own LU.b and wide-line spacing checks on a GDS"
	@echo "make check                      test, signoff and the pending list (what CI runs)"
	@echo "make -j6 bench-times            CPU time of each bench at tt (outside CI)"
	@echo "make crossings CORNERS_JOBS=8   shortest benches at the crossings of the ranges (outside CI)"
	@echo "make matching CORNERS_JOBS=8    start-up yield at four corners and the period spread (outside CI)"
	@echo "make capture CAPTURE_JOBS=2     capture range of the ring at the four corners (outside CI)"

build: synth cosim layout

test: build
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, with more jobs than cores. braidmon's planted faults
# come after its rows, when the other two have long finished, and share its jobs among them,
# so twelve let the prescaler fault run its four corners at once.
SIGNOFF_SHARES := braidmon:12 ring_core:2 pulse_gate:1
SIGNOFF_LOGS := build/signoff-logs

signoff: build
	@for config in $(REQUIRED_CONFIGS); do \
	  test -f $$config || { echo "missing configuration $$config" >&2; exit 1; }; \
	done
	@mkdir -p $(SIGNOFF_LOGS)
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=1; \
	  for share in $(SIGNOFF_SHARES); do \
	    test "$${share%%:*}" = "$$name" && jobs=$${share##*:}; \
	  done; \
	  signoff run $$config -j $$jobs > $(SIGNOFF_LOGS)/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; \
	done; exit $$status

sim: build
	signoff sim signoff/braidmon.toml $(BENCH) --corner $(CORNER)

# the main job: the whole macro at the typical corner
macro: build
	signoff sim signoff/braidmon.toml macro --corner tt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test rules signoff pending

clean:
	rm -rf build
