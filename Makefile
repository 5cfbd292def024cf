PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SHELL = /bin/bash
.SHELLFLAGS = -o pipefail -c
CONFIG = signoff/tia.toml
BLOCKS = benches/block/blocks.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff sim pending blocks crossings clean layout records

test: pending pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run, and the target fails if any of them fails
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# GDS of the chopped core, from the kit's PCells
layout:
	$(PYTHON_EXE) layout/core.py

# Typical conversion in both ranges: five levels a range at tt, each its own short chopped run, two at a time
LEVELS = -1,-0.5,0,0.5,1

sim:
	mkdir -p build
	signoff sim $(BLOCKS) conversion_1u conversion_10u --corner tt --at level=$(LEVELS) -j 2 --out build/sim
	$(PYTHON) benches/measure.py conversion --full-scale 1e-6 --nominal 1e6 build/sim/spec/conversion_1u
	$(PYTHON) benches/measure.py conversion --full-scale 10e-6 --nominal 1e5 build/sim/spec/conversion_10u

# Runs outside CI, recorded in doc/verification.rst: the block benches at the three corners, and each
# block's shortest bench with the whole circuit's at the crossings
blocks:
	mkdir -p build
	signoff sim $(BLOCKS) bias_op bias_startup chopper_ron chopper_leak ota_offset ota_chop ota_loop ota_noise \
		class_ab_swing feedback_ron feedback_rt feedback_ratio feedback_range lowpass_ac lowpass_adc lowpass_noise \
		--corner tt,ss,ff -j 2 --out build/blocks | tee build/blocks.log

crossings:
	mkdir -p build
	signoff sim $(BLOCKS) bias_op chopper_ron feedback_ron lowpass_ac class_ab_swing ota_loop points loop \
		--corner ff_3v0,ss_bcs,ff_wcs,sf,fs -j 2 --out build/crossings | tee build/crossings.log

# The model's records at tt, ss and ff, from its own bench and the drawn chopper's pumping, and the offset's
# drift at tt from -20 to 85 C, into doc/records
records: layout
	mkdir -p build doc/records
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 2 --out build/records
	signoff sim signoff/core.toml chopper_pump --corner tt,ss,ff -j 2 --out build/records_pump
	signoff sim signoff/core.toml chopper_pump --corner tt --at temp=-20,85 -j 2 --out build/records_drift
	signoff sim $(CONFIG) model --corner tt --at temp=-20,85 -j 2 --out build/records_drift_model
	$(PYTHON) model/records.py build/records build/records_pump --out doc/records \
		--drift-pumping build/records_drift --drift-model build/records_drift_model

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
