BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV ?= build/venv
PYTHON = $(VENV)/bin/python
SPEC ?= specs/ibias_5u.toml
PATTERN ?= abba
DUMMIES ?= 2
GRID ?=
WORKERS ?=

.PHONY: all venv size tables tile predict signoff compare crossings test study startup-study clean

all: signoff

# ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

SOURCES = $(wildcard src/simbiasarray/*.py)
SIZING = build/ref/sizing.json
LAYOUT = build/ref/ref_core.gds

# DESIGN STEPS
size: $(SIZING)

# The stamp holds the spec's path and text and is rewritten only when either changes, so that
# sizing with another SPEC makes the next plain make size the default again.
SPEC_STAMP = build/ref/spec.stamp

$(SPEC_STAMP): $(SPEC) FORCE
	@mkdir -p $(@D)
	@{ echo '$(SPEC)'; cat '$(SPEC)'; } > $@.next
	@if cmp -s $@.next $@; then rm $@.next; else mv $@.next $@; fi

FORCE:

$(SIZING): $(SPEC_STAMP) $(SOURCES) $(VENV)/installed
	$(PYTHON) -m simbiasarray size ref $(SPEC)

tables: venv
	$(PYTHON) -m simbiasarray.tables $(if $(GRID),--grid $(GRID)) --out build/tables $(if $(WORKERS),--workers $(WORKERS))

tile: $(LAYOUT)

$(LAYOUT): $(SIZING) magic/leaves.tcl
	$(PYTHON) -m simbiasarray tile ref --pattern $(PATTERN) --dummies $(DUMMIES)

signoff: tile
	signoff run signoff/ref.toml

# CHECKS
compare: tile
	$(PYTHON) -m simbiasarray.compare --build build/ref

predict: tile
	$(PYTHON) -m simbiasarray.predict --build build

crossings: tile
	$(PYTHON) -m simbiasarray.crossings $(if $(WORKERS),--workers $(WORKERS))

test: venv
	$(PYTHON) -m pytest tests -q
	$(MAKE) compare

# STUDIES
study: venv
	PYTHONPATH=src $(PYTHON) studies/tempco_study.py

startup-study: size
	PYTHONPATH=src $(PYTHON) studies/startup_removed.py

clean:
	rm -rf build/ref build/leaves build/signoff build/study build/predict build/tables
