CONFIG := signoff/retsa.toml
CORNER := tt_27C_1v80
PYTHON ?= python3

.PHONY: all lock bench unit signoff test plots clean

all: test

# Typical-corner lock of the whole transistor loop
lock:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# One bench at one corner while designing: make bench BENCH=line CORNER=ss_125C_1v71
bench:
	@test -n "$(BENCH)" || { echo "make bench needs BENCH=name (see $(CONFIG))" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q

signoff:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	signoff run $(CONFIG)

test: unit rtl-lint signoff

plots:
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build

.PHONY: rtl-lint reset crossings detector-seeds

# Verilator lint and Yosys generic synthesis of the logic, failing on a warning or a latch
rtl-lint:
	verilator --lint-only -Wall -F rtl/files.f --top-module retsa_ctrl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -s rtl/lint.ys
	@grep -E "cells$$" build/rtl/stat.txt

# Icarus reset test of the logic
reset:
	signoff sim $(CONFIG) reset

# Each block's shortest bench at the crossing corners, outside CI: make crossings BENCHES=bias,pfd
crossings:
	$(PYTHON) scripts/crossings.py --reuse $(if $(BENCHES),--benches $(BENCHES)) $(if $(CORNERS),--corners $(CORNERS))

.PHONY: path-mismatch

# Line, shifters, buffers and fingers with the kit's mismatch, three seeds a corner, outside CI
path-mismatch:
	$(PYTHON) -m retsa.path_mismatch $(if $(CORNERS),--corners $(CORNERS))

# More mismatch samples of the detector bench than CI's two, outside CI: make detector-seeds SAMPLES=8
SAMPLES ?= 8
detector-seeds:
	signoff sim $(CONFIG) detector --corner $(CORNER) --samples $(SAMPLES) --out build/detector_seeds
