PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CARGO ?= cargo
# Our checks run in a Python environment of their own, made from the pinned requirements when absent.
VENV := .venv
PYTHON := $(VENV)/bin/python
GAUGECELLS := target/release/gaugecells
# The kit's PCell library writes fixed file names in the temporary folder, so each run takes a
# folder of its own, since signoff builds its faults side by side.
KLAYOUT_PCELLS := mkdir -p build/tmp/$$$$ && TMPDIR=$(CURDIR)/build/tmp/$$$$ KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd root=. -r checks/pcell_match.py

.PHONY: all views lef test cargo-test python-test pcell-check gradient rings signoff clean

all: views

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

$(GAUGECELLS): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	$(CARGO) build --release --locked

views: $(GAUGECELLS)
	$(GAUGECELLS) build --cells cells --out build
	$(GAUGECELLS) build --cells tests/cases/sizes --out build/sizes
	$(KLAYOUT_PCELLS) -rd mode=build -rd cells=cells
	$(KLAYOUT_PCELLS) -rd mode=build -rd cells=tests/cases/sizes -rd out=build/sizes

# Refresh the committed abstracts after a layout change; CI compares them with build/lef.
lef: views
	cp build/lef/*.lef lef/

cargo-test:
	$(CARGO) test --release --locked

python-test: views $(PYTHON)
	$(PYTHON) -m pytest -q tests/python

pcell-check: views
	$(KLAYOUT_PCELLS) -rd mode=check -rd cells=cells
	$(KLAYOUT_PCELLS) -rd mode=check -rd cells=tests/cases/sizes -rd out=build/sizes

# Threshold slope of 0.1 mV/um along x, y and the diagonal, at each cell's gm/Id
gradient: views $(PYTHON)
	$(PYTHON) checks/gradient.py build/place/refarray15.csv --netlist build/spice/refarray15.spice --diode iref --gm-id 10
	$(PYTHON) checks/gradient.py build/place/mirror_nmos.csv --netlist build/spice/mirror_nmos.spice --diode in --gm-id 8
	$(PYTHON) checks/gradient.py build/place/mirror_pmos.csv --netlist build/spice/mirror_pmos.spice --diode in --gm-id 10
	$(PYTHON) checks/gradient.py build/place/diffpair_nmos.csv --netlist build/spice/diffpair_nmos.spice --diode da --gm-id 10
	$(PYTHON) checks/gradient.py build/place/sigmirror15.csv --netlist build/spice/sigmirror15.spice --diode iin --gm-id 8 --gate gate --outputs 'iin|cp[0-9]+'

rings: views $(PYTHON)
	$(PYTHON) checks/ring_continuity.py build/gds/*.gds build/pcell/*_pcell.gds build/sizes/gds/*.gds

signoff: views $(PYTHON)
	status=0; \
	for config in primitives sizes cells flash4; do signoff run signoff/$$config.toml || status=1; done; \
	$(PYTHON) study/mismatch.py build/signoff || status=1; \
	echo "== open items (signoff/pending)"; grep -v -E '^\s*(#|$$)' signoff/pending; exit $$status

test: views cargo-test python-test pcell-check gradient rings signoff

clean:
	rm -rf build
