# iroprim: `make` builds every layout and netlist, runs the sizing study and
# prints the typical figures; `make test` runs the tests.  Both make the venv first.

# The distribution's own Python, by its path, so that a PATH which finds
# another interpreter first can't change the venv.  CACE imports tkinter on
# start, which Debian installs with python3-tk for this interpreter only.
PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
READY := $(VENV)/ready
JOBS ?= 2
comma := ,
space := $(subst ,, )

.PHONY: low-supply all build lef netlists sizes sizes-at-wells parasitics model-bench levers study bias-study table check-rings mismatch test signoff cace cace-typical crossings sim mc mc-corners veriloga datasheet pictures floorplan clean

all: build lef netlists sizes parasitics study bias-study check-rings table

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip==25.2
	$(PY) -m pip install --quiet -e '.[test,cace]'
	touch $(PY)

# Everything that CACE's command imports on start, tkinter among it
$(READY): $(PY)
	@$(PY) -c 'import tkinter, cace.__main__' || { \
	    echo "make: $(PY) can't import what CACE imports (tkinter comes with python3-tk for $(PYTHON))" >&2; exit 1; }
	touch $(READY)

build: $(READY)
	$(PY) -m iroprim.build --out build --jobs $(JOBS)

# The block's LEF abstract, by Magic from the GDS just built, into
# build/lef; copy it to lef/ to adopt (sign-off holds the two equal)
lef: build
	$(PY) -m iroprim.views.lef --out build lna

# The core's schematic netlist and role symbols from the committed design/sizes.json
netlists: $(READY)
	$(PY) -m iroprim.blocks.lna_core --sizes design/sizes.json --out build --scratch
	$(PY) -m iroprim.blocks.lna_bias --out build --scratch
	$(PY) -m iroprim.blocks.lna --out build --scratch

# A PNG of each block's committed schematic into docs/, exported by xschem
# (its SVG, rasterised by ImageMagick; iroprim.blocks.pictures)
pictures: $(READY)
	$(PY) -m iroprim.blocks.pictures --out docs

# The block's floorplan from the GDS just built: docs/floorplan_lna.png and
# the area by kind in docs/floorplan.md (iroprim.views.floorplan)
floorplan: build
	$(PY) -m iroprim.views.floorplan --gds build/gds/lna.gds --out docs

# The sizing study into build/; copy build/sizes.* to design/ to adopt.  It
# takes each corner's wells from the bias study of the adopted block
sizes: bias-study
	$(PY) -m iroprim.studies.sizing --out build --jobs $(JOBS) --wells build/bias_study.json

# The search at the generators' wells as well, into build/sizes_at_wells/:
# what the study would choose once the search leaves 0.4 V.  Outside CI
sizes-at-wells: bias-study
	$(PY) -m iroprim.studies.sizing --out build/sizes_at_wells --cache build/devices --jobs $(JOBS) \
	    --wells build/bias_study.json --search-at-wells

# The layout's capacitance model into build/parasitics.json, calibrated on
# sign-off's extraction of the block as built; copy it to design/ to adopt
# (sign-off holds the two equal)
parasitics: build
	signoff extract signoff/lna.toml lna --to build/parasitics/signoff
	$(PY) -m iroprim.studies.parasitics calibrate --extraction build/parasitics/signoff/lna.spice \
	    --out build --jobs $(JOBS)

# The rf bench at sf 85, ff 85 and fs 85 C on the schematic, on the schematic
# with the model and on the extraction (build/parasitics_bench.md)
model-bench: build
	signoff extract signoff/lna.toml lna --to build/parasitics/signoff
	$(PY) -m iroprim.studies.parasitics bench --extraction build/parasitics/signoff/lna.spice \
	    --out build --jobs $(JOBS)

# Each lever of the core priced on the schematic with the model (build/levers.md)
levers: $(READY)
	$(PY) -m iroprim.studies.levers --out build --jobs $(JOBS)

# The core study bench at every corner on the schematic, beside the study's predictions
study: netlists
	$(PY) -m iroprim.studies.sizing --bench design/sizes.json --out build --jobs $(JOBS)

