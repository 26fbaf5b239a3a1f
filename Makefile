PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
TOOL := $(BIN)/fescue-sizer
CORNERS := tt ss ff sf fs
# Only the tables that hand and size read: the input device and M7's device at every corner,
# the PMOS devices at tt
NMOS_TABLES := $(foreach corner,$(CORNERS),build/lut/nfet_01v8_lvt-$(corner).npz build/lut/nfet_01v8-$(corner).npz)
TABLES := $(NMOS_TABLES) build/lut/pfet_01v8_lvt-tt.npz
TABLE_SOURCES := spec/lut.toml src/fescue_sizer/lut/sweep.py src/fescue_sizer/lut/templates/sweep.sp.j2

.PHONY: all install cells layout tables hand size views extracted signoff crossings test pytest benchmark summary clean

all: install cells layout tables hand size
	$(TOOL) signoff ffbias

$(BIN)/python:
	$(PYTHON) -m venv $(VENV)

install: $(BIN)/python
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"

cells: install
	$(TOOL) size ffbias

# The Tcl goes to build/layout and signoff's rebuilt check holds layout/ to it.
layout: install cells size
	$(TOOL) layout ffbias --tcl build/layout/ffbias.tcl
	$(TOOL) layout ffota --tcl build/layout/ffota.tcl

tables: $(TABLES)

$(NMOS_TABLES) &: $(TABLE_SOURCES) | install
	$(TOOL) lut --device nfet_01v8_lvt --corner all
	$(TOOL) lut --device nfet_01v8 --corner all

build/lut/pfet_01v8_lvt-tt.npz: $(TABLE_SOURCES) | install
	$(TOOL) lut --device pfet_01v8_lvt --corner tt

hand: install tables
	$(TOOL) hand spec/ffota.toml

# The netlist goes to build/size and signoff's rebuilt check holds cells/ffota.spice equal to it.
# The closure takes in the wiring that the last extraction put on x1, gff and the outputs.
size: install tables hand cells
	$(TOOL) size ffota --wiring cells/ffota-wiring.toml --out build/size/ffota.spice

# Model loads, points and seconds of one table, then the time of size ffota, each on one core; not timed tests.
benchmark: install tables hand cells
	$(TOOL) lut --device nfet_01v8 --corner tt --jobs 1 --out build/benchmark
	@start=$$(date +%s); \
	$(TOOL) size ffota --wiring cells/ffota-wiring.toml --out build/benchmark/ffota.spice; \
	echo "size ffota: $$(( $$(date +%s) - start )) s on one core"

# The LEF goes to build/lef and signoff's rebuilt check holds lef/ to it.
views: layout
	$(TOOL) views ffbias --lef build/lef/ffbias.lef
	$(TOOL) views ffota --lef build/lef/ffota.lef

# Both configurations run even when the first fails; each verdict is its exit code.
signoff: layout size views
	@status=0; \
	$(TOOL) guardring ffota || status=1; \
	signoff run signoff/ffbias.toml || status=1; \
	signoff run signoff/ffota.toml || status=1; \
	exit $$status

# The crossings, outside CI (design review, R15). Each temperature has its copy of ffota with
# res_xhigh_po at the resistance the kit declares there, and runs the crossing corners; the check then
# reads every run's netlists for the scaled segments.
CROSSINGS := $(BIN)/python -m fescue_sizer.crossings
CROSSING_POINTS := cold:-40:ss_cold,ff_rc_high,ss_rc_low room:27:ff_rc_high,ss_rc_low hot:125:ff_hot,ff_rc_high,ss_rc_low
JOBS ?= 2

crossings: layout size
	@status=0; \
	for point in $(CROSSING_POINTS); do \
	  name=$${point%%:*}; rest=$${point#*:}; temp=$${rest%%:*}; corners=$${rest#*:}; \
	  $(CROSSINGS) write --temp $$temp --out build/crossings/ffota-$$name.spice || exit 1; \
	  signoff sim signoff/ffota-crossings.toml op loop cmloop -D temperature=$$name --corner $$corners \
	    --at temp=$$temp --out build/crossings/$$name -j $(JOBS) || status=1; \
	done; \
	$(CROSSINGS) check build/crossings/cold build/crossings/room build/crossings/hot || status=1; \
	exit $$status

# The OTA's benches that no row reads, on the extracted netlist at tt.
extracted: layout size
	$(TOOL) sim ffota --extracted --benches step,pz,swing,margins --corners tt

pytest: install tables
	$(BIN)/python -m pytest -q

test:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory pytest && \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory extracted || status=1; \
	$(BIN)/python -m fescue_sizer.runs build/signoff/ffbias build/signoff/ffota || status=1; \
	echo "== build/sim/ffota/summary.md"; cat build/sim/ffota/summary.md || status=1; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
