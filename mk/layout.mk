# Layout: GDS of the two pulse gates and ring_core, and the ring_core plot

LAYOUT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LAYOUT_GDS := $(LAYOUT_ROOT)/build/gds

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

LAYOUT_CELLS := $(LAYOUT_GDS)/pulse_gate.gds $(LAYOUT_GDS)/pulse_gate_tap.gds $(LAYOUT_GDS)/ring_core.gds
LAYOUT_PLOT := $(LAYOUT_ROOT)/doc/plots/ring_core_layout.png

.PHONY: layout layout-plot

layout: $(LAYOUT_CELLS)

# one run draws every cell
$(LAYOUT_CELLS) &: $(LAYOUT_ROOT)/layout/draw.py
	mkdir -p $(LAYOUT_GDS)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r $< -rd gds_dir=$(LAYOUT_GDS)

layout-plot: $(LAYOUT_GDS)/ring_core.gds
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) $(LAYOUT_ROOT)/layout/plot.py $< $(LAYOUT_PLOT)
