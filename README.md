# pop-slew

pop-slew is a fully differential switched-capacitor integrator macro on IHP SG13G2, the first stage of a sensor hub's readout ADC. Each 10 MHz cycle it samples the differential input on 1 pF and adds half of it to the charge on 2 pF, so the output moves by 0.5 Vin,diff a cycle, and a 0.6 V differential step settles to 0.1% within 40 ns of the PHI2 edge. The amplifier is a class AB folded cascode whose NMOS input pair is driven at its sources by two flipped-voltage followers of the opposite input, with the output sinks tied to the followers' shunt gates. Around it sit a switched-capacitor common-mode loop, transmission-gate switches, a wide-swing cascode bias, level shifters, a clock generator and a wake-up sequencer in SystemVerilog. The analog part runs from VDDA (3.0 to 3.6 V, sg13_hv devices), the sequencer from VDDD (1.08 to 1.32 V, sg13g2_stdcell).

```
 PD ────────►┌──────────┐ en_in, amp_en_in,┌────────┐ en, amp_en, rst (VDDA level)
 PHI1 ──────►│ wake_seq │ rst_in ─────────►│ lshift │──────────────────────┐
             │  (VDDD)  │──► READY         └────────┘                      │
             └──────────┘                                                  ▼
 PHI1, PHI2 ►┌────────┐ p1 p1e p2 p2e and complements  ┌──────────────────────────────┐
             │ clkgen │───────────────────────────────►│ integrator                   │
             └────────┘                                │  INP ─S1(p1)─┐   ┌─S3(p2)─ vgn│
 IREF ──────►┌──────┐ vbnc vbp vbpc vbcm               │  VCM ─S2(p2)─┴Cs─┴─S4(p1e)─ VCM│
             │ bias │────────────────────────────────► │  vgn ──┬─ Ci ─┬── OUTP       │
             └──────┘                                  │        └─S5(rst)┘            │
                                                       │  ota, cmfb; the INN half is   │
 VCM ────────────────────────────────────────────────► │  the mirror image (vgp, OUTN) │
                                                       └──────────────┬───────────────┘
                                                             OUTP, OUTN ──► 1 pF each
```

## Results

| Row | Limit | Typical (tt) | Worst corner | Bench |
|---|---|---|---|---|
| model: 100 integrate phases of a ramp over ±1.0 V, model against transistors | ≤ 1 mV | 0.19 mV | 0.35 mV (fast_hot) | model |
| function_tt, function: 0.6 V step to 0.1%, whole macro after wake-up | ≤ 40 ns | 9.88 ns | 19.04 ns (slow_hot) | integrate |
| settle: both polarities, analog core | ≤ 40 ns | 9.78 ns | 18.48 ns (slow_hot) | settle |
| settle_mismatch: worst of 30 samples at slow_cold | ≤ 45 ns | | 16.13 ns (sample 16) | settle |
| gain: lowest over Vod −0.6 to 0.6 V | ≥ 66 dB | 76.3 dB | 74.8 dB (slow_hot) | gain |
| phase_margin: differential loop, phase 2 | ≥ 60° | 74.7° | 71.9° (fast_hot) | stb |
| cm_phase_margin: common-mode loop through the CMFB | ≥ 60° | 80.9° | 79.0° (slow_hot) | stb |
| wake: PD release to READY, first step checked | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | integrate |
| startup: both supply ramp orders | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | startup |
| recover_wake (project row): as wake, from OUTP, OUTN and vg forced to VDDA | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | recover |
| power: 10 normal cycles after READY | ≤ 3 mW | 2.00 mW | | integrate |
| pd_current: fast_hot, clocks and reference running | ≤ 2 µA | | 0.67 µA (fast_hot) | pdcur |
| sequencer_bench: self-checking sequencer bench around the model | 0 failures | 0 | | sequencer |
| sequencer_reset: outputs unknown after PD from an unknown state, RTL and cell netlist | 0 | 0 | | sequencer |
| flow_setup_slack: worst over the slow and fast Liberty, 5% derate, routed | ≥ 0 ns | | 9.263 ns | flow |
| flow_hold_slack: as above | ≥ 0 ns | | 0.121 ns | flow |
| flow_violations: route DRC | 0 | | 0 | flow |
| slew (stretch): worse polarity | ≥ 150 V/µs | 233 V/µs | 210 V/µs (slow_hot) | settle |
| settle_fine (stretch): 0.6 V step to 0.01% | ≤ 40 ns | 17.0 ns | | settle |

