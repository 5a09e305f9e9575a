# anofit

PYTHON = python3
VENV = .venv
ANOFIT = $(VENV)/bin/anofit
CONFIG = signoff/comparator.toml

.PHONY: venv netlist layout views extract signoff run test promote clean

venv: $(VENV)/installed

# Reinstall when the package list changes
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

netlist: venv
	$(ANOFIT) netlist comparator

layout: venv
	$(ANOFIT) layout comparator

views: netlist layout

extract:
	signoff extract $(CONFIG) comparator

signoff:
	signoff run $(CONFIG)

# Run the steps in order, also under make -j
run: venv
	$(MAKE) views
	$(MAKE) signoff

test: venv
	$(VENV)/bin/python -m pytest -q tests

promote: netlist
	cp build/designs/comparator/comparator.spice designs/comparator/comparator.spice

clean:
	rm -rf build
