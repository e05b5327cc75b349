# ============================================================================
# Makefile  ERMO build, tests and sign-off
# ============================================================================
PYTHON ?= python3
CORNER ?= tt
CONFIG  = signoff/ermo.toml
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup test sim tune startup modes readout steps model cic reset logic flow signoff crossings layout plot curves idle \
        pair pair_counts cic_iq reset_iq flow_iq pair-mismatch pair-counts clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# main job: the model at one corner, its figures and its SNDR and spectrum plots
# The bench's progress lines are followed from its log, which signoff keeps.
SIM_LOG = build/sim/spec/model/$(CORNER)/command.log

sim: layout
	ERMO_CURVES=1 signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/sim & run=$$!; \
	  tail -F -n +1 --pid=$$run $(SIM_LOG) 2>/dev/null | grep --line-buffered ' done'; \
	  wait $$run
	$(PYTHON) -m ermo.plots --model build/sim/spec/model/$(CORNER) --out build/sim

# steps is the whole modulator on transistors, over an hour a corner
tune startup modes readout steps model: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# decimator, logic only
cic reset logic flow:
	signoff sim $(CONFIG) $@ --corner tt

signoff: layout
	signoff run $(CONFIG)

# I/Q pair, on the schematic
IQ_CONFIG = signoff/ermo_iq.toml

pair pair_counts:
	signoff sim $(IQ_CONFIG) $@ --corner $(CORNER) --samples 0

cic_iq reset_iq flow_iq:
	signoff sim $(IQ_CONFIG) $@ --corner tt

# pair sweep with mismatch, recorded in the datasheet: ten samples at tt and
# two at each extreme
pair-mismatch:
	signoff sim $(IQ_CONFIG) pair_sweep --corner tt --samples 10 -j 4 --out build/pair_mismatch/tt
	signoff sim $(IQ_CONFIG) pair_sweep --corner slow_cold,fast_hot --samples 2 -j 4 --out build/pair_mismatch/extremes
	$(PYTHON) -m ermo.pair_mismatch build/pair_mismatch/tt build/pair_mismatch/extremes

# whole pair on transistors at the extremes, recorded in the datasheet
pair-counts:
	signoff sim $(IQ_CONFIG) pair_counts --corner slow_cold,fast_hot --samples 0 -j 2 --out build/pair_counts

# drawn core, from the kit's device generators
layout: build/layout/ermo_vco.gds

build/layout/ermo_vco.gds: layout/ermo_vco.tcl layout/finish.py
	mkdir -p build/layout
	rm -f build/layout/magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ermo_vco.tcl </dev/null >build/layout/magic.log 2>&1
	$(KLAYOUT_PYTHON) layout/finish.py build/layout/magic.gds $@

# layout plot for the documents, committed
plot: build/layout/ermo_vco.gds
	$(KLAYOUT_PYTHON) layout/finish.py --plot $< doc/ermo_vco_layout.png

# datasheet curves, committed: tune at every corner on both netlists, the model's
# SNDR from -100 to 0 dBFS at both ratios at tt
curves: layout
	signoff sim $(CONFIG) tune --corner tt,slow_cold,fast_hot --samples 0 -j 3 --schematic --out build/curves/schematic
	signoff sim $(CONFIG) tune --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/curves/extracted
	ERMO_CURVES=1 signoff sim $(CONFIG) model --corner tt --samples 0 --out build/curves/model
	$(PYTHON) -m ermo.plots --schematic build/curves/schematic --extracted build/curves/extracted \
	  --model build/curves/model/spec/model/tt --out doc

# idle-tone map, committed: CORNER=NAME for one corner, every corner
# side by side otherwise
IDLE_CORNERS = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt slow_cold fast_hot)

idle: layout
	$(MAKE) -j $(words $(IDLE_CORNERS)) $(IDLE_CORNERS:%=idle-%)
	$(PYTHON) -m ermo.idle plot $(foreach corner,$(IDLE_CORNERS),build/idle/$(corner)/spec/model/$(corner)) \
	  --out doc/idle.png

idle-%: layout
	signoff sim $(CONFIG) model --corner $* --samples 0 --out build/idle/$*
	$(PYTHON) -m ermo.idle map build/idle/$*/spec/model/$*

# crossings of the specification's ranges, run outside CI
crossings: layout
	signoff sim crossings/crossings.toml tune startup modes readout restorer --samples 0 -j 4 \
	  --corner ss_hot,ff_cold,ff_hot_low,ss_passives_fast,ff_passives_slow \
	  --out build/crossings

clean:
	rm -rf build