Figures from `signoff run signoff/pop_slew.toml` in the CI run of commit b6771b3 (`.ci/run` on a clean clone, every configuration SIGNOFF PASS; the run of commit dee18ee gave the same figures), with the OTA and the CMFB extracted from their drawn layouts (Magic) and every other cell simulated from its schematic, at the corners of the specification (tt; slow_cold ss −20 °C 3.0 V; slow_hot ss 85 °C 3.0 V; fast_hot ff 85 °C 3.6 V; VDDD 1.2, 1.08, 1.08 and 1.32 V). The model row compares the real-number model with those transistors. signoff's own table calls the transistor rows "met on the schematic", because part of each netlist is a schematic. A blank corner cell means the row is set at one corner only. The flow's slacks are the worse of its slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners: setup 9.263 ns at slow, 9.689 ns at fast, hold 0.355 ns at slow, 0.121 ns at fast. The sequencer bench's ten checks (synchroniser, en_timing, amp_en_timing, wake_count, wake_count_longest, ready_with_rst, ready_settled, pd_during_count, pd_short_pulse, clock_stopped) all passed. Other figures printed by the benches (not rows): DC gain at the range ends 69.7 dB (slow_hot), phase-1 margin 46.2° (fast_hot), peak reset loop gain −5.0 dB (slow_hot), output and vg common mode 1 ns before the PHI1 edge that raises READY within 11.9 mV of VCM (fast_hot; read at READY's edge, inside that edge's switching kick, 22.3 mV at slow_hot), input offset without mismatch under 0.1 µV. The clock generator and shifters also meet their own rows at the supply crossings (`signoff run signoff/crossings.toml`), and `make crossings` runs the analog rows at nine further crossings of the specification's ranges (doc/corners.rst). doc/datasheet.rst gives every row at every corner, the model's parameters, offset, noise and the class AB comparison.

The cells still simulated from their schematics carry estimated wire loads: `bias`, `clkgen` and, since commit 0dc1303, `tgate`, `lshift` and the sampling and integrating capacitors' plates and the vg and output routes of spice/integrator.spice, each argued there from a wire length and the kit's Magic capacitance rules. Those of commit 0dc1303 moved settle at tt from 9.781 to 9.797 ns, the slew rate from 233.2 to 226.8 V/µs and the phase margin from 74.7° to 75.0° (`signoff sim signoff/pop_slew.toml settle` and `stb --corner tt`, before and after that commit).

The settle bench takes its largest time step at 0.25 ns since commit 3454bb4 (0.1 ns before), which moved its figures by at most 0.08 ns at tt, and the recovery bench 0.5 ns since commit 91256e1 (design notes).

Against the schematics with estimated wire loads (CI run of commit 6fb3f39), the extracted cells (CI run of commit dec6f67) moved the settling figures at tt by more than 10% (settle 8.63 to 9.80 ns, function_tt 8.81 to 9.88 ns) and the worst corner by 7 to 8% (settle 17.30 to 18.51 ns, function 17.61 to 19.04 ns); the fast_hot phase margin fell from 73.3° to 71.9°. Every other row moved by 2% or less.

## Layout

`ota` and `cmfb` are drawn by one Magic Tcl script each (layout/ota.tcl, layout/cmfb.tcl), which places the kit's device generators and draws every wire by coordinates; `make layout` builds the .mag and GDS under build/layout. The pictures are made by `make pictures` (scripts/layout_png.py, KLayout's Python module) from those builds.

