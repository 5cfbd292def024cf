PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG = signoff/tia.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff sim pending clean layout

test: pending pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and the target fails if any of them fails
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# GDS of the chopped core, from the kit's PCells
layout:
	$(PYTHON_EXE) layout/core.py

# Typical conversion in both ranges, printed as the benches measure it
sim:
	signoff sim $(CONFIG) dcsweep_1u dcsweep_10u --corner tt

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
