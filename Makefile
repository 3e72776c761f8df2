# MARIS build and test

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CORNER ?= tt

.PHONY: all netlists layout test sim plots clean crossings

all: netlists

netlists: $(NETLISTS)

# xschem exits non-zero on warnings, so the netlist itself is checked
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$${HOME:-/root}/.xschem"
	@rm -f $@
	-PDK=ihp-sg13g2 xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; exit 1; }
	@! grep -n "IS MISSING" $@ || { echo "missing symbol in $*"; rm -f $@; exit 1; }

# one bench at one corner while designing: make sim BENCH=hc CORNER=tt
sim: netlists
	signoff sim signoff/maris.toml $(BENCH) --corner $(CORNER)

# drawn cells, one Magic Tcl script each, GDS under build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout for $*"; exit 1; }

test: netlists layout
	python3 -m pytest -q tests
	signoff run signoff/drivers.toml
	signoff run signoff/rnet.toml
	signoff run signoff/maris.toml

# datasheet pictures from the run of `make test` (needs matplotlib) and the drawn cells
plots: layout
	PYTHONPATH=python python3 -m maris.plots build/signoff/maris doc
	PYTHONPATH=python $(PYTHON_EXE) -m maris.layout_png build/layout/drivers.gds doc/drivers_layout.png 600
	PYTHONPATH=python $(PYTHON_EXE) -m maris.layout_png build/layout/rnet.gds doc/rnet_layout.png 400

clean:
	rm -rf build

# trim search for co-simulation in the chip bench
build/logic/trim_search.vvp: rtl/trim_search.sv benches/trim_search_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -s trim_search_cosim -o $@ $^

netlists: build/logic/trim_search.vvp

# trim search: Verilator bench against the reference model, then the Icarus reset test
LOGIC_BENCH := tests/logic/bench.cpp tests/logic/reference.h tests/logic/ring.h

.PHONY: logic flow

logic: build/logic/verilator/bench build/logic/reset_test.vvp
	@build/logic/verilator/bench
	@vvp -n build/logic/reset_test.vvp

# The state register has three unused encodings, which Verilator reports as an incomplete case.
build/logic/verilator/bench: rtl/trim_search.sv $(LOGIC_BENCH)
	@mkdir -p build/logic
	@verilator --cc --exe --build -j 2 -Wno-CASEINCOMPLETE --top-module trim_search \
	  -Mdir build/logic/verilator -CFLAGS "-O1 -std=c++17 -I$(CURDIR)/tests/logic" -o bench \
	  rtl/trim_search.sv tests/logic/bench.cpp >build/logic/verilator.log 2>&1 \
	  || { tail -30 build/logic/verilator.log; exit 1; }

build/logic/reset_test.vvp: rtl/trim_search.sv tests/logic/reset_test.sv
	@mkdir -p build/logic
	@iverilog -g2012 -s reset_test -o $@ $^

# trim search through the kit's stock OpenROAD flow, slow and fast corners
flow:
	@bash flow/run.sh

# Long records through the model, with parameters from one run of the model
# bench and the ring's frequencies from one ring run at tt: 2000 mismatch draws
# of the units and the trim code's range.
MODEL_CONFIG ?= signoff/maris.toml
# commit named in the records, taken when make starts; documents do not count as changes
RECORD_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD -- . ":(exclude)doc" 2>/dev/null || echo " with local changes")
.PHONY: model-sweep

model-sweep: netlists layout
	signoff sim $(MODEL_CONFIG) model --corner tt --samples 0 --out build/signoff/model_sweep
	signoff sim $(MODEL_CONFIG) ring --corner tt --out build/signoff/model_sweep_ring
	@mkdir -p doc/records
	PYTHONPATH=python python3 -m maris.model_sweep build/signoff/model_sweep/spec/model/tt \
	  build/signoff/model_sweep_ring/spec/ring/tt doc/records/model_sweep.txt \
	  --commit "$(RECORD_COMMIT)" --command "make model-sweep MODEL_CONFIG=$(MODEL_CONFIG)"

# The chip bench with RST_N released before the rail settles, at tt; its reset
# margin must come out negative. About 750,000 Newton iterations, so CI leaves it out.
.PHONY: early-reset

early-reset: netlists layout
	signoff sim tests/cases/early_reset.toml chip_early_reset --corner tt --out build/signoff/early_reset
	@mkdir -p doc/records
	PYTHONPATH=python python3 -m maris.results record build/signoff/early_reset chip_early_reset \
	  doc/records/early_reset.txt --commit "$(RECORD_COMMIT)" --command "make early-reset"

# The chip bench with the counter started 1 us after RST_N by a stand-in for
# the search, at tt, for trying simulator settings; about 116,000 Newton
# iterations, outside CI
.PHONY: count-release

build/logic/count_release.vvp: tests/cases/count_release.sv
	@mkdir -p build/logic
	iverilog -g2012 -s count_release -o $@ $<

count-release: netlists layout build/logic/count_release.vvp
	signoff sim tests/cases/count_release.toml chip_count_release --corner tt --out build/signoff/count_release

# One bench at the four crossings that the specification's ranges allow
# beyond the sign-off corners, without mismatch, outside CI:
# make crossings BENCH=amp_loop
CROSSINGS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs

crossings: netlists layout
	@mkdir -p doc/records build/crossings
	@{ echo "# $(BENCH) at the crossings of benches/crossings.toml, written by make crossings BENCH=$(BENCH) at commit $(RECORD_COMMIT)"; \
	  for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $(BENCH) --corner $$corner --samples 0 --out build/crossings/$(BENCH)_$$corner \
	      >build/crossings/$(BENCH)_$$corner.txt || { cat build/crossings/$(BENCH)_$$corner.txt >&2; exit 1; }; \
	    grep -v "^Not a sign-off" build/crossings/$(BENCH)_$$corner.txt; \
	  done; } >build/crossings/$(BENCH).txt
	@mv build/crossings/$(BENCH).txt doc/records/crossings_$(BENCH).txt
	@cat doc/records/crossings_$(BENCH).txt
