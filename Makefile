PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := benches/crossings.toml

.PHONY: test unit signoff system crossings clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration is run, and the target fails if any verdict does
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

system:
	signoff sim signoff/harvester.toml system --corner tt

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
