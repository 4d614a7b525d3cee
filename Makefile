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

clean:
	rm -rf build spec