| Cell | Size | Area | DRC | LVS | Row on the extracted cell (tt, slow_cold, fast_hot) |
|---|---|---|---|---|---|
| ota | 70.0 × 56.1 µm | 3925.6 µm² | 0 errors | match | open-loop gain ≥ 66 dB: 76.2, 76.8, 75.2 dB (signoff/ota.toml) |
| cmfb | 93.0 × 38.9 µm | 3617.7 µm² | 0 errors | match | common-mode sense error ≤ 20 mV: 11.6, 10.8, 13.4 mV (signoff/cmfb.toml) |

The open-loop bench of the drawn OTA takes its bias lines from the `bias` cell's schematic, which the deck includes itself because a configuration of kind analog fails a row whose listed cell has no layout; `signoff sim signoff/ota.toml ota_ac` with the deck of commit d7f13b3 gave 76.6, 77.1 and 75.8 dB at tt, slow_cold and fast_hot (76.2, 76.8 and 75.2 dB in the table came from ideal bias lines).

![OTA layout](doc/ota_layout.png)

![CMFB layout](doc/cmfb_layout.png)

The input pair is a two-row common centroid (ABBAABBA over BAABBAAB) with a dummy at each row end; the follower groups are interleaved ABBA, the folding sources and cascodes ABAB. Every NMOS group sits in a substrate tie ring and every PMOS group in an NWell ring of well ties. The device rows are centred on one axis, but the routing is not a mirror image: both folding-node lanes run on the left and both vg lanes on the right. The rule script (`tclsh tcl/layout_rules.tcl build/layout/ota.gds build/layout/cmfb.gds`, run in CI) prints the worst LU.b distance, 3.50 µm in `ota` and 3.15 µm in `cmfb` (at most 20 µm), and no wide-metal spacing violation in either.

Wiring capacitance of each net, summed over every extracted capacitor on it (to the supplies and to other nets; the device junctions are in the transistor models), against twice the schematic's estimate (the plan's budget): vgp/vgn 29.4/28.2 fF (40), outp/outn 21.2/21.8 fF in `ota` (60), ap/an 16.7/15.8 fF and bp/bn 19.2/18.6 fF (20), but xp/xn 43.9/44.1 fF (30) and the `cmfb` net 51.9 fF in `ota` plus 24.0 fF in `cmfb` (30). Each folding node runs from the input pair up to the M3/M4 and M13/M14 rows: about 10 fF of it is to the VDDA well under the M3/M4 row, 6.2 fF to the other folding node and 3 to 6 fF each to `cmfb`, vg, the output and the cascode lines. The `cmfb` net has 40 fF to VDDA, and 18 fF of that is the M3/M4 channel area itself (42 fingers of 5 × 1 µm): the kit's Magic extraction rules count poly over well at 87 aF/µm² for transistor gates too (their `allpoly` holds the FET types), on top of the gate capacitance in the transistor model. One 5 µm wide hv PMOS placed alone by the kit's generator and extracted by Magic with the kit's rules (`extract all`, `ext2spice cthresh 0`, a one-off run not kept in the project) gave 0.60, 1.14 and 2.21 fF from gate to well at l = 1, 2 and 4 µm. Without that share the `cmfb` net in `ota` has about 34 fF of wiring. Both overruns stand in signoff/pending. Read from the extracted netlists of the CI runs of commits dec6f67 and 99c365a (build/signoff/pop_slew/netlists).

In `cmfb` the two halves are routed as mirror images: outp leaves at the left edge and outn at the right, each on a 34.3 µm Metal3 track with a 4.3 µm Metal4 drop to its sense capacitor, and the `VCM` track runs under both. Their extracted wiring is 22.1 fF on outp and 22.1 fF on outn, 1.3 fF of each to the `cmfb` net. Up to commit f5ff8da both outputs left at the right edge, so the outp track crossed the whole cell (80.3 µm of Metal3 against 34.3 µm) and carried 28.6 fF against 23.2 fF on outn. Both pairs of figures are read from the extracted netlists of `signoff sim signoff/cmfb.toml cmfb_sense --corner tt` on commits f5ff8da and a038ddd; the row figures in the table come from the same command at each corner on commit a038ddd.

