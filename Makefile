# Omwell: `make` builds the library, `make test` runs every check.
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
# klayout-pex wants Python 3.12; it lives in a venv of its own
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) $(shell command -v python3.12))
PEX_VENV := .venv-pex
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
# Repeatable runs: Python's hash seed fixed for the suite and every tool it starts (the
# flow's random seed, OR_SEED, is fixed in flow/designs/omw_demo/config.mk)
export PYTHONHASHSEED := 0

# `make` after `make` builds nothing: build/.built is newer than every cell source and every
# module the build imports (tests/unit/test_make.py keeps this list whole), and the build
# rewrites only files whose bytes change, so the extraction cache keyed on a GDS's age holds
BUILT     := build/.built
GENERATOR := $(addprefix omwell/,__init__.py bounds.py build.py canvas.py cdl.py checks.py converter.py \
               function.py layout.py lef.py report.py route.py tool.py verilog.py)
# `make benchmark CORES=2`: each stage of the suite timed on that many cores (STAGES=build,unit picks some)
CORES   ?= 2

.PHONY: all build venv pex-venv extract lib datasheet plots proof block test unit benchmark release clean

all: build

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

pex-venv: $(PEX_VENV)/.installed
$(PEX_VENV)/.installed: requirements-pex.txt
	$(PYTHON312) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/python -m pip install --quiet -r requirements-pex.txt
	touch $@

build: $(BUILT)
$(BUILT): $(VENV)/.installed $(wildcard cells cells/* cells/*/*) $(GENERATOR)
	$(PY) -m omwell.build --jobs $(JOBS)
	$(PY) -m omwell.report
	$(PY) -m omwell.verilog
	touch $@

extract: build pex-venv
	$(PY) -m omwell.extract

# Liberty (lib/) and the datasheets (docs/cells/) from them; prints the characterization time
lib: build pex-venv
	$(PY) -m omwell.liberty --jobs $(JOBS)
	$(PY) -m omwell.datasheet

datasheet: venv
	$(PY) -m omwell.datasheet

# delay-versus-load plots of every cell into build/plots/ (SVG)
plots: venv
	$(PY) -m omwell.datasheet --plots build/plots

proof: build pex-venv
	$(PY) -m omwell.proof

# the OpenROAD block (flow/): place and route, kit DRC/LVS, STA, docs/block.md
block: build
	$(PY) -m omwell.block

unit: venv
	$(PY) -m pytest -q tests/unit

test: build pex-venv
	$(PY) -m pytest -q -n $(JOBS) --dist loadgroup tests

benchmark: build pex-venv
	$(PY) -m omwell.benchmark --cores $(CORES) $(if $(STAGES),--stages "$(STAGES)")

# a release only with an empty docs/unmet.md (python -m omwell.unmet release lists what holds it)
release:
	$(PYTHON) -m omwell.unmet release
	@test -n "$(VERSION)" || { echo "make release VERSION=x.y: no version given"; exit 1; }
	git tag -a v$(VERSION) -m "Omwell $(VERSION)"

clean:
	rm -rf build
