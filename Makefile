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

.PHONY: test pytest signoff step step-zero drift-mismatch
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

# the supply is named so that the low-supply drift row does not add a second pair of runs at tt
step: all
	signoff sim signoff/vetmux_biquad.toml step --corner tt --at vdd=1.2 --at vcm=0.6

# zero input at one corner and supply; the supply is named so that the low-supply row does not add a run
CORNER ?= tt
VDD ?= 1.2
VCM ?= 0.6
step-zero: all
	signoff sim records/records.toml step_zero --corner $(CORNER) --at vdd=$(VDD) --at vcm=$(VCM) --samples 0 \
	  --out build/records/step_zero_$(CORNER)_$(VDD)

# the drift after reset in eight fixed-seed mismatch samples at tt, outside CI (eight runs of about an hour)
JOBS ?= 8
drift-mismatch: all
	signoff sim records/records.toml step_zero --corner tt --at vdd=1.2 --at vcm=0.6 --samples 8 -j $(JOBS) --out build/records/drift_mismatch

# crossings of the ranges, outside CI: each block's shortest bench once at each crossing, two at a time, without the mismatch rows
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := amps ota_open bias_op startup switches drivers injection e1_loop e1_settle sections

.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@rm -f build/crossings/failed
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done \
	  | xargs -P 2 -L 1 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0_$$1 \
	      > build/crossings/$$0_$$1.log 2>&1 || echo "$$0 $$1" >> build/crossings/failed'
	@for corner in $(CROSSING_CORNERS); do grep -h '^row ' build/crossings/*_$$corner.log; done
	@if [ -s build/crossings/failed ]; then echo "runs that failed (bench, corner):"; cat build/crossings/failed; exit 1; fi
