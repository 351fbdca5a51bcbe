BASE_PYTHON ?= $(or $(PYTHON_EXE),python3)
VENV ?= build/venv
PYTHON = $(VENV)/bin/python
SPEC ?= specs/ibias_5u.toml
PATTERN ?= abba
DUMMIES ?= 2
GRID ?=
WORKERS ?=

.PHONY: all venv size tables tile predict signoff compare test study startup-study clean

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

$(SIZING): $(SPEC) $(SOURCES) $(VENV)/installed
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
