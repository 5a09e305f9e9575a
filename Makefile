# anofit

PYTHON = python3
VENV = .venv
ANOFIT = $(VENV)/bin/anofit
CONFIG = signoff/comparator.toml

# Give signoff the kit root that anofit finds, and stop with anofit's error when the kit is missing
KIT = PDK_ROOT="$$($(ANOFIT) kit)" && export PDK_ROOT &&

.PHONY: venv kit tables seed netlist layout views extract signoff check-ramp check-seed montecarlo-report bench run test promote clean

venv: $(VENV)/installed

# Reinstall when the package list changes
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

kit: venv
	$(ANOFIT) kit

tables: venv
	$(ANOFIT) tables

seed: tables
	$(ANOFIT) seed comparator

netlist: venv
	$(ANOFIT) netlist comparator

layout: venv
	$(ANOFIT) layout comparator

views: netlist layout seed

extract: views
	$(KIT) signoff extract $(CONFIG) comparator

# Second method for the offset bench, on the extracted netlist
check-ramp: extract
	$(ANOFIT) check offset-ramp comparator

# The committed Monte Carlo report
# The seed's equations at the signed-off sizes against a finished signoff run
check-seed: venv
	$(ANOFIT) check seed comparator

montecarlo-report: extract
	$(ANOFIT) montecarlo comparator --samples 60 --seed 1 --netlist build/extracted/comparator.spice --out reports/montecarlo.md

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

test: venv
	$(VENV)/bin/python -m pytest -q tests

promote: netlist seed
	cp build/designs/comparator/comparator.spice designs/comparator/comparator.spice
	cp build/designs/comparator/seed.toml designs/comparator/seed.toml

clean:
	rm -rf build
