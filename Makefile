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

CATALOGUE := build/catalogue.done
VIEWS := build/views.done
CONFIGS := primitives sizes cells flash4
STEPS := views cargo-test python-test pcell-check gradient rings signoff

.PHONY: all views catalogue lef test cargo-test python-test pcell-check gradient rings signoff clean

all: views

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

$(GAUGECELLS): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	$(CARGO) build --release --locked

# Stamps keep each later make from rebuilding views that are up to date. The catalogue's own
# views come apart from the rest, so that a planted fault rebuilds only what its check reads.
catalogue: $(CATALOGUE)

views: $(VIEWS)

$(CATALOGUE): $(GAUGECELLS) $(wildcard cells/*.toml)
	$(GAUGECELLS) build --cells cells --out build
	touch $@

$(VIEWS): $(CATALOGUE) $(wildcard tests/cases/sizes/*.toml) checks/pcell_match.py
	$(GAUGECELLS) build --cells tests/cases/sizes --out build/sizes
	$(KLAYOUT_PCELLS) -rd mode=build -rd cells=cells
	$(KLAYOUT_PCELLS) -rd mode=build -rd cells=tests/cases/sizes -rd out=build/sizes
	touch $@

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
gradient: catalogue $(PYTHON)
	$(PYTHON) checks/gradient.py build/place/refarray15.csv --netlist build/spice/refarray15.spice --diode iref --gm-id 10
	$(PYTHON) checks/gradient.py build/place/reference15.csv --netlist build/spice/reference15.spice --diode source_ref --gm-id 10 --gate iref --outputs 'source_ref|source[0-9]+|source_min|source_ped|bias'
	$(PYTHON) checks/gradient.py build/place/mirror_nmos.csv --netlist build/spice/mirror_nmos.spice --diode in --gm-id 8
	$(PYTHON) checks/gradient.py build/place/mirror_pmos.csv --netlist build/spice/mirror_pmos.spice --diode in --gm-id 10
	$(PYTHON) checks/gradient.py build/place/diffpair_nmos.csv --netlist build/spice/diffpair_nmos.spice --diode da --gm-id 10
	$(PYTHON) checks/gradient.py build/place/sigmirror15.csv --netlist build/spice/sigmirror15.spice --diode iin --gm-id 8 --gate gate --outputs 'iin|cp[0-9]+'

rings: views $(PYTHON)
	$(PYTHON) checks/ring_continuity.py build/gds/*.gds build/pcell/*_pcell.gds build/sizes/gds/*.gds

signoff: views $(PYTHON)
	status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); signoff run signoff/$$config.toml || status=1; \
	  echo "time: signoff $$config $$(( $$(date +%s) - start )) s"; \
	done; \
	$(PYTHON) study/mismatch.py build/signoff || status=1; \
	$(PYTHON) checks/signoff_times.py $(foreach config,$(CONFIGS),build/signoff/$(config)/report.json) || status=1; \
	echo "== open items (signoff/pending)"; grep -v -E '^\s*(#|$$)' signoff/pending; exit $$status

# Each step in turn, with its time, stopping at the first that fails
test:
	@for step in $(STEPS); do \
	  start=$$(date +%s); $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "time: $$step $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
