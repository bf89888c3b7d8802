CONFIG := signoff/liemdll.toml
CORNER ?= tt
PYTHON ?= python3
SIGNOFF_JOBS ?= 24
# simulator behind d_cosim in the loop benches, verilator or icarus
LOGIC_SIMULATOR ?= verilator
export LOGIC_SIMULATOR
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all test build rtl unit signoff pending loop loop-full tuning prescaler divider mismatch standby model behavioural plots clean \
	model-parameters model-lock logic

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

# the main job: closed loop at one corner, a transistor run in lock and a settling run on the model
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole loop on transistors, 55 to 100 CPU minutes a corner, outside CI
loop-full:
	LOOP_FORM=full signoff sim $(CONFIG) loop --corner $(CORNER)

tuning prescaler divider mismatch standby model:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

behavioural:
	$(PYTHON) -m benches.loop_behavioural

# Block figures of the model at each corner: the wake count (standby bench, signoff sim on commit 6ef97f1 with the
# nbias keeper, doc/notes/standby-keeper.md), the select margin (divider bench) of the README's results, the detector's offset at the 5.0 GHz end, its clock to early and the tt aperture (mismatch
# bench, doc/notes/detector-bench-present-ring.md), and the filter's bypassed time constant (model/filter_step.py).
MODEL_FIGURES_tt := --wake-cycles 6 --select-margin-ps 37.7 --detector-offset-ps -3.45 --detector-delay-ps 29.94 \
	--detector-aperture-ps 0.000244 --bypass-ns 1.953
MODEL_FIGURES_ss := --wake-cycles 10 --select-margin-ps 29.9 --detector-offset-ps -8.96 --detector-delay-ps 41.69 \
	--detector-aperture-ps 0.000244 --bypass-ns 3.840
MODEL_FIGURES_ff := --wake-cycles 5 --select-margin-ps 47.4 --detector-offset-ps 0.36 --detector-delay-ps 22.25 \
	--detector-aperture-ps 0.000244 --bypass-ns 1.015
MODEL_SOURCE := tuning table of signoff sim on the circuits of 4e64a0e; wake count of the standby bench on 6ef97f1; other block figures as the Makefile lists them

model/%/liemdll_parameters.svh: tests/cases/tuning_%.csv model/parameters.py
	$(PYTHON) -m model.parameters $< $@ --corner $* $(MODEL_FIGURES_$*) --source "$(MODEL_SOURCE)"

model-parameters: model/tt/liemdll_parameters.svh model/ss/liemdll_parameters.svh model/ff/liemdll_parameters.svh

# the whole logic closed around the model at each corner, and the reset test
logic:
	$(PYTHON) -m benches.logic

# the logic closed around the model from OVERRIDE, started 2 codes fast with a 40 ps reference step
model-lock:
	$(PYTHON) -m model.lock --corner $(CORNER)

plots:
	for corner in tt ss ff; do table=build/signoff/liemdll/spec/tuning/$$corner/tuning.csv; \
		if [ -f $$table ]; then $(PYTHON) -m benches.plot_tuning $$table doc/plots/tuning_$$corner.png; fi; done
	for corner in tt ss ff; do folder=build/signoff/liemdll/spec/loop/$$corner; \
		if [ -f $$folder/settling_cycles.csv ]; then $(PYTHON) -m benches.plot_loop $$folder doc/plots/lock_$$corner.png $$corner; fi; done

signoff:
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every bench and corner starts at once, since the runs would otherwise start in the order of the limits
# file's rows and the loop at ff, the longest, would start last.
test: unit
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
