PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
TOOL := $(BIN)/fescue-sizer
CELLS := cells/ffbias.spice
LAYOUTS := build/gds/ffbias.gds

.PHONY: all install cells layout hand signoff test pytest summary clean

all: install cells layout hand
	$(TOOL) signoff ffbias

$(BIN)/python:
	$(PYTHON) -m venv $(VENV)

install: $(BIN)/python
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"

cells: install
	$(BIN)/python -m fescue_sizer.cells.ffbias spec/ffbias.toml cells/ffbias.spice

layout: install cells
	$(TOOL) layout ffbias

hand: install
	$(TOOL) hand spec/ffota.toml

# Both configurations run even when the first fails; each verdict is its exit code.
signoff: layout hand
	@status=0; \
	signoff run signoff/ffbias.toml || status=1; \
	signoff run signoff/ffota.toml || status=1; \
	exit $$status

pytest: install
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
