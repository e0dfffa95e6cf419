SHELL := /bin/bash
PYTHON ?= python3
GMID = $(PYTHON) -m gmid.cli
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CORNERS = tt ss_hot ff_cold
TABLES = $(foreach device,sg13_lv_nmos sg13_lv_pmos,$(foreach corner,$(CORNERS),build/tables/$(device)_$(corner).npz)) \
	$(foreach corner,$(CORNERS),build/tables/narrow/sg13_lv_nmos_$(corner).npz)
GENERATED = build/generated

.PHONY: all install tables generated views netlist layout update check test signoff clean plots extracted \
	accuracy-study twotone-study cost-model

all: install tables generated views plots

# The project builds with the setuptools that it names, not in an isolated environment, so that
# pip fetches nothing else.
install:
	$(PYTHON) -m pip install --quiet "setuptools>=70.1" numpy scipy pytest pytest-xdist matplotlib
	$(PYTHON) -m pip install --quiet --no-build-isolation --no-deps --editable .

# TABLES
tables: $(TABLES)

$(TABLES) &: gmid/sweep.py gmid/kit.py gmid/table.py
	$(GMID) tables --quiet

# SIZES, NETLIST AND BENCHES FROM THE SPEC
generated: $(TABLES)
	$(GMID) size specs/mixer.toml --out $(GENERATED)/design
	$(GMID) netlist $(GENERATED)/design/mixer.json --out $(GENERATED)/cells
	$(GMID) bench $(GENERATED)/design/mixer.json --out $(GENERATED)/benches/mixer
	$(GMID) spec-format --out $(GENERATED)/doc

update: generated
	cp $(GENERATED)/design/mixer.json design/mixer.json
	cp $(GENERATED)/cells/mixer_core.spice cells/mixer_core.spice
	cp $(GENERATED)/benches/mixer/*.sp benches/mixer/
	cp $(GENERATED)/doc/spec_format.md doc/spec_format.md
	$(MAKE) --no-print-directory layout

# GM/ID CHARTS
plots: $(TABLES)
	$(GMID) plot

# VIEWS FROM THE COMMITTED SIZES
views: netlist layout

netlist:
	$(GMID) netlist design/mixer.json --out cells

layout:
	mkdir -p build/gds
	rm -f build/gds/mixer_core.gds
	klayout -zz -r layout/mixer_core.py -rd design=design/mixer.json -rd out=build/gds/mixer_core.gds

# STUDIES ON THE EXTRACTED CORE
# Each takes one to two hours of CPU, so none is part of the build or of CI.
EXTRACTED = build/extracted/mixer_core.spice

extracted: layout
	signoff extract signoff/mixer.toml mixer_core --out build/extracted

accuracy-study: extracted
	$(PYTHON) -m gmid.budget accuracy --netlist $(EXTRACTED)

twotone-study: extracted
	$(PYTHON) -m gmid.budget twotone --netlist $(EXTRACTED)

cost-model: extracted
	$(PYTHON) -m gmid.budget model --extracted $(EXTRACTED)

# CHECKS
check: test signoff

# Eight xdist workers share the cores, so that each runs one ngspice run at a time on eight cores. Tests
# that share bench runs form one xdist group, and the groups keep the order of the collection, which
# puts the longest runs first.
test:
	$(PYTHON) -m pytest -q -n 8 --dist loadgroup --no-loadscope-reorder tests

signoff:
	mkdir -p build
	set -o pipefail; signoff run signoff/mixer.toml 2>&1 | tee build/signoff-mixer.txt

clean:
	rm -rf build
