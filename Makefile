CORNER ?= tt
CONFIG := signoff/omelock.toml
BLOCK_BENCHES := bias dco tdc tdc_far div2 div30
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: setup test cosim cosim-smoke benches loop logic signoff pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# LOGIC CO-SIMULATION LIBRARY
COSIM_SOURCES := rtl/omelock_pkg.sv $(filter-out rtl/omelock_pkg.sv rtl/omelock_cosim.sv,$(sort $(wildcard rtl/omelock_*.sv)))

cosim: build/cosim/omelock_cosim.so

# vlnggen names the library after the first source ending in .v, hence the link.
build/cosim/omelock_cosim.so: $(COSIM_SOURCES) rtl/omelock_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/omelock_cosim.sv build/cosim/omelock_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module omelock_cosim $(addprefix ../../,$(COSIM_SOURCES)) omelock_cosim.v

cosim-smoke: build/cosim/omelock_cosim.so
	ngspice -b tests/cases/cosim_smoke.sp

# TESTS
# A fresh machine has no pytest or cocotb, so the tests install the requirements first.
test: setup cosim
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
benches:
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

loop: cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

# LOGIC
logic:
	$(PYTHON) -m omelock.logic_bench

# SIGN-OFF
signoff: cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
