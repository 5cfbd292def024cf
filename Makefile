PYTHON ?= python3
CONFIG = signoff/tia.toml

.PHONY: test pytest signoff sim pending clean

test: pending pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Typical conversion in both ranges, printed as the benches measure it
sim:
	signoff sim $(CONFIG) dcsweep_1u dcsweep_10u --corner tt

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
