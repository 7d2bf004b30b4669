# giaprimlib build and sign-off

PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python

# One thread per numerical run
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

# Sources of the sizing and of the built cells
CODE := $(shell find giaprimlib -name '*.py' -o -name '*.j2' -o -name '*.json')
SIZED := build/sky130/sizing.json build/sg13g2/sizing.json
BUILT := build/.built

.PHONY: all check layout-check klayout-lvs clean kitdata ota-fits sizing-report model-speed

all: $(BUILT)

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -e .
	touch $@

$(SIZED) &: $(VENV)/.done $(CODE) design/dsm.yaml design/ota_fits.yaml $(wildcard signoff/*.limits.toml)
	$(PY) -m giaprimlib.sizing --kit sky130 --kit sg13g2 --out build

$(BUILT): $(SIZED) $(CODE) $(wildcard benches/*)
	$(PY) -m giaprimlib.build --kit sky130 --kit sg13g2 --out build
	touch $@

# Tests spread over every core, each worker one thread
check: $(BUILT)
	$(PY) -m pytest -q -n auto tests
	$(MAKE) layout-check klayout-lvs
	scripts/signoff-all.sh signoff/primitives_sky130.toml signoff/primitives_sg13g2.toml signoff/dsm_sky130.toml signoff/dsm_sg13g2.toml

# Guard rings closed and dummies present in every built cell
layout-check: $(BUILT)
	$(PY) -m giaprimlib.verify.check sky130 build/sky130/gds/*.gds
	$(PY) -m giaprimlib.verify.check sg13g2 build/sg13g2/gds/*.gds

# The kit's KLayout LVS deck on every signed-off SG13G2 cell, beside signoff's netgen
klayout-lvs: $(BUILT)
	$(PY) -m giaprimlib.verify.klayout_lvs sg13g2 build/sg13g2

# Regenerate the committed kit tables and the sizing report
kitdata: $(VENV)/.done
	$(PY) -m giaprimlib.sizing.kitdata sky130
	$(PY) -m giaprimlib.sizing.kitdata sg13g2

# Two-pole fits of the extracted OTAs from the last signoff runs, for the sizing
ota-fits: $(VENV)/.done
	$(PY) scripts/ota_fit.py --fit-only --fits design/ota_fits.yaml

sizing-report: $(VENV)/.done
	$(PY) -m giaprimlib.sizing.report --out doc/sizing.rst --json build

model-speed: $(VENV)/.done
	$(PY) scripts/model_speed.py

clean:
	rm -rf build
