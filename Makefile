PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
TCLSH ?= tclsh
CELLS := ota cmfb bias tgate lshift clkgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEDULES := $(patsubst %,build/benches/%.inc,integrate settle gain pdcur startup recover second_state model)
LAYOUTS := ota cmfb
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists logic schedules layout pictures plots table noise noise-shares offset class-a run test signoff crossings currents model-ramp clean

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
# CELL.mag and CELL.gds there. Magic reports a Tcl error in the script and
# carries on with the next command, so the log is searched for them.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -n 20 build/layout/$*.log; exit 1; }
	@! grep -E "wrong # args|invalid command name|can't read|no such variable" build/layout/$*.log || \
	  { rm -f $@; echo "Tcl errors in build/layout/$*.log"; exit 1; }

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

# datasheet curves, outside CI: each plot's runs under build/runs, one
# bench at one corner a run, on the extracted ota and cmfb
PLOT_CORNERS := tt slow_cold slow_hot fast_hot
RUNS := build/runs
BUILT := $(NETLISTS) build/logic/wake_seq.spice $(SCHEDULES) $(LAYOUTS:%=build/layout/%.gds)
raw = $(RUNS)/$(1)_$(2)/spec/$(1)/$(2)/$(1).raw

# a row that a run misses does not stop the plots, which need its record
define run_rule
$(call raw,$(1),$(2)): benches/$(1).sp $(BUILT)
	-signoff sim $(3) $(1) --corner $(2) --samples 0 -j 1 --out $(RUNS)/$(1)_$(2)
	@test -s $$@ || { echo "$$@ was not written"; exit 1; }
endef
$(foreach corner,$(PLOT_CORNERS),$(eval $(call run_rule,settle,$(corner),signoff/pop_slew.toml)))
$(foreach corner,$(PLOT_CORNERS),$(eval $(call run_rule,stb,$(corner),signoff/pop_slew.toml)))
$(foreach corner,$(PLOT_CORNERS),$(eval $(call run_rule,gain_sweep,$(corner),signoff/sweeps/datasheet.toml)))
$(eval $(call run_rule,gain,tt,signoff/pop_slew.toml))
$(eval $(call run_rule,integrate,tt,signoff/pop_slew.toml))

PLOTS := doc/step_response.png doc/loop_gain.png doc/gain_level.png doc/wake_up.png
plots: $(PLOTS) pictures

doc/step_response.png: scripts/plots.tcl $(foreach corner,$(PLOT_CORNERS),$(call raw,settle,$(corner)))
	$(TCLSH) scripts/plots.tcl step $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=$(call raw,settle,$(corner)))

doc/loop_gain.png: scripts/plots.tcl $(foreach corner,$(PLOT_CORNERS),$(call raw,stb,$(corner)))
	$(TCLSH) scripts/plots.tcl loop $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=$(call raw,stb,$(corner)))

doc/gain_level.png: scripts/plots.tcl $(foreach corner,$(PLOT_CORNERS),$(call raw,gain_sweep,$(corner))) $(call raw,gain,tt)
	$(TCLSH) scripts/plots.tcl gain $@ $(foreach corner,$(PLOT_CORNERS),$(corner)=$(call raw,gain_sweep,$(corner))) \
	  "bench_levels_tt=$(call raw,gain,tt)"

doc/wake_up.png: scripts/plots.tcl $(call raw,integrate,tt)
	$(TCLSH) scripts/plots.tcl wake $@ "integrate_tt=$(call raw,integrate,tt)"

# the datasheet's electrical and model tables from one signoff run's
# spec/values.csv and model logs
TABLE_RUN ?= build/signoff/pop_slew
TABLE_LABEL ?= signoff run in $(TABLE_RUN)
table:
	$(TCLSH) scripts/datasheet_table.tcl $(TABLE_RUN) "$(TABLE_LABEL)" > doc/datasheet_table.rst.tmp
	mv doc/datasheet_table.rst.tmp doc/datasheet_table.rst
	$(TCLSH) scripts/model_table.tcl $(TABLE_RUN) "$(TABLE_LABEL)" > doc/datasheet_model.rst.tmp
	mv doc/datasheet_model.rst.tmp doc/datasheet_model.rst

# a failed run must stop these loops, not the tee behind it
noise noise-shares offset class-a: SHELL := /bin/bash
noise noise-shares offset class-a: .SHELLFLAGS := -o pipefail -c

