PYTHON_EXE ?= python3
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/netlist/%.spice)

.PHONY: all netlists rtl layout clean
all: netlists rtl layout

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch > /dev/null
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1)

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

layout: build/gds/e1_slice.gds

# Magic writes no EXTBlock over poly resistors, so extblock.py adds it to the GDS
build/gds/e1_slice.gds: layout/e1_slice.tcl layout/extblock.py spice/e1_slice.spice $(NETLISTS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/e1_slice.tcl > build/e1_slice_magic.log 2>&1 \
	  || (tail -n 20 build/e1_slice_magic.log; exit 1)
	@grep -q '^e1_slice: ' build/e1_slice_magic.log || (tail -n 20 build/e1_slice_magic.log; echo "Magic did not finish the layout"; exit 1)
	$(PYTHON_EXE) layout/extblock.py $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff step step-drift
test: all
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	python3 -m pytest -q tests

step: all
	signoff sim signoff/vetmux_biquad.toml step --corner tt

step-drift: all
	signoff sim signoff/vetmux_biquad.toml step_drift --corner tt
