# Counter logic: synthesis, co-simulation module and RTL testbench

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/counter

PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

LOGIC_RTL := $(LOGIC_ROOT)/rtl/braidmon_counter.sv
LOGIC_SYN := $(LOGIC_BUILD)/braidmon_counter_syn.v
LOGIC_COSIM := $(LOGIC_BUILD)/braidmon_counter_cosim.vvp
LOGIC_BENCH := $(LOGIC_BUILD)/tb_braidmon_counter.vvp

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

$(LOGIC_BENCH): $(LOGIC_ROOT)/tests/logic/tb_braidmon_counter.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s tb_braidmon_counter -o $@ $^

logic-test: $(LOGIC_BENCH)
	cd $(LOGIC_BUILD) && $(VVP) -n $(LOGIC_BENCH) > tb_braidmon_counter.log; \
	status=$$?; cat tb_braidmon_counter.log; test $$status -eq 0
	grep -Eq '^[1-9][0-9]* passed, 0 failed$$' $(LOGIC_BUILD)/tb_braidmon_counter.log
