CORNER ?= tt
CONFIG := signoff/omelock.toml
BLOCK_BENCHES := bias dco tdc tdc_far div2 div30
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: setup test cosim cosim-smoke benches model loop loop-start crossings logic signoff pending clean FORCE

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LOGIC CO-SIMULATION LIBRARY
COSIM_SOURCES := rtl/omelock_pkg.sv $(filter-out rtl/omelock_pkg.sv rtl/omelock_cosim.sv,$(sort $(wildcard rtl/omelock_*.sv)))

cosim: build/cosim/omelock_cosim.so build/bench/fref_source

# vlnggen names the library after the first source ending in .v, hence the link.
build/cosim/omelock_cosim.so: $(COSIM_SOURCES) rtl/omelock_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/omelock_cosim.sv build/cosim/omelock_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module omelock_cosim $(addprefix ../../,$(COSIM_SOURCES)) omelock_cosim.v

# The loop bench's reference source runs in Icarus, because it needs timed edges.
build/bench/fref_source: benches/fref_source.sv
	mkdir -p build/bench
	iverilog -g2012 -o $@ $<

cosim-smoke: build/cosim/omelock_cosim.so
	ngspice -b tests/cases/cosim_smoke.sp

# TESTS
# A fresh machine has no pytest or cocotb, so the tests install the requirements first.
test: setup cosim
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
benches:
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# MODEL AT EVERY CORNER
# Each corner runs in a folder of its own, so `make -j3 model` runs the three at once. A run leaves
# the parameters it fitted in its folder; they become the logic bench's inputs, and its printed
# figures are kept in build/model. signoff sim exits non-zero when a row is missed, which is no
# reason to stop here, so a corner fails only when its run left no parameters (signoff empties the
# folder before each run).
MODEL_CORNERS := tt ss ff
MODEL_RUNS := build/model/runs

model: $(addprefix model-,$(MODEL_CORNERS))

model-%:
	signoff sim $(CONFIG) model --corner $* --out $(MODEL_RUNS)/$*; \
	cp $(MODEL_RUNS)/$*/spec/model/$*/model_params.json tests/cases/model_$*.json && \
	cp $(MODEL_RUNS)/$*/spec/model/$*/command.log build/model/$*.log

loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

# LOOP BENCH STORED START
# The loop bench starts its transistor run from benches/loop_start.toml and checks it against its own
# search. After a change to the DCO, the TDC or the logic's G, a sign-off or `make loop` at each corner
# writes start.json in the run folders, and this target gathers them.
LOOP_RUNS ?= build/signoff/omelock/spec/loop

loop-start:
	$(PYTHON) -m omelock.loop_start $(LOOP_RUNS)

# CROSSINGS OUTSIDE CI
# Each block's shortest bench runs once at each crossing of the specification's ranges, in a folder
# of its own. A missed row makes signoff sim exit non-zero, which is a result to record, so every run
# goes on. A run whose log holds no figure line did not simulate, and fails the target at the end.
CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS := ss_cold ff_hot ff_slow_passives ss_fast_passives
CROSSING_BENCHES := div30 dco tdc tdc_far div2 bias
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)-$(corner).log)) \
	build/crossings/dco-ss_fast_1v26.log

crossings: $(CROSSING_LOGS)
	@status=0; for log in $(CROSSING_LOGS); do \
		grep -hE "^[a-z0-9_]+ [a-z_]+: [a-z0-9_]+=" $$log || { echo "$$log: no figures"; status=1; }; \
	done; exit $$status

# The divider's sampled row is left out, and the crossing configuration judges its nominal run.
# The DCO runs as drawn and extracted, so the extraction is made first where it is missing.
build/crossings/%.log: FORCE build/extracted/dco_merged.spice
	mkdir -p build/crossings
	signoff sim $(CROSSING_CONFIG) $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
		--samples 0 -j 1 --out build/crossings/$* > $@ 2>&1; echo "exit status $$?" >> $@

build/extracted/dco_merged.spice:
	$(MAKE) layout

FORCE:

# LOGIC
logic:
	$(PYTHON) -m omelock.logic_bench
	flow/run.sh

# LAYOUT
# The DCO core is drawn from its script and extracted where the configurations read it.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-png
layout:
	$(KLAYOUT) -r layout/dco.py
# The merged netlist is made from this extraction, so the extraction runs without it.
	signoff extract signoff/dco.toml dco -D merged=
	$(PYTHON) layout/merge.py build/extracted/dco.spice build/extracted/dco_merged.spice

layout-png: layout
	$(KLAYOUT) -r layout/png.py

# DATASHEET
# SIGNOFF_OUT is a sign-off run's output folder. Where no repository holds it, COMMIT names the run's commit.
SIGNOFF_OUT ?= build/signoff

.PHONY: datasheet
datasheet:
	$(PYTHON) -m omelock.datasheet $(SIGNOFF_OUT) $(if $(COMMIT),--commit $(COMMIT))

# SIGN-OFF
signoff: cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
