# iroprim: `make` builds every layout and netlist, runs the sizing study and
# prints the typical figures; `make test` runs the tests.  Both make the venv first.

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= 2

.PHONY: all build netlists sizes study bias-study table check-rings test signoff clean

all: build netlists sizes study bias-study check-rings table

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip==25.2
	$(PY) -m pip install --quiet -e '.[test]'
	touch $(PY)

build: $(PY)
	$(PY) -m iroprim.build --out build --jobs $(JOBS)

# The core's schematic netlist and role symbols from the committed design/sizes.json
netlists: $(PY)
	$(PY) -m iroprim.blocks.lna_core --sizes design/sizes.json --out build --scratch
	$(PY) -m iroprim.blocks.lna_bias --out build --scratch
	$(PY) -m iroprim.blocks.lna --out build --scratch

# The sizing study into build/; copy build/sizes.* to design/ to adopt
sizes: $(PY)
	$(PY) -m iroprim.sizing --out build --jobs $(JOBS)

# The core study bench at every corner on the schematic, beside the study's predictions
study: netlists
	$(PY) -m iroprim.sizing --bench design/sizes.json --out build --jobs $(JOBS)

# The ring check on the blocks' layouts (the architecture, section 6); it
# reads what `make build` wrote and builds nothing itself
check-rings: $(PY)
	$(PY) -m iroprim.checks.rings build/gds/lna_core.gds
	$(PY) -m iroprim.checks.rings build/gds/lna_bias.gds
	$(PY) -m iroprim.checks.rings build/gds/lna.gds

# The bias cell's study bench at every corner, on the schematics
bias-study: netlists
	$(PY) -m iroprim.blocks.lna_bias --study --out build --jobs $(JOBS)

# The primitives' own bench at the typical corner, on the extracted cells
table: build
	signoff sim signoff/primitives.toml devices --corner tt_27

test: $(PY)
	$(PY) -m pytest -q

signoff: build netlists sizes
	signoff run signoff/primitives.toml
	signoff run signoff/lna.toml

clean:
	rm -rf build
