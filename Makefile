PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
TCLSH ?= tclsh
CELLS := ota cmfb bias tgate lshift clkgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEDULES := $(patsubst %,build/benches/%.inc,integrate settle gain pdcur startup recover model)
LAYOUTS := ota cmfb
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists logic schedules layout pictures run test signoff crossings currents model-ramp clean

all: netlists logic schedules layout

netlists: $(NETLISTS)

# every leaf cell as a real subcircuit; xschem reads the kit's rc through
# ./xschemrc. The children that xschem appends are cut, because the listed
# cells are netlisted one by one and included together.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym) xschemrc
	@mkdir -p build/xschem/full $(HOME)/.xschem
	PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x --rcfile xschemrc \
	  --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory' -o build/xschem/full $< >/dev/null
	awk '/^\.subckt /{own = ($$2 == "$*")} own || !/^\.subckt /{if (own || !seen) print} /^\.ends/{if (own) seen = 1; own = 0}' \
	  build/xschem/full/$*.spice > $@
	@grep -q '^\.subckt $* ' $@

logic: build/logic/wake_seq.spice

build/logic/wake_seq.spice: rtl/wake_seq.sv scripts/synth_wake_seq.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp OUT=$@ LIBERTY=$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  CELLS=$(STDCELL)/spice/sg13g2_stdcell.spice yosys -q -c scripts/synth_wake_seq.tcl

layout: $(LAYOUTS:%=build/layout/%.gds)

# each drawn cell from its Magic script, run in build/layout, which writes
# CELL.mag and CELL.gds there
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -n 20 build/layout/$*.log; exit 1; }

# layout pictures for the documentation, committed with this rule
PYTHON_EXE ?= python3
pictures: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout_png.py $< $@

schedules: $(SCHEDULES)

# pin waveforms of the transient benches
build/benches/%.inc: tcl/schedule.tcl
	@mkdir -p build/benches
	$(TCLSH) tcl/schedule.tcl $* > $@.tmp && mv $@.tmp $@

# the whole macro at typical: wake-up, integration, power
run: all
	signoff sim signoff/pop_slew.toml integrate --corner tt

test: all
	$(TCLSH) tests/tcl/all.tcl

signoff: all
	signoff run signoff/pop_slew.toml

# outside CI: each block's shortest benches at the crossings of the
# specification's ranges, and the OTA's device currents on the schematic
crossings: all
	signoff run signoff/sweeps/corners.toml | tee build/corners.log

CURRENT_CORNERS := tt slow_cold slow_hot fast_hot
currents: all
	@rm -f build/currents.log
	for corner in $(CURRENT_CORNERS); do \
	  for bench in currents_ready currents_step; do \
	    signoff sim signoff/sweeps/currents.toml $$bench --schematic --corner $$corner | tee -a build/currents.log || exit 1; \
	  done; \
	done

# outside CI: the model alone over a 10,000-cycle ramp, with its typical
# parameters or PARAMETERS="name=value ..." in SI units
model-ramp: build/benches/ramp.inc
	$(TCLSH) tcl/model_ramp.tcl build/model_ramp $(PARAMETERS)

clean:
	rm -rf build
