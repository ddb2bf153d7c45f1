# IMDEL build and test

export CARGO_TARGET_DIR := $(CURDIR)/build/target
IMDEL := $(CARGO_TARGET_DIR)/release/imdel
CORNERS := tt_025C_1v80
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
JOBS := $(shell nproc)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all build venv characterise libraries waveform plots grid step-rule cost paths test fresh-library peer-check flavour-check clean

all: libraries

build:
	cargo build --release --locked

# the peer check's and the plots' Python packages, pinned in python/requirements.txt
venv: $(VENV)/.installed

$(VENV)/.installed: python/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r python/requirements.txt
	touch $@

# characterise every cell into build/lib, reusing cached runs
characterise: build
	$(IMDEL) characterise

# characterise every cell and keep the libraries in lib/
libraries: characterise
	mkdir -p lib
	cp build/netlists/resize.csv reports/resize.csv
	for corner in $(CORNERS); do \
		cp build/lib/imdel_$$corner.lib lib/; \
		cp build/lib/imdel_$$corner.pins.md reports/pins_$$corner.md; \
	done

# time random paths of both flavours from lib/ and in ngspice; no baseline,
# because the last ramp library (commit 649d215) holds the six high cells only
paths: build
	$(IMDEL) paths --no-noise --lib lib/imdel_tt_025C_1v80.lib

# measure real gate edges of each flavour; writes grids/driver.toml, reports/waveform*.md and the plots
waveform: build venv
	$(IMDEL) waveform
	$(MAKE) --no-print-directory plots

# draw the report figures from their data
plots: venv
	for data in reports/waveform*.csv; do $(PYTHON) python/plots.py waveform $$data $${data%.csv}.svg || exit 1; done

grid: build
	$(IMDEL) grid

step-rule: build
	$(IMDEL) step-rule

# CPU a table point, one deck at a time; pin it to one core (taskset -c N make cost)
cost: build
	$(IMDEL) cost --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nand2_1 \
		sky130_fd_sc_hd__nand2_8 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor2_8 \
		imdel_lvt__inv_1 imdel_lvt__inv_8 imdel_lvt__nand2_1 imdel_lvt__nand2_8 imdel_lvt__nor2_1 imdel_lvt__nor2_8

# rebuild the libraries from an empty cache
fresh-library:
	rm -rf build/cache build/lib build/netlists
	$(IMDEL) characterise

# low-flavour devices and speed-up in build/lib; writes reports/flavours.md
flavour-check: build
	$(IMDEL) flavours

# every table of every shipped hd Liberty file, read by liberty-parser and by imdel
peer-check: venv
	$(PYTHON) python/peer_check.py --imdel $(IMDEL) --work build/peer --jobs $(JOBS) $(sort $(wildcard $(KIT_LIBERTY)/*.lib))

# the peer check runs beside characterisation, which leaves cores idle at its end
test: build venv
	cargo test --release --locked
	$(PYTHON) -m unittest -v python/test_peer_check.py python/test_plots.py
	$(MAKE) --no-print-directory -j 2 fresh-library peer-check
	$(MAKE) --no-print-directory flavour-check
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/imdel.toml

clean:
	rm -rf build
