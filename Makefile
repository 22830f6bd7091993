PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml
CORNER ?= tt

.PHONY: all setup build test loop loop-full model margin osc osc-table divider divider-mash pump pump_dc buffer bias amp_det signoff drift warmup noise crossings clean

all: build

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# COMPILED MODELS
# the oscillator's Verilog-A, the logic for d_cosim
build: build/model/osc.osdi build/model/nagare_ctrl.vvp

build/model/osc.osdi: model/osc.va
	mkdir -p build/model
	openvaf model/osc.va -o $@

build/model/nagare_ctrl.vvp: $(wildcard rtl/*.sv)
	mkdir -p build/model
	iverilog -g2012 -o $@ $(wildcard rtl/*.sv)

test: setup build
	$(PYTHON) -m pytest -q

# MAIN JOB
# The loop bench at one corner (runs S and T, the model's step) and run S's lock transient, all
# under build/. It stops on a failed run; the rows are judged by signoff (make signoff, or
# signoff sim $(CONFIG) loop --corner $(CORNER)).
loop: setup build
	$(PYTHON) model/pll.py loop --corner $(CORNER)
	$(PYTHON) docs/plot_lock.py build/run/loop/$(CORNER)/run_s build/lock_transient_$(CORNER).png "python3 model/pll.py loop --corner $(CORNER)"

# ONE BENCH AT ONE CORNER
# CORNER=ss make osc
model margin osc divider pump pump_dc buffer bias amp_det: setup build
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# LONG RUNS
# recorded in notes/runs.md, never in CI
loop-full: setup build
	$(SIGNOFF) sim $(CONFIG) loop_full --corner $(CORNER)

osc-table: setup
	$(PYTHON) benches/osc.py --table --corner $(CORNER)

drift: setup
	$(PYTHON) benches/osc.py --drift

# calibrated at one end of -40 to 125 C, the tank at the other with its codes held
warmup: setup
	$(PYTHON) benches/osc.py --warmup --corner $(CORNER)

# the MASH's own modulus sequence on the divider's transistors, 4.5 GHz
divider-mash: setup
	$(PYTHON) benches/divider.py --corner $(CORNER) --mash

# the jitter estimate by hand, with its phase-noise plot
noise: setup build
	$(PYTHON) model/noise.py --corner $(CORNER)

# CROSSINGS
# one bench at one crossing, never in CI: make crossings BENCH=pump CORNER=ss_cold
crossings: setup build
	$(SIGNOFF) sim signoff/crossings/pll_crossings.toml $(BENCH) -j 1 --corner $(CORNER) $(if $(filter buffer,$(BENCH)),--samples 3) --out build/signoff/cross_$(BENCH)_$(CORNER)

# SIGN-OFF
# only a last line SIGNOFF PASS is signed off
signoff: setup build
	$(SIGNOFF) run $(CONFIG)
	@cat signoff/pending

clean:
	rm -rf build
