# Counter logic: synthesis, co-simulation module and the logic bench around the ring model

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/counter

PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
YOSYS ?= yosys

LOGIC_RTL := $(LOGIC_ROOT)/rtl/braidmon_counter.sv
LOGIC_SYN := $(LOGIC_BUILD)/braidmon_counter_syn.v
LOGIC_COSIM := $(LOGIC_BUILD)/braidmon_counter_cosim.vvp

.PHONY: synth cosim logic-test

synth: $(LOGIC_SYN)

cosim: $(LOGIC_COSIM)

$(LOGIC_SYN): $(LOGIC_RTL) $(LOGIC_ROOT)/rtl/synth_counter.tcl
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_ROOT) && PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c rtl/synth_counter.tcl
	sed -n '/cells$$/,/^$$/p' $(LOGIC_BUILD)/braidmon_counter_stat.txt

# The wrapper comes first so that its timescale also applies to the counter
$(LOGIC_COSIM): $(LOGIC_ROOT)/rtl/braidmon_counter_cosim.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s braidmon_counter_cosim -o $@ $^

logic-test: $(LOGIC_RTL)
	cd $(LOGIC_ROOT) && $(PYTHON) -m braidmon.logic --dir $(LOGIC_BUILD)/logic
