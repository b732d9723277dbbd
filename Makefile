XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl clean
all: netlists rtl

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1)

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

clean:
	rm -rf build
