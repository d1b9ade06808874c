# hilpll build and verification

PYTHON ?= python3
CORNER ?= tt
CORNERS ?= tt ss_hot ff_cold
CROSSINGS ?= ss_cold ff_hot_low ff_passives_high ss_passives_low
JOBS ?= $(shell nproc)
SETUP := build/.setup

.PHONY: setup lock lock-full bench-model test logic bringup blocks crossings plots signoff clean

$(SETUP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

setup: $(SETUP)

# closed transistor loop at one corner
lock: $(SETUP)
	signoff sim signoff/hilpll.toml loop --corner $(CORNER)

# whole transistor loop locked for 0.8 us, then stepped 100 ps; about 2.5 us and 1.5 hours a corner
lock-full: $(SETUP)
	$(PYTHON) -m hilpll.bench.loop --full --corner $(CORNER)

# speed of the model and of the whole transistor loop at one corner, not a timed test
bench-model: $(SETUP)
	$(PYTHON) -m hilpll.bench.speed --corner $(CORNER)

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# logic reset test and cocotb cases
logic: $(SETUP)
	$(PYTHON) -m hilpll.bench.logic

# behavioural loop, then cells swapped in one at a time
bringup: $(SETUP)
	$(PYTHON) -m hilpll.bringup --corner $(CORNER)

blocks: $(SETUP)
	for deck in benches/blocks/*.spice; do $(PYTHON) -m hilpll.blockbench $$deck $(CORNERS) || exit 1; done

crossings: $(SETUP)
	for deck in benches/blocks/*.spice; do $(PYTHON) -m hilpll.blockbench $$deck $(CROSSINGS) || exit 1; done

# plots from the run of make lock and a full-table VCO run
SIM := build/signoff
plots: $(SETUP)
	$(PYTHON) -m hilpll.bench.vco --full-table --corner $(CORNER)
	$(PYTHON) -m hilpll.plots --tuning build/work/vco/$(CORNER)/tuning.csv \
	  --lock $(SIM)/hilpll.sim.loop/spec/loop/$(CORNER) --run "make plots, $(CORNER)"

signoff: $(SETUP)
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config -j $(JOBS) || exit 1; done

clean:
	rm -rf build
