# CPU time of each bench at tt, one ngspice thread a bench (outside CI): make -j6 bench-times

TIMES_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
TIMES_BUILD := $(TIMES_ROOT)/build/times
TIMED_BENCHES ?= separation enable ring impulse macro prescaler model spread flow logic

.PHONY: bench-times

# user plus system time of signoff sim and the simulators under it
# signoff sim exits 1 on a missed row as well, so the run counts when the bench printed
# its figures, and a crash leaves no figure line.
$(TIMES_BUILD)/%.cpu: | build
	mkdir -p $(TIMES_BUILD)
	cd $(TIMES_ROOT) && { /usr/bin/time -f "$* %U %S" -o $@.part \
	  signoff sim signoff/braidmon.toml $* --corner tt --samples 0 -j 1 --out $(TIMES_BUILD)/$* \
	  > $(TIMES_BUILD)/$*.log || true; }
	grep -Eq '^$*( [^:]*)?: [a-z_0-9]+=' $(TIMES_BUILD)/$*.log
	tail -n 1 $@.part > $@
	rm $@.part

bench-times: $(foreach bench,$(TIMED_BENCHES),$(TIMES_BUILD)/$(bench).cpu)
	@awk '{printf "%-12s %6.1f min\n", $$1, ($$2 + $$3) / 60}' $^
