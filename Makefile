PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CARGO ?= cargo
GAUGECELLS := target/release/gaugecells

.PHONY: all views lef test cargo-test python-test signoff clean

all: views

$(GAUGECELLS): Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
	$(CARGO) build --release --locked

views: $(GAUGECELLS)
	$(GAUGECELLS) build --cells cells --out build

# Refresh the committed abstracts after a layout change; CI compares them with build/lef.
lef: views
	cp build/lef/*.lef lef/

cargo-test:
	$(CARGO) test --release --locked

python-test: $(GAUGECELLS)
	$(PYTHON) -m pytest -q tests/python

signoff: views
	status=0; signoff run signoff/primitives.toml || status=$$?; \
	echo "== open items (signoff/pending)"; grep -v -E '^\s*(#|$$)' signoff/pending; exit $$status

test: cargo-test python-test signoff

clean:
	rm -rf build
