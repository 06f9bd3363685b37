# ouray-tiles: build every layout and netlist from source, then sign off.
#   make         build, then signoff run signoff/sar_core.toml (the whole run)
#   make test    the tests (pytest), then make
PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

.PHONY: all build check-layout test signoff clean

all: build check-layout signoff

# klayout -zz runs the build in KLayout's own Python; scripts/build.py
# registers the kit's SG13_dev PCells from $$PDK_ROOT where needed.
build:
	$(KLAYOUT) -zz -r scripts/build.py

# the library's layout check on the drawn GDS of every listed cell: guard
# rings, MOS end dummies, capacitor dummies (extraction sees none of them)
check-layout: build
	$(PYTHON) -m ouray_tiles.layout_check

signoff: build
	$(SIGNOFF) run signoff/sar_core.toml

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory all

clean:
	rm -rf build
