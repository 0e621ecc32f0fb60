# CPU time of each bench at tt, one ngspice thread a bench (outside CI): make -j6 bench-times

TIMES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
TIMES_BUILD := $(TIMES_ROOT)/build/times
TIMED_BENCHES ?= separation enable ring impulse macro prescaler

.PHONY: bench-times

# user plus system time of signoff sim and the simulators under it
$(TIMES_BUILD)/%.cpu: build
	mkdir -p $(TIMES_BUILD)
	cd $(TIMES_ROOT) && /usr/bin/time -f "$* %U %S" -o $@.part \
	  signoff sim signoff/braidmon.toml $* --corner tt --samples 0 -j 1 --out $(TIMES_BUILD)/$* > $(TIMES_BUILD)/$*.log
	mv $@.part $@

bench-times: $(foreach bench,$(TIMED_BENCHES),$(TIMES_BUILD)/$(bench).cpu)
	@awk '{printf "%-12s %6.1f min\n", $$1, ($$2 + $$3) / 60}' $^
