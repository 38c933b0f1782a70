# ilmdice make targets. signoff does the simulation and judging; see README.

CONFIG := signoff/ilmdice.toml
JOBS ?= 5
SIM := signoff sim $(CONFIG)
MACRO_BENCHES := pattern_cb pattern_inv access rw250
BLOCK_BENCHES := race seu_hold seu_read seu_bitline leak qcrit_pair replica spacing sense

include mk/rtl.mk

.PHONY: all typ corners crossings mc seu check test benches layout pex model logic sheet clean

all: typ

benches: rtl
	python3 scripts/gen_benches.py

# every bench at the typical corner, mismatch rows left out
typ: rtl layout
	$(SIM) $(MACRO_BENCHES) $(BLOCK_BENCHES) --corner tt --samples 0 -j $(JOBS)

# every bench at the five corners of the specification
corners: rtl layout
	$(SIM) $(MACRO_BENCHES) $(BLOCK_BENCHES) --samples 0 -j $(JOBS)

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

# the timed model's parameters fitted at the five corners, and their table
model: rtl layout
	$(SIM) model -j $(JOBS)
	@mkdir -p build/model
	python3 scripts/model_table.py build/signoff/ilmdice.sim.model/spec/model > build/model/parameters.md
	@cat build/model/parameters.md

logic sheet:
	@echo "make $@: not built yet; it comes with the logic flow and the datasheet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
