# iroprim: `make` builds every layout and netlist and prints the typical
# figures; `make test` runs the tests.  Both make the venv first.

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= 2

.PHONY: all build table test signoff clean

all: build table

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip==25.2
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

build: $(PY)
	$(PY) -m iroprim.build --out build --jobs $(JOBS)

# The primitives' own bench at the typical corner, on the extracted cells
table: build
	signoff sim signoff/primitives.toml devices --corner tt_27

test: $(PY)
	$(PY) -m pytest -q

signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/lna.toml

clean:
	rm -rf build
