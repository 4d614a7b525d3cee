PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := benches/crossings.toml

.PHONY: test unit signoff system crossings halved float layout clean

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration is run, all at once so that the long benches of one overlap the other's, and the target
# fails if any verdict does
signoff: layout
	mkdir -p build/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

system: layout
	signoff sim signoff/harvester.toml system --corner tt

# off_detector drawn from the kit's device generators, written to build/layout/off_detector.gds
layout:
	mkdir -p build/layout
	rm -f build/layout/off_detector.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/off_detector.tcl \
	  > build/layout/magic.log 2>&1 < /dev/null || (tail -20 build/layout/magic.log; false)
	test -s build/layout/off_detector.gds

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# signoff sim exits non-zero on a missed row too, so every run goes on, and the table refuses a run without values
crossings: layout
	rm -rf build/crossings
	for corner in slow fast ss_passives_low ff_passives_high; do \
	  for bench in pump iref ratio flyback; do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --at vdd=2.5 --samples 0 -j 1 \
	      --out build/crossings/$${corner}_$$bench; \
	  done; \
	done
	$(PYTHON) doc/crossings_table.py build/crossings "$$(git rev-parse --short HEAD)"

# the system bench with its own step cap and with the cap halved, outside CI
# signoff sim exits non-zero on a missed row too, so every run goes on, and the table refuses a run without values
halved: layout
	rm -rf build/halved
	for case in tt:3.0 slow:3.0 fast:3.0 slow:2.5; do \
	  corner=$${case%:*}; vdd=$${case#*:}; \
	  signoff sim signoff/harvester.toml system --corner $$corner --at vdd=$$vdd --samples 0 -j 1 \
	    --out build/halved/$${corner}_$${vdd}_own > /dev/null 2>&1 & \
	  signoff sim signoff/harvester.toml system --corner $$corner --at vdd=$$vdd --at step_cap=2.5u --samples 0 -j 1 \
	    --out build/halved/$${corner}_$${vdd}_halved > /dev/null 2>&1 & \
	done; wait
	$(PYTHON) doc/halved_table.py build/halved "$$(git rev-parse --short HEAD)"

# the ratio bench with Vs held at 1.5 Vres for 100 ms before its ramp, against the plain bench, outside CI
float: layout
	rm -rf build/float
	for corner in tt fast; do \
	  signoff sim signoff/harvester.toml ratio --corner $$corner --samples 0 -j 1 \
	    --out build/float/$${corner}_plain > /dev/null 2>&1 & \
	  signoff sim signoff/harvester.toml ratio --corner $$corner --at t_float=100m --samples 0 -j 1 \
	    --out build/float/$${corner}_float > /dev/null 2>&1 & \
	done; wait
	for run in build/float/*; do echo "$$run: $$(grep -h '^on_ratio' $$run/spec/ratio/*/run.log)"; done

clean:
	rm -rf build spec