# The ring check on the blocks' layouts (the architecture, section 6); it
# reads what `make build` wrote and builds nothing itself
check-rings: $(READY)
	$(PY) -m iroprim.checks.rings build/gds/lna_core.gds
	$(PY) -m iroprim.checks.rings build/gds/lna_bias.gds
	$(PY) -m iroprim.checks.rings build/gds/lna.gds

# The bias cell's study bench at every corner, on the schematics
bias-study: netlists
	$(PY) -m iroprim.blocks.lna_bias --study --out build --jobs $(JOBS)

# Where the spread under mismatch comes from: each device group's share of
# the supply current's and the gain's variance at tt 27 C on the schematic
# (python -m iroprim.studies.mismatch), held against sign-off's own Monte Carlo on
# the schematic at the same corner, the second estimate
MISMATCH_SAMPLES := 100
mismatch: netlists
	signoff sim signoff/lna.toml rf --corner tt_27 --schematic --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/mc
	$(PY) -m iroprim.studies.mismatch --jobs $(JOBS) --out build/mismatch \
	    --values build/mismatch/mc/spec/values.csv --samples $(MISMATCH_SAMPLES)

# The primitives' own bench at the typical corner, on the extracted cells
table: build
	signoff sim signoff/primitives.toml devices --corner tt_27

test: $(READY)
	$(PY) -m pytest -q

signoff: build lef netlists sizes
	signoff run signoff/primitives.toml
	git describe --always --dirty > build/signoff-lna-tree.txt
	signoff run signoff/lna.toml

# docs/datasheet.md from the last `make signoff`, docs/mc.md and the CACE report
datasheet: $(READY)
	$(PY) -m iroprim.views.datasheet --run build/signoff/lna --tree build/signoff-lna-tree.txt --out docs

# CACE runs one parameter at a time (CACE_FLAGS).  Its threads swap
# sys.stdout around each user script without a lock, so two parameters that
# finish together can leave stdout on a dead redirect, and its logger then
# recurses into itself and never returns (seen with Python 3.13).
CACE_FLAGS := --source rcx --jobs $(JOBS) --max-runs 1 --parallel-parameters 1 --no-progress-bar

# The CACE datasheet cace/lna.yaml at every corner on sign-off's extraction of
# lna, into build/cace and cace/reports/lna.md.  The report is written even
# when CACE fails, and either failing fails the target.
cace: export PDK_ROOT ?= /opt/pdk
cace: export PDK ?= sky130A
cace: build
	$(PY) -m pip install --quiet -e '.[cace]'
	signoff sim signoff/lna.toml rf ac wake iip3 --corner tt_27 --samples 0 -j $(JOBS) --out build/cace/signoff
	$(PY) cace/characterise.py prepare
	$(VENV)/bin/cace cace/lna.yaml $(CACE_FLAGS); \
	status=$$?; $(PY) cace/characterise.py report --command 'make cace JOBS=$(JOBS)' && exit $$status

# The typical datasheet cace/lna_typical.yaml on the extraction and figures
# of a sign-off run (SIGNOFF_RUN, by default `make signoff`'s), its report
# into build/cace/lna_typical.md; a figure that leaves sign-off's by more
# than the printed precision fails, as CI runs it
SIGNOFF_RUN ?= build/signoff/lna
cace-typical: export PDK_ROOT ?= /opt/pdk
cace-typical: export PDK ?= sky130A
cace-typical: $(READY)
	$(PY) cace/characterise.py prepare --extracted $(SIGNOFF_RUN)/netlists/lna.spice
	$(VENV)/bin/cace cace/lna_typical.yaml $(CACE_FLAGS); \
	status=$$?; $(PY) cace/characterise.py report --typical --signoff $(SIGNOFF_RUN)/spec/values.csv \
	    --command 'make cace-typical JOBS=$(JOBS)' && exit $$status

