# ouray-tiles: build every layout and netlist from source, then sign off.
#   make         build, then signoff run signoff/sar_core.toml (the whole run)
#   make test    the tests (pytest), then make
#   make mc500, make noise_crosscheck   the comparator's studies (docs/)
PYTHON  ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

JOBS    ?= 4

.PHONY: all build check-layout test signoff mc500 noise_crosscheck clean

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

# the 500-sample Monte Carlo of the comparator's offset at tt (not part of
# the sign-off, which judges 40 samples a corner): docs/mc500.md and its histogram
mc500: build
	$(SIGNOFF) sim signoff/sar_core.toml offset --corner tt --samples 500 -j $(JOBS) --out build/mc500
	$(PYTHON) -m sar.studies.mc500 build/mc500

# the trnoise source sized from .noise, its static check and the S-curve
# (not part of the sign-off): docs/noise_crosscheck.md and its plot
noise_crosscheck: build
	$(PYTHON) -m sar.studies.noise_crosscheck --corner tt -j $(JOBS) --out build/noise_crosscheck

test:
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory all

clean:
	rm -rf build
