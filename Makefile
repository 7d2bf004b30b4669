# giaprimlib build and sign-off

PYTHON ?= python3
VENV = .venv
PY = $(VENV)/bin/python

.PHONY: all check clean

all: $(VENV)/.done
	$(PY) -m giaprimlib.build --kit sky130 --out build

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -e .
	touch $@

check: all
	$(PY) -m pytest -q tests
	scripts/signoff-all.sh signoff/primitives_sky130.toml signoff/dsm_sky130.toml signoff/dsm_sg13g2.toml

clean:
	rm -rf build
