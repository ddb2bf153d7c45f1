# IMDEL build and test

export CARGO_TARGET_DIR := $(CURDIR)/build/target
IMDEL := $(CARGO_TARGET_DIR)/release/imdel
CORNERS := tt_025C_1v80

.PHONY: all build libraries grid step-rule cost test clean

all: libraries

build:
	cargo build --release --locked

# characterise every cell and keep the libraries in lib/
libraries: build
	$(IMDEL) characterise
	mkdir -p lib
	for corner in $(CORNERS); do cp build/lib/imdel_$$corner.lib lib/; done

grid: build
	$(IMDEL) grid

step-rule: build
	$(IMDEL) step-rule

cost: build
	$(IMDEL) cost --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__nand2_1 \
		sky130_fd_sc_hd__nand2_8 sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nor2_8

test: build
	cargo test --release --locked
	rm -rf build/cache build/lib build/netlists
	$(IMDEL) characterise
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/imdel.toml

clean:
	rm -rf build
