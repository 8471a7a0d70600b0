PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIG := signoff/laupel.toml
CORNER ?= tt

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup loop ring tables plots test unit signoff crossings pending clean

$(VPY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $(VPY)

setup: $(VPY)

# Whole transistor loop at one corner
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

ring: setup
	signoff sim $(CONFIG) ring --corner $(CORNER)

tables: setup
	$(VPY) sizing/tables.py

# Plots for the docs, from runs kept in build/sim_tt and build/sim_ring_*
plots: setup
	$(VPY) -m pip install --quiet matplotlib==3.11.2
	signoff sim $(CONFIG) loop --corner tt --out build/sim_tt
	for corner in tt slow fast; do signoff sim $(CONFIG) ring --corner $$corner --out build/sim_ring_$$corner; done
	signoff sim $(CONFIG) model --corner slow --out build/sim_model_slow
	$(VPY) tools/plot_noise.py --run build/sim_model_slow/spec/model/slow/noise
	$(VPY) tools/plots.py --loop build/sim_tt --corner tt \
	    --ring tt=build/sim_ring_tt/spec/ring/tt/bands.csv slow=build/sim_ring_slow/spec/ring/slow/bands.csv \
	    fast=build/sim_ring_fast/spec/ring/fast/bands.csv

unit: setup
	$(VPY) -m pytest -q tests

signoff: setup
	signoff lock
	signoff run $(CONFIG)

# Crossings of the specification's ranges, outside CI; figures go in doc/crossings.rst
crossings: setup
	signoff run crossings/crossings.toml

# Mux reset moved over a whole period of the selected clock, outside CI; figures go in doc/blocks.rst
.PHONY: mux_sweep
mux_sweep: setup
	$(VPY) benches/gfmux_sweep.py --out build/gfmux_sweep

pending:
	@echo "---- signoff/pending (open items) ----"
	@cat signoff/pending

# What CI runs. pytest runs beside sign-off, because its gfmux deck alone takes minutes.
test: setup
	signoff lock
	mkdir -p build
	$(VPY) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG); verdict=$$?; \
	wait $$tests; passed=$$?; \
	cat build/pytest.log; \
	test $$verdict -eq 0 && test $$passed -eq 0
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build $(VENV)
