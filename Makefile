# Omwell: `make` builds the library, `make test` runs every check.
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all build venv test unit clean

all: build

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

build: venv
	$(PY) -m omwell.build --jobs $(JOBS)
	$(PY) -m omwell.report
	$(PY) -m omwell.verilog

unit: venv
	$(PY) -m pytest -q tests/unit

test: build
	$(PY) -m pytest -q -n $(JOBS) tests

clean:
	rm -rf build
