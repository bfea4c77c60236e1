PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := eq_bias eq_dead_time eq_switches eq_cap_bank eq_sink eq_comparator
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlist cosim layout picture plots patterns test equalize range crossings flow clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	@test -s $@

# Magic writes the GDS into its working folder; the old one is removed first, so a
# script that stops early leaves no stale layout behind
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common/drawing.tcl
	@mkdir -p build/layout && rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@

# vlnggen names the library after the first *.v argument, so with only .sv
# sources it writes a bare ".so", which is renamed here
COSIM_SOURCES := rtl/eq_sequencer.sv rtl/eq_sequencer_cosim.sv

cosim: build/cosim/eq_sequencer.so

build/cosim/eq_sequencer.so: $(COSIM_SOURCES)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module eq_sequencer_cosim \
	  $(COSIM_SOURCES:%=$(CURDIR)/%)
	mv build/cosim/.so $@
	@test -s $@

# plots of the datasheet from the specification runs of signoff, committed in doc/
plots:
	python3 scripts/datasheet_plots.py build/signoff/nelvane/spec --out doc

# engine patterns are committed; this rewrites them from their generator
patterns:
	python3 scripts/patterns.py tests/cases/patterns

test: all
	python3 -m pytest -q tests

# the main job: the whole circuit with pseudo-random engine data at typical
equalize: all
	signoff sim signoff/nelvane.toml equalize --corner typical

# range changes both ways at each phase position, at full low-range load and 1.08 V
range: all
	signoff sim signoff/nelvane.toml range --corner typical,slow_cold,fast_cold --at vdd=1.08

# picture of the drawn blocks, committed as doc/eq_cell_blocks.png
picture: layout
	python3 scripts/layout_png.py build/layout doc/eq_cell_blocks.png --width 1000

# block benches and headroom at the crossings of the specification's ranges, outside CI
crossings: all layout
	signoff sim benches/crossings.toml comparator switches dead_time sink coupling headroom \
	  --corner slow_cold_bcs,fast_hot_low,typical_wcs_high --samples 0 --out build/signoff/crossings

# the sequencer through the stock OpenROAD flow, work folders in build/flow
flow:
	sh flow/run.sh

clean:
	rm -rf build
