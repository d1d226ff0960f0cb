PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= ac
CORNER ?= tt
WORKERS ?= $(shell nproc)

.PHONY: all build test signoff sim devices recovery yield-search plots layout-plot ci clean

all: build

# BUILD
build: build/circuits/laibex_input_cap.spice build/gds/laibex_ota.gds

build/circuits/laibex_input_cap.spice: circuits/input_cap.py
	mkdir -p build/circuits
	$(PYTHON) circuits/input_cap.py $@

build/gds/laibex_ota.gds: layout/laibex_ota.py
	mkdir -p build/gds
	$(PYTHON) layout/laibex_ota.py $@

# TESTS
test: build
	$(PYTHON) -m pytest -q -rP tests

# SIGN-OFF
signoff: build
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

sim: build
	signoff sim signoff/laibex.toml $(BENCH) --corner $(CORNER)

# Device reads by name, which hold on the schematic OTA alone
devices: build
	@status=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/laibex.toml devices --corner $$corner --schematic || status=1; \
	done; \
	exit $$status

# Settle after an electrode step and at power-up, at 0 and 70 C at every
# corner. Every corner runs before a failure is returned.
recovery: build
	@status=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/laibex.toml recovery --corner $$corner --at temp=0,70 || status=1; \
	done; \
	exit $$status

# YIELD SEARCH
yield-search: build
	$(PYTHON) sizing/search.py --workers $(WORKERS) --out sizing/record.csv

plots:
	$(PYTHON) doc/plots/make_plots.py

layout-plot: build/gds/laibex_ota.gds
	$(PYTHON) doc/plots/ota_layout.py build/gds/laibex_ota.gds doc/plots/ota_layout.png

ci: build test signoff

clean:
	rm -rf build