# input-referred noise estimate of the integrator frozen in phase 2, and
# the kT/C check of the switches that it rests on
noise: all
	@rm -f build/noise.log
	for corner in $(PLOT_CORNERS); do \
	  for bench in switch_noise noise; do \
	    signoff sim signoff/sweeps/datasheet.toml $$bench --corner $$corner --samples 0 -j 1 \
	      --out $(RUNS)/$${bench}_$$corner | tee -a build/noise.log || exit 1; \
	  done; \
	done

# each device group's part of that noise, on the schematics alone, since
# the extracted devices are renumbered
noise-shares: all
	@rm -f build/noise_shares.log
	for corner in $(PLOT_CORNERS); do \
	  out=$(RUNS)/noise_schematic_$$corner; \
	  signoff sim signoff/sweeps/datasheet.toml noise --schematic --corner $$corner --samples 0 -j 1 \
	    --out $$out | tee -a build/noise_shares.log || exit 1; \
	  echo "shares at $$corner, schematic" | tee -a build/noise_shares.log; \
	  $(TCLSH) tcl/noise_shares.tcl $$out/spec/noise/$$corner/noise_devices.raw \
	    $$out/spec/noise/$$corner/noise_total.raw | tee -a build/noise_shares.log || exit 1; \
	done

# untrimmed offset and gain error over the settle bench's mismatch samples
offset: all
	signoff sim signoff/pop_slew.toml settle --corner slow_cold --samples 30 -j 1 --out $(RUNS)/settle_mismatch
	$(TCLSH) tcl/offset.tcl $(RUNS)/settle_mismatch/spec/settle/slow_cold_sample_*/settle.raw | tee build/offset.log

# class AB against the class A copy of the OTA (tests/cases/ota_class_a.patch)
# at equal quiescent current, both from their schematics. The copy's sink
# gate voltage is the one measured on the class AB schematic at each corner.
# A row that the class AB settle run misses does not stop the loop, since
# only its record is used here.
CLASS_A_CORNERS := tt slow_hot
class-a: all
	@rm -f build/class_a.log
	for corner in $(CLASS_A_CORNERS); do \
	  signoff sim signoff/sweeps/datasheet.toml sink_bias --schematic --corner $$corner --samples 0 -j 1 \
	    --out $(RUNS)/sink_bias_ab_$$corner | tee -a build/class_a.log || exit 1; \
	  gate=$$(sed -n 's/^sink_gate_v = //p' $(RUNS)/sink_bias_ab_$$corner/spec/sink_bias/$$corner/run.log); \
	  test -n "$$gate" || { echo "no quiescent sink gate voltage at $$corner"; exit 1; }; \
	  rm -rf build/class_a/$$corner && mkdir -p build/class_a/$$corner && cp $(NETLISTS) build/class_a/$$corner/; \
	  patch -s build/class_a/$$corner/ota.spice tests/cases/ota_class_a.patch || exit 1; \
	  sed -i "s/{sink_gate_v}/$$gate/" build/class_a/$$corner/ota.spice; \
	  signoff sim signoff/sweeps/class_a.toml sink_bias settle -D copy=$$corner --schematic --corner $$corner \
	    --samples 0 -j 1 --out $(RUNS)/class_a_$$corner | tee -a build/class_a.log || exit 1; \
	  { signoff sim signoff/pop_slew.toml settle --schematic --corner $$corner --samples 0 -j 1 \
	    --out $(RUNS)/settle_ab_$$corner || true; } | tee -a build/class_a.log; \
	  test -s $(RUNS)/settle_ab_$$corner/spec/settle/$$corner/settle.raw || exit 1; \
	done
	$(TCLSH) scripts/plots.tcl step doc/class_ab_step.png \
	  $(foreach corner,$(CLASS_A_CORNERS),class_AB_$(corner)=$(RUNS)/settle_ab_$(corner)/spec/settle/$(corner)/settle.raw drives_held_$(corner)=$(RUNS)/class_a_$(corner)/spec/settle/$(corner)/settle.raw)

# outside CI: the model alone over a 10,000-cycle ramp, with its typical
# parameters or PARAMETERS="name=value ..." in SI units
model-ramp: build/benches/ramp.inc
	$(TCLSH) tcl/model_ramp.tcl build/model_ramp $(PARAMETERS)

clean:
	rm -rf build