## Model

model/pop_slew_model.sv is a real-number SystemVerilog model of the integrator, cycle by cycle, with the gain as a curve over the output, the static gain error, the charge added each cycle (as an input offset), the settling tail with its amplitude after the slewing, the slew rate of each polarity, the output's move between phases and the output common-mode error. model/pop_slew_cosim.sv puts it behind one input vector (PHI1, PHI2, rst and the differential input in µV) and one output vector (the output in µV) for ngspice's d_cosim with Icarus. The model bench (tcl/model.tcl) runs one transient of `pop_slew_core` a corner, fits every parameter from its stretched phases, runs the same input through the model and prints `error_mv`, the worst difference over 100 integrate phases of a ramp over ±1.0 V, with the cycle and level where it arises. doc/datasheet.rst lists the parameters at each corner.

## Sequencer and flow

`wake_seq` (rtl/wake_seq.sv) is checked by a self-checking Icarus testbench around the RTL and the model (benches/wake_seq_tb.sv), which prints each check by name and `failures`, and by a reset test (benches/wake_seq_reset_tb.sv) that starts every flop unknown, holds PD and counts the outputs that are not 0 or 1, on the RTL and on the kit-cell netlist that the transistor benches simulate. tcl/sequencer.tcl runs both. flow/wake_seq.tcl runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, config in flow/config.mk and flow/wake_seq.sdc) on the same RTL to a routed database under build/flow, then extracts it and times it at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5% derate, and prints the worst setup and hold slack and the route DRC count.

## Ports

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | sequencer, pin gates and level-shifter inputs |
| VSS | ground | 0 V | one ground for both domains |
| INP, INN | input | VCM ± 0.6 V | differential input, sampled on Cs |
| VCM | input | 1.5 V | common mode of input, virtual ground and output |
| OUTP, OUTN | output | VCM ± 0.6 V linear | integrator output, 1 pF load each |
| IREF | input | 10 µA into the pin | reference current, blocked in power-down |
| PHI1, PHI2 | input | VDDD logic | non-overlapping 10 MHz phases |
| PD | input | VDDD logic | power-down, active high, also the sequencer's reset |
| READY | output | VDDD logic | high when the integrator is usable |

PD must be high while the supplies ramp.

The leaf cells keep the ports of the architecture, with two changes. `vbn` of `bias` is left unconnected inside `ota`, whose output sinks take their gates from the followers' shunt devices, and the `en` port of `ota` is unused, because the CMFB's reset holds `cmfb` at `vbcm`. The amplifier is enabled by its own signal, `amp_en`, which the sequencer raises four PHI1 cycles after `en`. `pop_slew_core` is the macro without its sequencer: VDDA VDDD VSS INP INN VCM OUTP OUTN IREF PHI1 PHI2 en_in amp_en_in rst_in.

