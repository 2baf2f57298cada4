PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/lulsa.toml
SIM := build/signoff/lulsa.sim

.PHONY: all build test signoff loop vco divider plots behavioural pending

all: build test

build: build/behavioural/vco_behavioural.osdi

build/behavioural/vco_behavioural.osdi: benches/vco_behavioural.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

loop vco divider:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

plots:
	for corner in tt ss_hot ff_cold; do signoff sim $(CONFIG) vco --corner $$corner || exit 1; \
		mkdir -p build/plots/vco/$$corner && cp $(SIM).vco/spec/vco/$$corner/*.csv build/plots/vco/$$corner/; done
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) model/plot_tuning.py build/plots/vco
	$(PYTHON) model/plot_lock.py $(SIM).loop/spec/loop/tt/lock_errors.csv doc/lock_transient.png

pending:
	@cat signoff/pending
