# Gelic build and test entry points
PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= tt
JOBS ?= 4

.PHONY: all venv spice coils lane pulse model logic crossed plots test pytest signoff clean

all: venv spice coils

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

spice: build/spice/.spiceinit

build/spice/.spiceinit: benches/corner.py signoff/gelic.limits.toml | venv
	$(PY) benches/corner.py build

coils: build/channel_long.sp build/channel_short.sp

build/channel_long.sp build/channel_short.sp &: $(wildcard coil/*.py) | venv
	$(PY) -m coil write build

lane: all
	$(PY) benches/lane.py --corner $(CORNER)

pulse: all
	$(PY) benches/pulse.py --corner ss

# characterisation, the real-number model with the RTL and its cases; writes doc/plots/training_trace.png
model: all
	$(PY) benches/model.py --corner $(CORNER)

# the logic testbench around the model and the Icarus reset test
logic: all
	$(PY) benches/logic.py

# block benches at the crossed corners, outside CI; results in build/crossed/results.md
crossed: all
	$(PY) benches/crossed.py --jobs $(JOBS)

# lane plots read the waveforms that `make lane` left in build/lane/tt
plots: all
	$(PY) -m coil plot build
	$(PY) benches/plots.py --corner tt

pytest: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/gelic.toml

test: pytest signoff

clean:
	rm -rf build
