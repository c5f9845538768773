PDK_ROOT ?= /opt/pdk
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CELLS := vi_stage mirror_array cg_stage sink_servo sf_buffer bias_gm
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all netlists deps test typical signoff check clean crossings mismatch layout extracted plot wires model datasheet reach

BENCHES := steps trim supply startup servo recovery bias_loop headroom tran sparam p1db reference restart model

all: netlists model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, so it gets a home of its own
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut short"; rm -f $@; exit 1; }

# the verilog-a model, compiled for ngspice's osdi
model: build/model/bukas.osdi

build/model/bukas.osdi: model/bukas.va
	@mkdir -p build/model
	openvaf $< -o $@

# block testbench at one corner, in its own run folder
block-%: build/netlist/%.spice
	@mkdir -p build/blocks/$*
	echo ".lib $(KITLIB) $(CORNER)" > build/blocks/$*/models.spice
	cd build/blocks/$* && ngspice -b $(CURDIR)/benches/blocks/$*.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ = ' run.log; exit $$status

# the drawn mirror array, from its script
layout: build/layout/mirror_array.gds

build/layout/mirror_array.gds: layout/mirror_array.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mirror_array.tcl > build/layout/mirror_array.log 2>&1 \
	  || { tail -20 build/layout/mirror_array.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/mirror_array.log; echo "no layout written"; exit 1; }

# magic's extraction, matched to the schematic, with its parallel units
# joined so that every row of the amplifier can run on it
extracted: build/joined/mirror_array.spice

build/joined/mirror_array.spice: build/layout/mirror_array.gds build/netlist/mirror_array.spice bukas/extract.py
	signoff extract signoff/mirror_array.toml mirror_array
	python3 -m bukas.extract build/extracted/mirror_array.spice $@

# the same extraction with wire resistance, joined the same way
build/joined_rc/mirror_array.spice: build/layout/mirror_array.gds build/netlist/mirror_array.spice bukas/extract.py
	signoff extract signoff/mirror_array.toml -D wires=rc --to build/extracted_rc mirror_array
	python3 -m bukas.extract build/extracted_rc/mirror_array.spice $@

# steps and headroom at the corners where the array's margins are thinnest,
# and the array's own steps, on the extraction with wire resistance,
# outside CI
WIRE_CORNERS := tt,ss_hot,ss_hot_rlow,ff_hot_lv
wires: netlists build/joined_rc/mirror_array.spice
	@rm -rf build/wires
	@status=0; \
	  signoff sim signoff/bukas.toml steps headroom --corner $(WIRE_CORNERS) --samples 0 -j 1 \
	    -D own=build/joined_rc/mirror_array.spice --out build/wires/bukas || status=1; \
	  signoff sim signoff/mirror_array.toml array --corner tt,ss_hot --samples 0 -j 1 \
	    -D own=build/joined_rc/mirror_array.spice --out build/wires/array || status=1; \
	  exit $$status

plot: doc/mirror_array_layout.png

doc/mirror_array_layout.png: build/layout/mirror_array.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# plots of doc/datasheet.rst, from the trim bench at the specification's
# five corners, the compression bench at tt, decks on the same netlists and
# the model bench at every process of the kit (doc/datasheet.toml) over
# temperature; outside CI, and the PNG files are committed. signoff sim exits 1 when a
# row misses (gain_drift does at ss_cold), so a run goes on only where the
# log shows a missed row, and the plot script fails on any bench that left
# no figures
DATASHEET_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DATASHEET_PROCESSES := tt,ss_nominal,ff_nominal,sf_nominal,fs_nominal
datasheet: netlists extracted model doc/mirror_array_layout.png
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --no-cache-dir -q matplotlib
	@rm -rf build/datasheet; mkdir -p build/datasheet
	signoff sim signoff/bukas.toml trim --corner $(DATASHEET_CORNERS) --samples 0 -j 2 \
	  --out build/datasheet/trim > build/datasheet/trim.log 2>&1 || grep '^row .*missed' build/datasheet/trim.log
	signoff sim signoff/bukas.toml p1db --corner tt --samples 0 -j 2 \
	  --out build/datasheet/p1db > build/datasheet/p1db.log 2>&1 || grep '^row .*missed' build/datasheet/p1db.log
	signoff sim doc/datasheet.toml model --corner $(DATASHEET_PROCESSES) --at vdd=1.8 \
	  --at temp=-40,-10,27,60,105 --samples 0 -j 3 \
	  --out build/datasheet/model > build/datasheet/model.log 2>&1 || grep '^row .*missed' build/datasheet/model.log
	python3 -m bukas.datasheet plots build/datasheet doc

# the trim's reach at the production point, 27 C and 1.8 V, at every process
# with low, nominal and high passives (doc/reach.toml), and the untrimmed
# gain split by block; outside CI, and the tables go into doc/corners.rst
REACH_POINTS = $(shell python3 -m bukas.reach corners)
reach: netlists extracted
	@rm -rf build/reach
	signoff sim doc/reach.toml reach --corner $(REACH_POINTS) --samples 0 -j 2 \
	  --out build/reach > build/reach.log 2>&1 || { tail -20 build/reach.log; exit 1; }
	python3 -m bukas.reach table build/reach > build/reach/tables.rst; status=$$?; \
	  cat build/reach/tables.rst; exit $$status

deps:
	@python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --no-cache-dir -q pytest

test: deps
	python3 -m pytest -q tests

# every bench once at the typical corner, with its figures
typical: netlists extracted model
	@for bench in $(BENCHES); do signoff sim signoff/bukas.toml $$bench --corner tt || exit 1; done

# block benches and the trim at the crossings kept as corners; a failing bench
# is recorded and the run goes on
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_rlow ss_hot_rlow ff_cold_rhigh ff_hot_rhigh ff_hot_lv_rhigh
CROSSING_BENCHES := steps startup supply servo bias_loop headroom trim
crossings: netlists extracted
	@rm -rf build/crossings; mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim signoff/bukas.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 1 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	  grep -E '^(row|[a-z]+ [a-z_]+:)' build/crossings/$$corner.log; done; exit $$status

# steps over 300 fixed-seed mismatch samples at tt, outside CI
mismatch: netlists extracted
	@rm -rf build/mismatch
	signoff sim signoff/bukas.toml steps --corner tt --samples 300 -j 2 \
	  --out build/mismatch > build/mismatch.log 2>&1; status=$$?; \
	  python3 -m bukas.spread build/mismatch 300 || status=1; exit $$status

signoff: netlists extracted model
	@status=0; \
	  signoff run signoff/mirror_array.toml || status=1; \
	  signoff run signoff/bukas.toml || status=1; \
	  echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
