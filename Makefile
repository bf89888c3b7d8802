CONFIG := signoff/liemdll.toml
CORNER ?= tt
PYTHON ?= python3
# simulator behind d_cosim in the loop benches, verilator or icarus
LOGIC_SIMULATOR ?= verilator
export LOGIC_SIMULATOR
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all test build rtl unit signoff pending loop loop-full tuning prescaler divider mismatch standby behavioural plots clean

all: build

# build from source
build: rtl

rtl: build/rtl/liemdll_ctrl.vvp

build/rtl/liemdll_ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module liemdll_ctrl $(RTL)
	iverilog -g2012 -o $@ -s liemdll_ctrl $(RTL)

# unit tests of measurements and logic
unit: build
	$(PYTHON) -m pytest -q tests

# the main job: closed loop at one corner, a settling run on the model and ten cycles on transistors
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole loop on transistors, 55 to 100 CPU minutes a corner, outside CI
loop-full:
	LOOP_FORM=full signoff sim $(CONFIG) loop --corner $(CORNER)

tuning prescaler divider mismatch standby:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

behavioural:
	$(PYTHON) -m benches.loop_behavioural

plots:
	for corner in tt ss ff; do table=build/signoff/liemdll/spec/tuning/$$corner/tuning.csv; \
		if [ -f $$table ]; then $(PYTHON) -m benches.plot_tuning $$table doc/plots/tuning_$$corner.png; fi; done
	for corner in tt ss ff; do folder=build/signoff/liemdll/spec/loop/$$corner; \
		if [ -f $$folder/settling_cycles.csv ]; then $(PYTHON) -m benches.plot_loop $$folder doc/plots/lock_$$corner.png $$corner; fi; done

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
