PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
TOOL := $(BIN)/fescue-sizer
CELLS := cells/ffbias.spice
LAYOUTS := build/gds/ffbias.gds
# Only the tables that sizing reads: hand's input device at the corners of spec/ffota.toml
TABLE_DEVICE := nfet_01v8_lvt
TABLES := $(foreach corner,tt ss ff sf fs,build/lut/$(TABLE_DEVICE)-$(corner).npz)
TABLE_SOURCES := spec/lut.toml src/fescue_sizer/lut/sweep.py src/fescue_sizer/lut/templates/sweep.sp.j2

.PHONY: all install cells layout tables hand signoff test pytest benchmark summary clean

all: install cells layout tables hand
	$(TOOL) signoff ffbias

$(BIN)/python:
	$(PYTHON) -m venv $(VENV)

install: $(BIN)/python
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"

cells: install
	$(BIN)/python -m fescue_sizer.cells.ffbias spec/ffbias.toml cells/ffbias.spice

layout: install cells
	$(TOOL) layout ffbias

tables: $(TABLES)

$(TABLES) &: $(TABLE_SOURCES) | install
	$(TOOL) lut --device $(TABLE_DEVICE) --corner all

hand: install tables
	$(TOOL) hand spec/ffota.toml

# Model loads, points and seconds of one device and corner on one core; not a timed test.
benchmark: install
	$(TOOL) lut --device nfet_01v8 --corner tt --jobs 1 --out build/benchmark

# Both configurations run even when the first fails; each verdict is its exit code.
signoff: layout hand
	@status=0; \
	signoff run signoff/ffbias.toml || status=1; \
	signoff run signoff/ffota.toml || status=1; \
	exit $$status

pytest: install tables
	$(BIN)/python -m pytest -q

test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory pytest && \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(BIN)/python -m fescue_sizer.runs build/signoff/ffbias build/signoff/ffota || status=1; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
