PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CARGO ?= cargo
GAUGECELLS := target/release/gaugecells
KLAYOUT_PCELLS := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd root=. -r checks/pcell_match.py

.PHONY: all views lef test cargo-test python-test pcell-check gradient rings signoff clean

all: views

$(GAUGECELLS): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	$(CARGO) build --release --locked

views: $(GAUGECELLS)
	$(GAUGECELLS) build --cells cells --out build
	$(GAUGECELLS) build --cells tests/cases/sizes --out build/sizes
	$(KLAYOUT_PCELLS) -rd mode=build
	$(KLAYOUT_PCELLS) -rd mode=build -rd out=build/sizes

# Refresh the committed abstracts after a layout change; CI compares them with build/lef.
lef: views
	cp build/lef/*.lef lef/

cargo-test:
	$(CARGO) test --release --locked

python-test: views
	$(PYTHON) -m pytest -q tests/python

pcell-check: views
	$(KLAYOUT_PCELLS) -rd mode=check
	$(KLAYOUT_PCELLS) -rd mode=check -rd out=build/sizes

# Threshold slope of 0.1 mV/um along x, y and the diagonal, at each cell's gm/Id
gradient:
	$(PYTHON) checks/gradient.py build/place/refarray15.csv --diode iref --gm-id 10
	$(PYTHON) checks/gradient.py build/place/mirror_nmos.csv --diode in --gm-id 8
	$(PYTHON) checks/gradient.py build/place/mirror_pmos.csv --diode in --gm-id 10
	$(PYTHON) checks/gradient.py build/place/diffpair_nmos.csv --diode da --gm-id 10

rings:
	$(PYTHON) checks/ring_continuity.py build/gds/*.gds build/pcell/*_pcell.gds build/sizes/gds/*.gds

signoff: views
	status=0; \
	for config in primitives sizes; do signoff run signoff/$$config.toml || status=1; done; \
	echo "== open items (signoff/pending)"; grep -v -E '^\s*(#|$$)' signoff/pending; exit $$status

test: views cargo-test python-test pcell-check gradient rings signoff

clean:
	rm -rf build
