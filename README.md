# swathsizer

swathsizer sizes current-mode Łukasiewicz neurons on SKY130 (nfet_01v8 and pfet_01v8) from a requirement file. It writes each block's netlist from templates, draws its layout with Magic's SKY130 device generators, and proves the block with `signoff`. The users are a sensor-hub group that needs always-off, wake-on-event fuzzy rule evaluation.

The first block is the 4-input OR neuron of "Łukasiewicz fuzzy logic networks and their ultra low power hardware implementation", Section 5.1, eq. (20), with power-down. Its follower-driven input branch (`or_branch`), in the form that the sizing tool chose on its speed-matching frontier, and its follower-driven reference bank (`or_refbank`), with its start-up kick and the biases it hands to the branches, are drawn now. The whole neuron (`or_neuron`) is a netlist written from templates, `designs/or_neuron/or_neuron.spice`, with xschem schematics of the same devices, and its static, Monte Carlo and power-down benches are xschem testbenches in `benches/or_neuron/`, judged on the schematic until the neuron is laid out (`doc/or_neuron.md`). The AND neuron, a beta-multiplier I_ref reference with start-up and 4-bit trim, and an AND-OR logic processor follow. `swathsizer size requirements/or_neuron.toml` writes the cells' sizes, `designs/or_neuron/sizes.toml`, and the sizing report, `doc/sizing.md`, from the requirement file and the specification rows of the limits file. `doc/or_neuron_cells.md` describes the two cells and their results, and `doc/design_review.rst` the review findings and where each is covered. `benches/review/run DECK CORNER TEMP...` runs the review decks of `benches/review`, after `make`.

## Set-up

    make                 # sizes the OR neuron into build/sizing/ and builds its views from those sizes
    make size            # the same sizing, copied to designs/or_neuron/sizes.toml, doc/sizing.md and its plot
    make schematics      # the neuron's netlist, the cells' schematics and symbols, and the bench schematics
    make test            # every test, then signoff run signoff/or_neuron.toml
    make characterise    # g_m/I_D and width tables and the Pelgrom fit into data/sky130/, and doc/characterisation.md

`make` creates a Python virtual environment in `.venv` and installs the package into it on first use. Sizing is its first step. `swathsizer frontier requirements/or_neuron.toml` evaluates the plain and follower-driven branches and the follower bank on their speed-matching fronts at the sizing corners (about 2 minutes on six cores, and `make` gives it every core), and `swathsizer size` runs the regulated search, chooses among the fronts' combinations and writes the sizes, the report and its plot. The branch and the bank are written in the forms the frontier chose, with the drawn values of the requirement file's `[drawn]` and `[drawn.bank]` tables. `signoff` holds the committed copies equal to the built ones, so after a change that moves the sizing, `make size` and a commit of what it copied. The frontier's models are held to small ngspice decks written by `swathsizer/probes.py` (`tests/test_frontier_predict.py`). `make characterise` runs the full sweeps at the 15 corners of `signoff/or_neuron.limits.toml` and the 800-sample mismatch runs, outside CI. `doc/characterisation.md` describes the tables and the fit.

## Sign-off

The project needs the `signoff` command on PATH, with Magic, Netgen, ngspice, xschem and the sky130A kit under `$PDK_ROOT`. `make test` runs `signoff run signoff/or_neuron.toml` whole and fails when it fails. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the one list of what is not met yet.

## Packages

`.ci/run` installs these Debian packages: make, python3, python3-venv. `make` installs these Python packages from PyPI into `.venv`: numpy, scipy, pandas, jinja2 and spicelib (the tool's dependencies) and pytest (the tests). spicelib pulls in matplotlib, which `make characterise` needs for the report's plot. Their releases, and those of the packages they pull in, are pinned in `constraints.txt`, since `signoff` holds the committed sizing report to a rebuilt one and a new release can move its figures. `make constraints` writes the file again from a fresh environment of the newest releases, after which `make size` and a commit of what it copied.
