# ilmdice make targets. signoff does the simulation and judging; see README.

CONFIG := signoff/ilmdice.toml
JOBS ?= 5
SIM := signoff sim $(CONFIG)
MACRO_BENCHES := pattern_cb pattern_inv access rw250
BLOCK_BENCHES := race seu_hold seu_read seu_bitline leak qcrit_pair replica spacing area sense model
LOGIC_BENCHES := logic flow

include mk/rtl.mk

.PHONY: all typ corners crossings mc seu check test benches layout pex model logic sheet fmax costs clean

all: typ

benches: rtl
	python3 scripts/gen_benches.py

# every bench at the typical corner, mismatch rows left out
typ: rtl layout
	$(SIM) $(MACRO_BENCHES) $(BLOCK_BENCHES) $(LOGIC_BENCHES) --corner tt --samples 0 -j $(JOBS)

# every bench at the five corners of the specification
corners: rtl layout
	$(SIM) $(MACRO_BENCHES) $(BLOCK_BENCHES) $(LOGIC_BENCHES) --samples 0 -j $(JOBS)

# each block's shortest bench at the crossings the ranges allow, outside CI
CROSSING_BENCHES := race seu_hold seu_bitline qcrit_pair sense access

crossings: rtl layout
	$(SIM) $(CROSSING_BENCHES) --corner ss_cold --at vdd=1.98 --samples 0 -j $(JOBS) --out build/crossings/ss_1v98
	$(SIM) $(CROSSING_BENCHES) --corner ff_hot --at vdd=1.62 --samples 0 -j $(JOBS) --out build/crossings/ff_1v62

# fixed-seed mismatch on the sense amplifier and one bitline pair
mc: rtl
	$(SIM) sense -j $(JOBS)

# single-node strikes, leakage and the pair's threshold charge at every corner
seu: rtl
	$(SIM) seu_hold seu_read seu_bitline leak qcrit_pair -j $(JOBS)

# unit tests of the project's own measurements, then the whole sign-off
test: rtl
	python3 -m pytest -q tests

check: test layout
	signoff run signoff/column.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# each bench's iterations, time points and analysis time in the last signoff run
costs:
	python3 scripts/bench_costs.py build/signoff/ilmdice

# DRC, LVS and extraction of the drawn cells
pex: layout
	signoff run signoff/column.toml -j $(JOBS)

# drawn cells, from the Magic script; Magic writes its scratch .mag files in build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/gds/ilm_column.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/ilm_column.tcl
	rm -rf build/layout build/gds
	mkdir -p build/layout
	cd build/layout && LAYOUT_OUT=../gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ilm_column.tcl </dev/null >magic.log 2>&1
	test -s $(LAYOUT_GDS)

# the timed model's parameters fitted at the five corners, and their table in the README
model: rtl layout
	$(SIM) model -j $(JOBS)
	python3 scripts/model_table.py build/signoff/ilmdice.sim.model/spec/model --readme README.md

# the logic bench and reset test in Icarus, then the sequencer's flow
logic: rtl
	$(SIM) $(LOGIC_BENCHES)

# Highest clock of each corner and read speed: benches/slice_rw.sp at every corner and a list of
# periods, outside CI (40 one-slice runs, about 15 minutes at two at a time). Writes doc/fmax.csv.
fmax: layout
	python3 scripts/fmax.py run -j 2

# The datasheet, from the values.csv of a signoff run (SHEET_VALUES) and doc/fmax.csv. It first
# runs slice_rw at tt and 125 MHz and seu_hold at tt and sf_hot for the plots. SHEET_RUN names
# the run in the tables, for example SHEET_RUN="the CI run of 1b8f54c".
SHEET_VALUES ?= build/signoff/ilmdice/spec/values.csv
SHEET_RUN ?=

sheet: layout
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 scripts/fmax.py config
	signoff sim build/fmax/slice_rw.toml slice_rw --corner tt --at period=8e-9 --samples 0 -j 1 --out build/sheet/timing
	signoff sim $(CONFIG) seu_hold --corner tt,sf_hot --samples 0 -j 2 --out build/sheet/strike
	python3 scripts/sheet_plots.py --values $(SHEET_VALUES) --fmax doc/fmax.csv \
		--timing build/sheet/timing/spec/slice_rw/tt_period_8e-09/slice_rw.txt --strike build/sheet/strike/spec/seu_hold
	python3 scripts/datasheet.py $(SHEET_VALUES) $(if $(SHEET_RUN),--run "$(SHEET_RUN)")

clean:
	rm -rf build