## Set-up

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice with the kit's OSDI models and its d_cosim library for Icarus (ivlng.so and ivlng.vpi), xschem, Yosys with `read_slang`, Icarus Verilog (iverilog and vvp, 13.0 here), OpenROAD with the stock OpenROAD flow (ORFS) under `FLOW_HOME` (default /opt/orfs/flow), Magic and netgen (layout, extraction, LVS), KLayout (DRC; its Python module for the layout pictures), Tcl 8.6 with tcllib, and `signoff`, the sign-off command that judges the figures against the specification. The datasheet's plots need gnuplot (Debian's `gnuplot-nox`, `apt-get install gnuplot-nox`), which CI does not use. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every item still failing is listed in `signoff/pending`.

    make run     # builds from source and runs the whole macro at typical: wake-up, steps, power
    make test    # builds from source and runs the tcltest suite of the extractors

`make signoff` runs every bench at every corner (`signoff run signoff/pop_slew.toml`), and `.ci/run` does what CI does: the tcltest suite, the rule script on both drawn cells and every configuration in signoff/. Outside CI:

    make layout     # the drawn cells' .mag and GDS under build/layout
    make pictures   # doc/ota_layout.png and doc/cmfb_layout.png from those builds ($PYTHON_EXE with KLayout's module)
    make crossings  # the analog rows and the clocks at nine crossings of the specification's ranges (doc/corners.rst)
    make currents   # the OTA's device currents on the schematic at four corners (doc/design_review.rst, R2 and R6)
    make model-ramp # the model alone over a 10,000-cycle ramp, tt parameters or PARAMETERS="name=value ..."
    make plots      # the datasheet's curves (doc/*.png) from runs under build/runs, and the layout pictures
    make noise      # input-referred noise estimate (phase 2 across Cs, one to one, and 2kT/Cs) and the switches' kT/C check at four corners
    make noise-shares # each device group's part of that phase-2 noise at 10 kHz, 1 MHz and over the sweep (schematics, four corners)
    make offset     # offset and gain error over the settle bench's 30 mismatch samples at slow_cold
    make class-a    # class AB against the OTA with its sinks held at their quiescent bias (schematics, tt and slow_hot)
    make table TABLE_RUN=build/signoff/pop_slew TABLE_LABEL="..."   # doc/datasheet_table.rst from a signoff run

## Run time

The CI run of commit b6771b3 (`.ci/run` on a clean clone, empty HOME) took 1539 s on 8 cores. `signoff run signoff/pop_slew.toml` took 1528 s of that (its spec stage 1468 s, its two faults 59 s), and the drawn cells' and the crossings' configurations ran beside it in 14 to 23 s each (DRC, LVS, extraction, the cell's row and, for the OTA, its two faults). The tcltest suite and the rule script take a few seconds. Each simulation run is one ngspice thread, or one command bench, and the runs shared the 8 cores. Their wall times in that run:

| Bench | Time a corner | Budget |
|---|---|---|
| model | 812 to 892 s | 1000 s |
| integrate | 298 to 337 s | 300 s |
| startup | 281 to 308 s an order | 300 s |
| recover | 163 to 192 s | (as integrate) 300 s |
| settle | 57 to 78 s, mismatch samples included | 60 s |
| gain | 136 to 154 s | 100 s |
| pdcur | 117 s | 90 s |
| stb | 7 to 9 s | 5 s |
| flow | 54 s, once | 300 s |
| sequencer | under 1 s, once | |
| ota_ac (signoff/ota.toml) | 2 to 3 s | |
| cmfb_sense (signoff/cmfb.toml) | 9 to 11 s | |
| clocks (crossings) | 17 to 21 s | |

The CI run of commit dee18ee after it, with the same figures, took 1342 s (pop_slew 1331 s; model 669 to 762 s a corner, integrate 270 to 293 s, startup 231 to 263 s, recover 149 to 166 s, settle 47 to 68 s, gain 122 to 141 s); run times vary by about 15% between runs on this machine. The run of commit 1e9fc61 gave the same figures again in 1336 s. The CI run of commit 46267d6, the first with the model bench, took 2065 s, over 30 minutes; the design notes hold that failure and its fixes. The extracted OTA and CMFB add about 250 capacitors, which slowed every transient bench: the settle deck at tt alone on an idle core took 95 s with the extracted cells and 56 s with the schematics, at its former 0.1 ns step. The gain bench runs at a relative tolerance of 1e-5 to resolve 150 µV at the virtual ground, and the model deck at 1e-4 with the same result as 1e-5 within 3 µV. pdcur simulates two macros, one with the clocks running and one with them held, for the power-down comparison. `.ci/run` prints every run's time.
