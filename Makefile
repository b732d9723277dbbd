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
