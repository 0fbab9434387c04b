# elvrcclock: build and test targets. signoff (on PATH) is the project's sign-off tool.

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

comma := ,
empty :=
space := $(empty) $(empty)

CONFIGS := $(filter-out %.limits.toml %.blocks.toml,$(wildcard signoff/*.toml))

# the klayout Python module draws the core, the threshold and the bias
PYTHON_EXE ?= python3

all: cosim layout

cosim: build/cosim/elvrc_cosim.so

layout: build/layout/elvrc_core.gds build/layout/elvrc_threshold.gds build/layout/elvrc_bias.gds

build/layout/elvrc_core.gds: layout/elvrc_core.py layout/kit.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/elvrc_core.py $@

build/layout/elvrc_threshold.gds: layout/elvrc_threshold.py layout/kit.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/elvrc_threshold.py $@

build/layout/elvrc_bias.gds: layout/elvrc_bias.py layout/kit.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/elvrc_bias.py $@

# ngspice exits with 0 even when Verilator fails, so the old library is
# removed first and the new one checked for afterwards.
build/cosim/elvrc_cosim.so: rtl/elvrc_cosim.v rtl/elvrc_counter.sv
	mkdir -p build/cosim
	rm -f $@
	cd build/cosim && ngspice vlnggen ../../rtl/elvrc_cosim.v ../../rtl/elvrc_counter.sv
	test -f $@

# the layout plots of the datasheet, from the GDS
doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the oscillator at typical: prints its frequency and supply current
sim: cosim layout
	signoff sim signoff/elvrcclock.toml current --corner tt

# the tests: pytest, then signoff run on every configuration, each run to its end; signoff exits
# 1 on SIGNOFF FAIL. The crossing rows' configuration (two long trim searches) runs on two cores
# beside the others, and its log is printed once it has ended.
CROSSING_ROWS := signoff/elvrcclock_crossings.toml

test: cosim layout
	python3 -m pytest -q tests
	mkdir -p build
	status=0; \
	signoff run $(CROSSING_ROWS) -j 2 > build/elvrcclock_crossings.signoff.log 2>&1 & crossings=$$!; \
	for config in $(filter-out $(CROSSING_ROWS),$(CONFIGS)); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log || status=1; \
	done; \
	wait $$crossings || status=1; \
	cat build/elvrcclock_crossings.signoff.log; \
	for run in elvrcclock elvrcclock_crossings; do \
	  python3 -m elvrc.cputime build/signoff/$$run || status=1; \
	done; \
	exit $$status

# each block's shortest bench once at the crossings of process, supply, temperature and the
# passives, outside CI; the corners beyond the locked three are added by a configuration of
# its own outside signoff/, so that `make test` does not pick it up
CROSSING_CONFIG := crossings/elvrcclock_crossings.toml
CROSSINGS := slow_cold ff_low_hot ss_passives_low ff_passives_high
TRIM_CROSSINGS := ss_passives_low ff_passives_high

# every run keeps its own folder under build/crossings, and every result is printed, a failed
# run with the lines that say why
crossings: cosim layout
	mkdir -p build/crossings
	status=0; \
	run() { \
	  out=build/crossings/$$1.$$2; \
	  signoff sim $(CROSSING_CONFIG) $$1 --corner $$2 -j 1 --out $$out > $$out.log 2>&1 || status=1; \
	  grep -E "^($$1 $$2[ :]|row )" $$out.log || { status=1; echo "$$1 $$2: no result, see $$out.log"; tail -n 5 $$out.log; }; \
	  python3 -m elvrc.cputime $$out | tail -n +3; \
	}; \
	for corner in $(CROSSINGS); do \
	  for bench in bias_start clock; do run $$bench $$corner; done; \
	done; \
	for corner in $(TRIM_CROSSINGS); do run trim $$corner; done; \
	exit $$status

# the model bench at each corner, then the model's trim sweep from 0 to 63 and back and its
# temperature sweep in 5 C steps from the parameters that each run wrote; outside CI
SWEEP_CORNERS := tt slow_cold fast_hot

sweeps: cosim layout
	mkdir -p build/sweeps
	status=0; \
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/elvrcclock.toml model --corner $$corner -j 1 --out build/sweeps/$$corner \
	    > build/sweeps/$$corner.log 2>&1 & \
	done; \
	for corner in $(SWEEP_CORNERS); do wait -n || status=1; done; \
	grep -h "^model " build/sweeps/*.log; \
	python3 -m elvrc.sweep $(addprefix build/sweeps/,$(SWEEP_CORNERS)) || status=1; \
	exit $$status

# the datasheet's curves: collect the points from a sign-off run of the oscillator, naming the run
# (for example RUN_NAME="the CI run of commit abc1234"), then draw them
RUN ?= build/signoff/elvrcclock

curves:
	test -n "$(RUN_NAME)" || { echo "name the run: make curves RUN_NAME=..."; exit 1; }
	python3 -m elvrc.curves collect $(RUN) "$(RUN_NAME)" doc/curves.csv

plots: doc/curves.csv
	python3 -m elvrc.curves plot doc/curves.csv doc

clean:
	rm -rf build

# production trim through the test counter on transistors: two counts under the tester's
# protocol, the procedure's pick and the clock at it, at tt and the two passive crossings
# (outside CI, some 45 periods a corner)
CHAIN_CORNERS := tt ss_passives_low ff_passives_high

trim_chain: cosim layout
	mkdir -p build/trim_chain
	signoff sim $(CROSSING_CONFIG) trim_chain --corner $(subst $(space),$(comma),$(CHAIN_CORNERS)) -j 3 \
	  --out build/trim_chain > build/trim_chain.log 2>&1; status=$$?; \
	grep -E "^trim_chain " build/trim_chain.log; exit $$status

.PHONY: all cosim layout sim test crossings sweeps curves plots clean trim_chain
