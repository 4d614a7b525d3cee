PYTHON ?= python3
CONFIG := signoff/harvester.toml

.PHONY: test unit signoff system corners crossings clean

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

clean:
	rm -rf build spec
