PDK_ROOT ?= /opt/pdk
CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CELLS := vi_stage mirror_array cg_stage sf_buffer bias_gm
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, so it gets a home of its own
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut short"; rm -f $@; exit 1; }

# block testbench at one corner, in its own run folder
block-%: build/netlist/%.spice
	@mkdir -p build/blocks/$*
	echo ".lib $(KITLIB) $(CORNER)" > build/blocks/$*/models.spice
	cd build/blocks/$* && ngspice -b $(CURDIR)/benches/blocks/$*.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ = ' run.log; exit $$status

clean:
	rm -rf build
