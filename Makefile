# anofit

PYTHON = python3
VENV = .venv
ANOFIT = $(VENV)/bin/anofit
CONFIG = signoff/comparator.toml
LIMITS = signoff/comparator.limits.toml
SIZES = designs/comparator/sizes.toml
BOUNDS = designs/comparator/bounds.toml
SOURCES = $(wildcard anofit/*.py anofit/*/*.py)

NETLIST = build/designs/comparator/comparator.spice
LAYOUT = build/layout/comparator.gds
TABLES = build/tables/manifest.toml
SEED = build/designs/comparator/seed.toml
EXTRACTED = build/extracted/comparator.spice
REDUCED = build/reduced/comparator.spice
SAMPLED = build/checks/offset_sampled.csv

# Give signoff the kit root that anofit finds, and stop with anofit's error when the kit is missing
KIT = PDK_ROOT="$$($(ANOFIT) kit)" && export PDK_ROOT &&

.PHONY: venv kit tables seed netlist layout views extract reduce signoff check-ramp check-noise-static check-noise-erf \
	check-noise-latch check-noise-flicker check-seed check-recovery check-offset-sampled check-offset-corners montecarlo-report convergence bench run test \
	promote clean

venv: $(VENV)/installed

# Reinstall when the package list changes
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

kit: venv
	$(ANOFIT) kit

# Each build is a file target, made again only when its inputs are newer, so a later stage or a test takes what
# an earlier one built
tables: $(TABLES)

$(TABLES): $(LIMITS) $(SOURCES) | $(VENV)/installed
	$(ANOFIT) tables

seed: $(SEED)

$(SEED): $(TABLES) $(SIZES) $(BOUNDS) $(SOURCES) | $(VENV)/installed
	$(ANOFIT) seed comparator

netlist: $(NETLIST)

$(NETLIST): $(SIZES) $(SOURCES) | $(VENV)/installed
	$(ANOFIT) netlist comparator

layout: $(LAYOUT)

$(LAYOUT): $(SIZES) $(BOUNDS) $(SOURCES) | $(VENV)/installed
	$(ANOFIT) layout comparator

# The views end with the reduced extraction, which signoff simulates
views: netlist layout seed reduce

extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) $(NETLIST) $(CONFIG)
	$(KIT) signoff extract -D extracted= $(CONFIG) comparator

reduce: $(REDUCED)

$(REDUCED): $(EXTRACTED) $(SOURCES) | $(VENV)/installed
	$(ANOFIT) reduce comparator

# Second method for the offset bench, on the reduced extraction that signoff simulates
check-ramp: $(REDUCED)
	$(ANOFIT) check offset-ramp comparator

# The noise bench's trnoise sources against .noise in the static case, on the schematic netlist
check-noise-static: $(NETLIST)
	$(ANOFIT) check noise-static comparator

# The noise bench's noise_fit_mv against an erf fit over 9 inputs of 200 cycles, on the schematic netlist
check-noise-erf: $(NETLIST) $(TABLES)
	$(ANOFIT) check noise-erf comparator

# The bench's latch share against trnoise at the latch input pair's gates, on the schematic netlist
check-noise-latch: $(NETLIST) $(TABLES)
	$(ANOFIT) check noise-latch comparator

# The bench's 1/f source alone against the density that sized it, at the largest 1/f share of a finished signoff run
check-noise-flicker: $(NETLIST)
	$(ANOFIT) check noise-flicker comparator

# The seed's equations at the signed-off sizes against a finished signoff run
check-seed: $(TABLES)
	$(ANOFIT) check seed comparator

# The recovery cycles after 1 V inputs at every corner and common mode of a finished signoff run
check-recovery: venv
	$(ANOFIT) check recovery comparator

# The offset bench sampled through signoff sim, with signoff's seeds, at the points of
# designs/comparator/checks/offset_sampled.toml, where signoff draws no samples
check-offset-sampled: $(REDUCED)
	$(ANOFIT) check offset-sampled comparator

# tt's sampled offset spread moved by each corner's shift of the dynamic bench's trip point, in a finished signoff run,
# and the sampled spread in place of that estimate where check-offset-sampled drew one
check-offset-corners: venv
	$(ANOFIT) check offset-corners comparator --sampled $(SAMPLED)

# The committed Monte Carlo report, with signoff's samples at tt and 0.8 V from a finished signoff run
montecarlo-report: $(REDUCED)
	$(ANOFIT) montecarlo comparator --samples 60 --seed 1 --netlist $(REDUCED) --signoff build/signoff/comparator \
		--out reports/montecarlo.md

# The committed convergence study: each bench's and check's tolerance and largest steps against a fine reference
convergence: $(REDUCED) $(NETLIST) $(TABLES)
	$(ANOFIT) convergence comparator --out reports/convergence.md --reuse

# Load times of the full model library and of the cut-down deck
bench: venv
	$(ANOFIT) models --section tt --bench 3

signoff: venv
	$(KIT) signoff run $(CONFIG)

# Run the steps in order, also under make -j
run: venv
	$(MAKE) kit
	$(MAKE) views
	$(MAKE) signoff

# One test worker a core, tests that share a module's runs on one worker, and the slowest tests listed
test: venv
	$(VENV)/bin/python -m pytest -q -n auto --dist loadgroup --durations=15 tests

promote: netlist seed
	cp $(NETLIST) designs/comparator/comparator.spice
	cp $(SEED) designs/comparator/seed.toml

clean:
	rm -rf build
