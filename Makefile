# nagare-spread: build, tests, benches and sign-off.
# `make loop` runs the main job (the closed loop on transistors at tt, with its lock-transient plot);
# `make test` runs the tests. Both start with `setup`, which installs what the project imports.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
CORNER ?= tt

.PHONY: all setup build test loop model osc divider pump buffer bias signoff pending drift clean

all: build

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Compiled models: the oscillator's Verilog-A and the logic for ngspice's d_cosim.
build: build/model/osc.osdi build/model/nagare_ctrl.vvp

build/model/osc.osdi: model/osc.va
	mkdir -p build/model
	openvaf model/osc.va -o $@

build/model/nagare_ctrl.vvp: $(wildcard rtl/*.sv)
	mkdir -p build/model
	iverilog -g2012 -o $@ $(wildcard rtl/*.sv)

test: setup build
	$(PYTHON) -m pytest -q

# The main job: the closed loop on transistors at one corner, and its lock-transient plot.
loop: setup build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) docs/plot_lock.py build/signoff/pll.sim.loop/spec/loop/$(CORNER) docs/lock_transient.png "make loop: signoff sim signoff/pll.toml loop --corner $(CORNER)"

# One bench at one corner while designing (CORNER=ss make osc).
model osc divider pump buffer: setup build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

bias: setup
	$(PYTHON) benches/bias.py --corner $(CORNER)

# Longer sweeps, recorded in notes/ (not part of CI).
drift: setup
	$(PYTHON) benches/osc.py --drift

# The whole sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off.
signoff: setup build
	$(SIGNOFF) run $(CONFIG)
	@cat signoff/pending

clean:
	rm -rf build
