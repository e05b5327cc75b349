# ============================================================================
# Makefile  ERMO build, tests and sign-off
# ============================================================================
PYTHON ?= python3
CORNER ?= tt
CONFIG  = signoff/ermo.toml

.PHONY: setup test sim tune startup steps signoff crossings clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# main job: the whole modulator at one corner
sim: steps

tune startup steps:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# crossings of the specification's ranges, run outside CI
crossings:
	for corner in ss_hot ff_cold ff_hot_low ss_passives_fast ff_passives_slow; do \
	  for bench in tune startup; do \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

clean:
	rm -rf build
