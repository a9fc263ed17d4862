# OR neuron views from source, and the tests with sign-off.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
REQUIREMENTS := requirements/or_neuron.toml
SIZING := build/sizing
SIZES := $(SIZING)/sizes.toml
FRONTIER := $(SIZING)/frontier.json
SIZING_OUT := $(SIZES) $(SIZING)/sizing.md $(SIZING)/sizing_frontier.svg
CELLS := or_branch or_refbank
BENCHES := static montecarlo powerdown
DECKS := $(BENCHES:%=build/xschem/benches/or_neuron/%.spice)
VENV := .venv
SWATHSIZER := $(VENV)/bin/swathsizer
# The tool runs from this folder's source, not through the editable install's path to the folder it was
# installed from, so that a copy of the project (a planted fault's) runs its own source.
TOOL := $(VENV)/bin/python -m swathsizer.command
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/or_neuron.spice
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES := layout/rows.tcl layout/toml.tcl layout/draw.tcl

.PHONY: all sizing netlists layouts decks size test characterise constraints clean
.DELETE_ON_ERROR:

all: sizing netlists layouts decks
sizing: $(SIZING_OUT)
netlists: $(NETLISTS)
layouts: $(LAYOUTS)
decks: $(DECKS)

# PYTHON ENVIRONMENT
# The releases are pinned in constraints.txt, since signoff holds the committed sizing report to a
# rebuilt one and a new release of the solver libraries can move a figure of it by a step of its grid.
$(SWATHSIZER): pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# Rewrites the pins from a fresh environment of the newest releases
constraints:
	rm -rf build/freeze
	python3 -m venv build/freeze
	build/freeze/bin/pip install --quiet --disable-pip-version-check -e '.[test,plot]'
	(echo '# written by make constraints, the releases of a fresh environment'; \
		build/freeze/bin/pip freeze --exclude-editable) > constraints.txt

# NETLISTS
$(NETLISTS) &: $(SIZES) $(wildcard swathsizer/*.py swathsizer/templates/*.j2) $(SWATHSIZER)
	$(TOOL) netlist $(SIZES) --out build/netlist

# LAYOUTS
build/gds/%.gds: $(SIZES) layout/%.tcl $(LAYOUT_SOURCES) build/netlist/%.spice
	@mkdir -p build/log
	CELL=$* SIZES=$(SIZES) OUT=$(CURDIR)/build magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/draw.tcl > build/log/$*.layout.log 2>&1 || (tail -5 build/log/$*.layout.log; exit 1)
	test -s $@

# SCHEMATICS
# The cell views are committed, so the build reads them and only this target writes them.
# Any schematic netlists with `make build/xschem/PATH.spice` from PATH.sch, a cell as its .subckt
# and a bench as a deck. Every xschem run gets a HOME with a .xschem folder, without which some
# runs exit 1 with no netlist, and keeps its undo in memory, since runs that start in the same
# second can otherwise fail or cut a hierarchical netlist short.
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem/home
XSCHEM_CELLS := designs/or_neuron
XSCHEM_TOP :=
.PHONY: schematics

# Every cell the netlist command writes, which may be more than CELLS, the neuron's netlist in one
# file, and the benches drawn from their templates
schematics: $(SWATHSIZER) $(SIZES)
	netlists=$$($(TOOL) netlist $(SIZES) --out build/netlist --combined designs/or_neuron/or_neuron.spice | grep -v '^designs/') && \
		$(TOOL) schematic $$netlists --out $(XSCHEM_CELLS)
	$(TOOL) benches $(SIZES) --out benches/or_neuron

build/xschem/designs/%.spice: XSCHEM_TOP := set top_is_subckt 1
build/xschem/%.spice: %.sch $(wildcard $(XSCHEM_CELLS)/*.sch $(XSCHEM_CELLS)/*.sym)
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(XSCHEM_CELLS):$(CURDIR)/$(<D); $(XSCHEM_TOP)' \
		-o $(CURDIR)/$(@D) -N $(@F) $< > $(@:.spice=.log) 2>&1 || (tail -5 $(@:.spice=.log); exit 1)
	@test -s $@ && awk 'NF { last = $$0 } END { exit last !~ /^\.ends?$$/ }' $@ || (echo "$@ is empty or cut short"; exit 1)
	@# xschem exits 0 where a symbol is missing and writes a comment in its place.
	@! grep -m 3 'IS MISSING' $@ || (echo "$@ lacks the symbols above"; exit 1)

# SIZING
# Every build sizes the neuron from the requirement file, and the views are built from what it wrote.
# The frontier's evaluation takes minutes, so it is a file of its own that the tool's models and the
# tables rebuild, and a change to the regulated search alone reruns only that search. The frontier reads
# quantities through sizing.py, which is left out of its prerequisites for that reason.
FRONTIER_SOURCES := $(addprefix swathsizer/,frontier.py curves.py operating.py mismatch.py card.py timing.py loop.py kit.py tables.py)

$(FRONTIER): $(REQUIREMENTS) $(FRONTIER_SOURCES) $(wildcard data/sky130/*) $(SWATHSIZER)
	$(TOOL) frontier $(REQUIREMENTS) --out $@

$(SIZING_OUT) &: $(FRONTIER) $(REQUIREMENTS) $(wildcard swathsizer/*.py) signoff/or_neuron.toml signoff/or_neuron.limits.toml
	$(TOOL) size $(REQUIREMENTS) --frontier $(FRONTIER) --out $(SIZES) --report $(SIZING)/sizing.md

# The committed sizes, report and plot, which signoff holds equal to the built ones
size: $(SIZING_OUT)
	cp $(SIZES) designs/or_neuron/sizes.toml
	cp $(SIZING)/sizing.md $(SIZING)/sizing_frontier.svg doc/

# CHARACTERISATION
# The full sweeps and mismatch runs, outside CI. The plot needs matplotlib, which this target names
# although spicelib already pulls it in.
PLOT_STAMP := $(VENV)/.plot

$(PLOT_STAMP): pyproject.toml constraints.txt $(SWATHSIZER)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test,plot]'
	touch $@

characterise: $(SWATHSIZER) $(PLOT_STAMP)
	$(TOOL) characterise
	$(TOOL) pelgrom
	$(TOOL) report --plot doc/characterisation.png

# TESTS
# The time of each bench comes from the run folders that signoff leaves.
test: all
	$(VENV)/bin/pytest -q tests
	signoff run signoff/or_neuron.toml; status=$$?; \
		$(TOOL) bench-times build/signoff/or_neuron/spec || status=1; exit $$status

clean:
	rm -rf build
