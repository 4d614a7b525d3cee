PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := benches/crossings.toml

.PHONY: test unit signoff system crossings layout clean

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration is run, and the target fails if any verdict does
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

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
crossings:
	for corner in slow ff_passives_high ss_passives_low; do \
	  for bench in pump iref ratio flyback; do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --at vdd=2.5 || true; \
	  done; \
	done
	for bench in pump iref ratio flyback; do \
	  signoff sim $(CROSSINGS) $$bench --corner fast --at vdd=2.5 || true; \
	done

clean:
	rm -rf build spec
