PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/lulsa.toml
SIM := build/signoff/lulsa.sim

.PHONY: all build test signoff loop vco divider logic plots behavioural transistor-vco pending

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

# lint, synthesis, the closed-loop testbench and the reset test, as the logic bench runs them
logic:
	$(PYTHON) benches/logic_bench.py

plots:
	signoff sim $(CONFIG) vco --corner tt,ss_hot,ff_cold
	$(PYTHON) benches/plot_tuning.py
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(SIM).loop/spec/loop/tt/lock_errors.csv doc/lock_transient.png

pending:
	@cat signoff/pending

# behavioural loop at tt, outside sign-off
PDK_ROOT ?= /opt/pdk

# rewritten on every run so that a changed PDK_ROOT is picked up
build/behavioural/models.spice: FORCE
	mkdir -p $(dir $@)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $@

# without hsa compatibility ngspice bins nf>1 sky130 devices on the wrong width
build/behavioural/.spiceinit:
	mkdir -p $(dir $@)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > $@

behavioural: build/behavioural/vco_behavioural.osdi build/behavioural/models.spice build/behavioural/.spiceinit
	rm -f build/behavioural/lock.dat
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > loop_behavioural.log 2>&1
	$(PYTHON) benches/behavioural/lock_figures.py build/behavioural/lock.dat build/behavioural/loop_behavioural.log

# the same loop with the oscillator and output buffer on transistors
transistor-vco: build/behavioural/models.spice build/behavioural/.spiceinit
	rm -f build/behavioural/lock.dat
	cd build/behavioural && ngspice -b ../../benches/loop_transistor_vco.sp > loop_transistor_vco.log 2>&1
	$(PYTHON) benches/behavioural/lock_figures.py build/behavioural/lock.dat build/behavioural/loop_transistor_vco.log

.PHONY: FORCE
FORCE:
