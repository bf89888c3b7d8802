CONFIG := signoff/liemdll.toml
CORNER ?= tt
PYTHON ?= python3
SIGNOFF_JOBS ?= 24
# simulator behind d_cosim in the loop benches, verilator or icarus
LOGIC_SIMULATOR ?= verilator
export LOGIC_SIMULATOR
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all test build rtl unit signoff pending loop loop-full tuning prescaler divider mismatch standby model behavioural plots clean \
	model-include model-includes model-lock logic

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

# The model's corner includes and tuning tables are copied from model bench runs, which measure the blocks and write
# both into their run folders; MODEL_RUNS holds a folder per corner, as signoff leaves it, and MODEL_RUN one corner's.
MODEL_RUNS ?= build/signoff/liemdll/spec/model
MODEL_RUN ?= $(MODEL_RUNS)/$(CORNER)

model-include:
	grep -q "^// model bench at $(CORNER), " $(MODEL_RUN)/liemdll_parameters.svh
	grep -q "^corner,band,code,temperature_c,frequency_ghz" $(MODEL_RUN)/tuning.csv
	cp $(MODEL_RUN)/liemdll_parameters.svh $(MODEL_RUN)/tuning.csv model/$(CORNER)/

model-includes:
	for corner in tt ss ff; do $(MAKE) --no-print-directory model-include CORNER=$$corner \
		MODEL_RUN=$(MODEL_RUNS)/$$corner || exit 1; done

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