# The rf and wake benches once at each crossing of signoff/crossings.toml,
# and the wake bench with short sleeps of 2 to 60 ns at the one-shot's
# shortest and longest corners, on the extraction; the table into
# docs/crossings_table.md.  Outside CI
CROSSING_CORNERS := ss_lowrc_m20,ff_highrc_85_lowvdd,sf_lowrc_m20,sf_lowrc_85,tt_highrc_m20,ff_highrc_m20,fs_highrc_m20,fs_highrc_85,tt_27_lowvdd,tt_27_highvdd
SLEEP_CORNERS := ff_85,ss_m20
SLEEPS_NS := 2,3,5,10,20,30,60
# signoff sim exits non-zero where a row is missed, which is what the table
# is for; a run that gave no figure fails iroprim.studies.crossings instead
crossings: build
	-signoff sim signoff/crossings.toml rf wake --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings/runs
	-signoff sim signoff/lna.toml wake --corner $(SLEEP_CORNERS) --samples 0 --at short_sleep_ns=$(SLEEPS_NS) -j $(JOBS) --out build/crossings/sleeps
	$(PY) -m iroprim.studies.crossings --runs build/crossings/runs --sleeps build/crossings/sleeps --out docs/crossings_table.md

# Every binding row at vdd 1.14 V at the 15 corners on the extraction, no
# mismatch (the architecture's section 1.5): the rf, wake, ac and loop
# benches by signoff sim, which exits non-zero where a row is missed.  CI
# runs it, since the rows were met at 1.14 V on 1cf3a95 (Bias cell, section
# Mismatch, Margins, second attempt).  It runs on the GDS that `make build`
# wrote last and builds nothing again: in CI it comes after sign-off and
# before make cace-typical, which refuses an extraction older than the GDS
LOW_SUPPLY_BENCHES := rf wake ac loop
low-supply: $(READY)
	signoff sim signoff/lna.toml $(LOW_SUPPLY_BENCHES) --corner $(subst $(space),$(comma),$(MC_CORNERS)) \
	    --at vdd=1.14 --samples 0 -j $(JOBS) --out build/low_supply

# One bench in plain ngspice at one corner, on the schematic or on NETLIST
BENCH ?= rf
CORNER ?= tt_27
NETLIST ?= netlist/lna.spice
sim: $(READY)
	$(PY) -m iroprim.sim.plain $(BENCH) $(CORNER) --netlist $(NETLIST)

# Mismatch at tt 27 C on the extracted block: the rf and wake benches by
# sign-off's sim with its fixed seeds, then histograms and yields into docs/.
# MC_TT_BENCHES=rf runs the rf bench alone (its rows only)
MC_SAMPLES := 500
MC_TT_BENCHES ?= rf wake
mc: build
	git describe --always --dirty > build/mc_tree.txt
	signoff sim signoff/lna.toml $(MC_TT_BENCHES) --corner tt_27 --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc; \
	status=$$?; $(PY) -m iroprim.studies.mc build/mc/spec/values.csv --samples $(MC_SAMPLES) \
	    --benches $(MC_TT_BENCHES) --tree build/mc_tree.txt --out docs && exit $$status

# Mismatch at each of the 15 corners on the extracted block, 30 samples a
# corner, by sign-off's sim with its fixed seeds: the design targets of
# the architecture, section 1.5 (every binding row met by 30 samples at each
# corner).  Not run by CI, which would pass its hour.  MC_BENCHES=rf runs
# the rf bench alone; each corner's rows are in build/mc_corners/<corner>.txt
MC_CORNER_SAMPLES := 30
MC_CORNERS := tt_27 tt_m20 tt_85 ss_27 ss_m20 ss_85 ff_27 ff_m20 ff_85 sf_27 sf_m20 sf_85 fs_27 fs_m20 fs_85
MC_BENCHES ?= rf wake
mc-corners: build
	mkdir -p build/mc_corners
	status=0; for corner in $(MC_CORNERS); do \
	    signoff sim signoff/lna.toml $(MC_BENCHES) --corner $$corner --samples $(MC_CORNER_SAMPLES) \
	        -j $(JOBS) --out build/mc_corners/$$corner > build/mc_corners/$$corner.txt || status=1; \
	    grep '^row' build/mc_corners/$$corner.txt; \
	done; exit $$status

# The Verilog-A model of lna, compiled for ngspice (pre_osdi build/veriloga/lna.osdi)
veriloga:
	mkdir -p build/veriloga
	openvaf veriloga/lna.va -o build/veriloga/lna.osdi

clean:
	rm -rf build
