# OR neuron views from source, and the tests with sign-off.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES := designs/or_neuron/sizes.toml
CELLS := or_branch or_refbank
VENV := .venv
SWATHSIZER := $(VENV)/bin/swathsizer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES := layout/rows.tcl layout/toml.tcl layout/draw.tcl

.PHONY: all netlists layouts size test characterise clean
.DELETE_ON_ERROR:

all: netlists layouts
netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# PYTHON ENVIRONMENT
$(SWATHSIZER): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# NETLISTS
$(NETLISTS) &: $(SIZES) $(wildcard swathsizer/*.py swathsizer/templates/*.j2) $(SWATHSIZER)
	$(SWATHSIZER) netlist $(SIZES) --out build/netlist

# LAYOUTS
build/gds/%.gds: $(SIZES) layout/%.tcl $(LAYOUT_SOURCES) build/netlist/%.spice
	@mkdir -p build/log
	CELL=$* SIZES=$(SIZES) OUT=$(CURDIR)/build magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/draw.tcl > build/log/$*.layout.log 2>&1 || (tail -5 build/log/$*.layout.log; exit 1)
	test -s $@

# SIZING
# The sizes and the report are committed, so the build reads them and only this target writes them.
size: $(SWATHSIZER)
	$(SWATHSIZER) size requirements/or_neuron.toml --out $(SIZES) --report doc/sizing.md

# CHARACTERISATION
# The full sweeps and mismatch runs, outside CI. The plot needs matplotlib, which only this target installs.
PLOT_STAMP := $(VENV)/.plot

$(PLOT_STAMP): pyproject.toml $(SWATHSIZER)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	touch $@

characterise: $(SWATHSIZER) $(PLOT_STAMP)
	$(SWATHSIZER) characterise
	$(SWATHSIZER) pelgrom
	$(SWATHSIZER) report --plot doc/characterisation.png

# TESTS
test: all
	$(VENV)/bin/pytest -q tests
	signoff run signoff/or_neuron.toml

clean:
	rm -rf build
