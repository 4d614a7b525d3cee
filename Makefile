PYTHON ?= python3
CONFIG := signoff/harvester.toml

.PHONY: test unit signoff system corners crossings layout clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

system:
	signoff sim $(CONFIG) system --corner tt

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings:
	for bench in pump iref ratio offset flyback; do \
	  signoff sim $(CONFIG) $$bench --corner slow --at vdd=2.5; \
	  signoff sim $(CONFIG) $$bench --corner fast --at vdd=2.5; \
	done

# off_detector drawn from the kit's device generators, written to build/layout/off_detector.gds
layout:
	mkdir -p build/layout
	rm -f build/layout/off_detector.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/off_detector.tcl \
	  > build/layout/magic.log 2>&1 < /dev/null || (tail -20 build/layout/magic.log; false)
	test -s build/layout/off_detector.gds

clean:
	rm -rf build spec
