PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
CONFIG := signoff/laupel.toml
CORNER ?= tt

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup loop ring bench tables test unit signoff pending clean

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

unit: setup
	$(VPY) -m pytest -q tests

signoff: setup
	signoff lock
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending (open items) ----"
	@cat signoff/pending

# What CI runs
test: setup
	$(VPY) -m pytest -q tests
	signoff lock
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build $(VENV)
