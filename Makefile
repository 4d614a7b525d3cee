PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CROSSINGS := benches/crossings.toml

.PHONY: test unit signoff system crossings halved timeouts float layout clean

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# both configurations at once, so that the long benches of one overlap the other's; the harvester takes all cores
# but one and the off_detector two, one more run than cores (with every core to the harvester, ten runs on eight
# cores slowed both configurations); the target fails if either verdict does
CORES := $(shell nproc)
HARVESTER_CORES := $(shell echo $$(( $(CORES) > 1 ? $(CORES) - 1 : 1 )))
DETECTOR_CORES := $(shell echo $$(( $(CORES) > 1 ? 2 : 1 )))

signoff: layout
	mkdir -p build/logs
	status=0; \
	signoff run signoff/harvester.toml -j $(HARVESTER_CORES) > build/logs/harvester.log 2>&1 & harvester=$$!; \
	signoff run signoff/off_detector.toml -j $(DETECTOR_CORES) > build/logs/off_detector.log 2>&1 & detector=$$!; \
	wait $$harvester || status=1; wait $$detector || status=1; \
	cat build/logs/harvester.log build/logs/off_detector.log; \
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

# the system bench with its own step cap and with the cap halved, outside CI, one run a core
# signoff sim exits non-zero on a missed row too, so every run goes on, and the table refuses a run without values
halved: layout
	rm -rf build/halved
	for case in tt:3.0 slow:3.0 fast:3.0 slow:2.5; do \
	  for cap in own:5u halved:2.5u; do echo "$${case%:*} $${case#*:} $${cap%:*} $${cap#*:}"; done; \
	done | xargs -P $(CORES) -L 1 sh -c 'signoff sim signoff/harvester.toml system --corner $$0 --at vdd=$$1 \
	  --at step_cap=$$3 --samples 0 -j 1 --out build/halved/$$0_$$1_$$2 > /dev/null 2>&1; true'
	$(PYTHON) doc/halved_table.py build/halved "$$(git rev-parse --short HEAD)"

# the sequencer bench over the temperature range at each corner's process and passives and both supplies, outside
# CI, one run a core; the timeout's spread in the datasheet comes from this table
timeouts:
	rm -rf build/timeouts
	for corner in tt slow fast; do for temp in 0 27 70; do for vdd in 2.5 3.0; do \
	  echo "$$corner $$temp $$vdd"; done; done; done | \
	  xargs -P $(CORES) -L 1 sh -c 'signoff sim signoff/harvester.toml sequencer --corner $$0 --at temp=$$1 --at vdd=$$2 \
	  --samples 0 -j 1 --out build/timeouts/$$0_$$1_$$2 > /dev/null 2>&1; true'
	status=0; for run in build/timeouts/*; do \
	  value=$$(grep -h '^timeout_us' $$run/spec/sequencer/*/post.log) || { value="no value"; status=1; }; \
	  echo "$$run: $$value"; done; exit $$status

# the ratio bench with Vs held at 1.5 Vres for 100 ms before its ramp, against the plain bench, outside CI
float: layout
	rm -rf build/float
	for run in tt:plain:1u tt:float:100m fast:plain:1u fast:float:100m; do echo "$$run" | tr : ' '; done | \
	  xargs -P $(CORES) -L 1 sh -c 'signoff sim signoff/harvester.toml ratio --corner $$0 --at t_float=$$2 \
	  --samples 0 -j 1 --out build/float/$$0_$$1 > /dev/null 2>&1; true'
	for run in build/float/*; do echo "$$run: $$(grep -h '^on_ratio' $$run/spec/ratio/*/run.log)"; done

clean:
	rm -rf build spec
