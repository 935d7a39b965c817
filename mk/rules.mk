VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
VENV_PACKAGES := pytest==8.4.2 klayout==0.30.12 numpy==2.4.6 matplotlib==3.10.9

.PHONY: venv rules rules-test

venv: $(VENV)/installed

# the stamp holds the package list, so a new pin rebuilds the environment
$(VENV)/installed: mk/rules.mk
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check $(VENV_PACKAGES)
	echo $(VENV_PACKAGES) > $@

rules-test: venv
	$(VENV_PYTHON) -m pytest -q -p no:cacheprovider tests/test_rules.py

# the kit's deck is run by signoff, the two rules it misses by this script
drc: rules

rules: venv $(DRAWN:%=build/layout/%.gds)
	@test -n "$(DRAWN)" || { echo "rules: DRAWN names no layout cell"; exit 1; }
	$(VENV_PYTHON) tools/rules.py $(DRAWN:%=build/layout/%.gds)
