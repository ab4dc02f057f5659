PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
TCLSH ?= tclsh
CELLS := ota cmfb bias tgate lshift clkgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEDULES := $(patsubst %,build/benches/%.inc,integrate settle gain pdcur startup)

.PHONY: all netlists logic schedules run test signoff clean

all: netlists logic schedules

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

clean:
	rm -rf build
