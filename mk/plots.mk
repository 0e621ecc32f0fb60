# Datasheet plots: the benches behind them at the four corners, then the plots (outside CI)

PLOTS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PLOTS_BUILD := $(PLOTS_ROOT)/build/plots
PLOTS_JOBS ?= 8

.PHONY: plots

# signoff sim exits 1 on a missed row, and the plots need only the records, which
# make_plots.py reads and fails on when one is missing
plots: build layout-plot
	-cd $(PLOTS_ROOT) && signoff sim signoff/braidmon.toml separation impulse macro \
	  --corner tt,ss_hot,ss_cold,ff_cold -j $(PLOTS_JOBS) --out $(PLOTS_BUILD)
	cd $(PLOTS_ROOT) && $(PYTHON) doc/plots/make_plots.py $(PLOTS_BUILD)/spec
