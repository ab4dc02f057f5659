# pop-slew

pop-slew is a fully differential switched-capacitor integrator macro on IHP SG13G2, the first stage of a sensor hub's readout ADC. Each 10 MHz cycle it samples the differential input on 1 pF and adds half of it to the charge on 2 pF, so the output moves by 0.5 Vin,diff a cycle, and a 0.6 V differential step settles to 0.1% within 40 ns of the PHI2 edge. The amplifier is a class AB folded cascode whose NMOS input pair is driven at its sources by two flipped-voltage followers of the opposite input, with the output sinks tied to the followers' shunt gates and, in revision B, adaptive folding sources whose gates follow the opposite folding node in phase 2, so that both outputs are driven in class AB. Around it sit a switched-capacitor common-mode loop, transmission-gate switches, a wide-swing cascode bias, level shifters, a clock generator and a wake-up sequencer in SystemVerilog. The analog part runs from VDDA (3.0 to 3.6 V, sg13_hv devices), the sequencer from VDDD (1.08 to 1.32 V, sg13g2_stdcell).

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
| model: 100 integrate phases of a ramp over ±1.0 V, model against transistors | ≤ 1 mV | 0.34 mV | 0.42 mV (slow_hot) | model |
| function_tt, function: 0.6 V step to 0.1%, whole macro after wake-up | ≤ 40 ns | 19.31 ns | 21.33 ns (slow_hot) | integrate |
| settle: slowest of four steps (0 to −0.6 V and back, 0.6 to 1.2 V, −0.6 to −1.2 V), analog core | ≤ 40 ns | 19.22 ns | 24.10 ns (slow_hot) | settle |
| settle_mismatch: worst of 30 samples at slow_cold, the same four steps | ≤ 45 ns | | 20.39 ns (sample 16) | settle |
| gain: lowest over Vod −0.6 to 0.6 V | ≥ 66 dB | 73.7 dB | 70.3 dB (slow_hot) | gain |
| phase_margin: differential loop, phase 2 | ≥ 60° | 79.3° | 76.9° (fast_hot) | stb |
| cm_phase_margin: common-mode loop through the CMFB | ≥ 60° | 82.8° | 80.6° (slow_hot) | stb |
| wake: PD release to READY, first step checked | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | integrate |
| startup: both supply ramp orders | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | startup |
| power: 10 normal cycles after READY | ≤ 3 mW | 2.09 mW | | integrate |
| pd_current: fast_hot, clocks and reference running | ≤ 2 µA | | 0.67 µA (fast_hot) | pdcur |
| sequencer_bench: self-checking sequencer bench around the model | 0 failures | 0 | | sequencer |
| sequencer_reset: outputs unknown after PD from an unknown state, RTL and cell netlist | 0 | 0 | | sequencer |
| flow_setup_slack: worst over the slow and fast Liberty, 5% derate, routed | ≥ 0 ns | | 9.263 ns | flow |
| flow_hold_slack: as above | ≥ 0 ns | | 0.121 ns | flow |
| flow_violations: route DRC | 0 | | 0 | flow |
| slew (stretch): slowest of the four steps | ≥ 150 V/µs | 219 V/µs | 188 V/µs (slow_hot) | settle |
| settle_fine (stretch): the four steps to 0.01% | ≤ 40 ns | 24.6 ns | | settle |
| recover_wake (project): as wake, from OUTP, OUTN and vg forced to VDDA | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | recover |
| offset (project): worst magnitude of 30 samples at slow_cold | ≤ 4.5 mV | | 4.20 mV (sample 14) | settle |
| phase1_margin (project): differential loop, phase 1 | ≥ 55° | 62.2° | 59.1° (fast_hot) | stb |
| open_loop_gain (project): OTA alone, phase-1 switch open, right sign | ≥ 66 dB | 74.9 dB | 73.4 dB (slow_hot) | ota_ac |
| coupled_loop (project): positive loop of the adaptive sources | ≤ 1 | 0.106 | 0.118 (slow_cold) | ota_ac |
| slope (project, open): slowest single-ended slope of the four steps | ≥ 100 V/µs | 104.1 V/µs | 64.5 V/µs (slow_hot) | settle |
| second_state (project, open): cycles back to 0.1% after a forced second state | ≤ 10 | 21 | 21 (every corner) | second_state |

Figures from `signoff run signoff/pop_slew.toml` in the CI run of commit b1972c7 (`.ci/run` on a clean clone: signoff/ota.toml, signoff/cmfb.toml and signoff/crossings.toml SIGNOFF PASS, signoff/pop_slew.toml SIGNOFF OPEN with the two open rows of signoff/pending), with revision B of the OTA and the CMFB extracted from their drawn layouts (Magic) and every other cell simulated from its schematic, at the corners of the specification (tt; slow_cold ss −20 °C 3.0 V; slow_hot ss 85 °C 3.0 V; fast_hot ff 85 °C 3.6 V; VDDD 1.2, 1.08, 1.08 and 1.32 V). Every row of the specification is met on the extracted cells. The model row compares the real-number model with those transistors. signoff's own table calls the transistor rows "met on the schematic", because part of each netlist is a schematic. A blank corner cell means the row is set at one corner only. The flow's slacks are the worse of its slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners. The sequencer bench's ten checks all passed. The two open rows are listed with their best figures and three recorded attempts each in doc/design_notes.rst. The crossing of fast MOS, 3.6 V and −20 °C with wcs passives has its own settle row in signoff/crossings.toml: 20.66 ns in the same CI run. doc/datasheet.rst gives every row at every corner, the model's parameters, offset, noise and the class AB comparison.

### Revision B of the OTA

Revision B adds margin where revision A was weakest. Each figure below names its run; "extracted" means the OTA and CMFB from their layouts.

| Figure | Revision A | Revision B | Run (revision B) |
|---|---|---|---|
| phase-2 noise at vg, referred to the input, tt | 196.5 µV | 139.5 µV (2kT/Cs 91.0 µV) | `make noise` at commit 735fdd9, extracted |
| offset, 30 samples at slow_cold: sigma, worst | 3.45 mV, 7.83 mV | 1.47 mV, 4.20 mV | CI run of commit b1972c7, extracted |
| slowest single-ended slope | 34.9 V/µs (slow_hot, mid-range steps) | 64.5 V/µs (slow_hot, four steps with the range ends) | CI run of commit b1972c7, extracted |
| phase-1 margin, worst corner | 46.2° (fast_hot) | 59.1° (fast_hot) | CI run of commit b1972c7, extracted |
| 0.1% settling against the copy with its class AB drives held, tt | 2.1 times | 1.7 times (1.9 at slow_hot) | `make class-a` at commit 735fdd9, schematics |
| power at tt | 2.00 mW | 2.09 mW | CI run of commit b1972c7, extracted |

The phase-2 noise is still 1.4 to 1.6 times the 2kT/Cs share (aim: at most that share), and the class AB settling ratio is under the aim of 3; the datasheet says why. The offset sigma of this run is under the aim of 1.5 mV, but the run of commit 0934e2e, with the same seeds and without the limiters, gave 2.13 mV; the datasheet discusses the difference. Settling at tt is slower than revision A's (19.2 against 9.8 ns): the input pair runs at a lower transconductance for the phase-1 margin, and at tt the adaptive sources carry the output about 18% past its final value. Each adaptive source is held to about 100 µA by a limiter (M29/M30 on a line of its own, vbl), without which the two coupled sources latched at fast MOS, 3.6 V, −20 °C and wcs passives; the limiter also costs the rising output its drive at slow_hot, so the slope row stays open.

The cells still simulated from their schematics carry estimated wire loads: `bias`, `clkgen` and, since commit 0dc1303, `tgate`, `lshift` and the sampling and integrating capacitors' plates and the vg and output routes of spice/integrator.spice, each argued there from a wire length and the kit's Magic capacitance rules. Those of commit 0dc1303 moved settle at tt from 9.781 to 9.797 ns, the slew rate from 233.2 to 226.8 V/µs and the phase margin from 74.7° to 75.0° (`signoff sim signoff/pop_slew.toml settle` and `stb --corner tt`, before and after that commit).

The settle bench takes its largest time step at 0.25 ns since commit 3454bb4 (0.1 ns before), which moved its figures by at most 0.08 ns at tt, and the recovery bench 0.5 ns since commit 91256e1 (design notes).

## Layout

`ota` and `cmfb` are drawn by one Magic Tcl script each (layout/ota.tcl, layout/cmfb.tcl), which places the kit's device generators and draws every wire by coordinates; `make layout` builds the .mag and GDS under build/layout. The pictures are made by `make pictures` (scripts/layout_png.py, KLayout's Python module) from those builds.

| Cell | Size | Area | DRC | LVS | Row on the extracted cell (tt, slow_cold, fast_hot) |
|---|---|---|---|---|---|
| ota | 48.9 × 144.3 µm | 7057.7 µm² | 0 errors | match | open-loop gain ≥ 66 dB: 74.9, 74.9, 74.6 dB (signoff/ota.toml) |
| cmfb | 93.0 × 38.9 µm | 3617.7 µm² | 0 errors | match | common-mode sense error ≤ 20 mV: 11.6, 10.8, 13.4 mV (signoff/cmfb.toml) |

The open-loop bench of the drawn OTA takes its bias lines from the `bias` cell's schematic, which the deck includes itself because a configuration of kind analog fails a row whose listed cell has no layout. The table's DRC, LVS and row figures come from `signoff run` of signoff/ota.toml and signoff/cmfb.toml in the CI run of commit b1972c7 (DRC by the kit's KLayout deck, LVS by Magic and netgen), and so do the wiring figures below.

![OTA layout](doc/ota_layout.png)

![CMFB layout](doc/cmfb_layout.png)

From the bottom, `ota` holds a VDDA rail and a lower NWell with M9/M10 and M11/M12, then the NMOS groups, each in its own substrate tie ring: M15/M16, the shunts M7/M8 with the sinks M17/M18, the followers M5/M6 with the pulls M19/M20 at their ends, and the input pair with M28 and the vbl feed M32 above it. The upper NWell holds M13/M14, M3/M4, M21/M22 with the phase-1 switches M23 to M26, the limiters M29/M30 with the vbl diode M31, and the vba diode M27 under the top VDDA rail. C1 and C2 sit over the M3/M4 rows, each over the x lane of its own bottom-plate net, and C3 sits over M27. The two VDDA rails are joined along the sides.

Each half is the mirror image of the other about the input pair's axis, with every device, strap, lane and via of the p half on the left matched by its n counterpart on the right. The only exceptions are the crossovers on the axis, where each pair of signed straps changes sides: one net steps across on Metal2 and its partner hops over it on Metal3, within 1.2 µm of the axis. A one-off comparison of the GDS with its mirror image (KLayout, not kept in the project) found no other difference on any layer. Shared nets (the supplies, the bias lines, `cmfb`, `vba`, `vbl`, `en`, `en_b`, `p1_b`) run across the axis or as mirrored pairs, and their pins sit on the axis; vgp and outp have theirs on the left edge, vgn and outn on the right. The internal nets qp, qn, tp, tn, vba, vbl, xp, xn, ap, an, bp, bn, cp, cn, sp and sn are labelled, so the extracted netlist keeps their names.

The input pair is a two-row common centroid, AABB AABB over BBAA BBAA, each row its own mirror image with A and B exchanged. The followers are AAB ABB over BBA BAA. M7/M8 and M17/M18 form two rows of abutting two-finger units on shared VSS sources, ordered so that each half holds as many units of each side and the two rows balance. That puts M7/M8 on one centroid, and M17/M18 within 0.25 µm of it, since their odd count leaves a lone finger next to the axis. M3/M4 are paired ABBA in each row half with the two rows swapped, which makes them a common centroid too, and M9/M10, M11/M12, M13/M14 and M15/M16 are interleaved. Every row ends in a dummy tied to its ring. The M17/M18 finger count and the M3/M4 unit count are the variables `sink_fingers` and `fold_units` at the top of layout/ota.tcl. The rule script (`tclsh tcl/layout_rules.tcl build/layout/ota.gds build/layout/cmfb.gds`, run in CI) prints the worst LU.b distance, 8.40 µm in `ota` and 3.15 µm in `cmfb` (at most 20 µm), and no wide-metal spacing violation in either.

Wiring capacitance of each net in the extracted `ota`, summed over every capacitor on it in build/extracted/ota.spice (to the supplies and to other nets), against twice the schematic's estimate (the wiring budget). The extraction is that of `signoff extract signoff/ota.toml ota` on commit b1972c7. The devices' own share is what the kit's Magic rules count inside the transistors themselves: the gate over its well or the substrate at 87 aF/µm², the poly ends and the coupling from the gate to each contact strip, all on top of the transistor model's capacitances. It was summed over each net's devices from every device size extracted alone, in a one-off Magic run not kept in the project.

| Net | Budget | Sum | Devices' own share | Rest |
|---|---|---|---|---|
| xp/xn | 30 fF | 38.8/38.7 fF | 10.7 fF | 28.1/28.0 fF |
| vgp/vgn | 40 fF | 34.9/35.0 fF | 22.4 fF | 12.5/12.6 fF |
| outp/outn | 60 fF | 19.5/19.5 fF | 4.3 fF | 15.2 fF |
| ap/an | 20 fF | 29.6/29.7 fF | 10.2 fF | 19.4/19.5 fF |
| bp/bn | 20 fF | 34.1/34.2 fF | 3.3 fF | 30.8/30.9 fF |
| cmfb | 30 fF | 43.5 fF | 38.1 fF | 5.4 fF |
| qp/qn | 16 fF | 11.8/11.8 fF | 4.9 fF | 6.9 fF |
| vba | 20 fF | 103.4 fF | 69.6 fF | 33.8 fF |

By the sum, vg, out and q meet their budgets and x, a, b, `cmfb` and vba do not. Of `cmfb`'s 43.5 fF, 38.1 fF is the M3/M4 gates (17.5 fF of it their channel area), and 69.6 fF of vba's is M27. Without the devices' share x, a and `cmfb` are within budget, while b and vba still miss it after three attempts (design notes); vba's sum rose by 4.8 fF since commit 771565d, with M28 lengthened (commit e71e08e) and the vbl lane laid beside vba's. The limiter nodes tp and tn carry 8.8 fF each and vbl 33.6 fF, none of which had a schematic estimate. The phase-1 margin that the budget protects is 62.2°, 64.6°, 59.2° and 59.1° at tt, slow_cold, slow_hot and fast_hot in the CI run of commit b1972c7.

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

The leaf cells keep the ports of the architecture, with two changes. `ota` has one more input, `p1_b`, which resets the coupled gates of its adaptive folding sources to their bias line vba in phase 1; its `en` pulls those gates to VDDA while the amplifier is off, and its `vbn` feeds the vba diode. The output sinks take their gates from the followers' shunt devices, and the CMFB's reset holds `cmfb` at `vbcm`. The amplifier is enabled by its own signal, `amp_en`, which the sequencer raises four PHI1 cycles after `en`. `pop_slew_core` is the macro without its sequencer: VDDA VDDD VSS INP INN VCM OUTP OUTN IREF PHI1 PHI2 en_in amp_en_in rst_in.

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
    make noise      # input-referred noise estimate (phase 2 at vg, one to one, and 2kT/Cs) and the switches' kT/C check at four corners
    make noise-shares # each device group's part of that phase-2 noise at 10 kHz, 1 MHz and over the sweep (schematics, four corners)
    make offset     # offset and gain error over the settle bench's 30 mismatch samples at slow_cold
    make class-a    # class AB against the OTA with its sinks and adaptive sources held at their quiescent bias (schematics, tt and slow_hot)
    make table TABLE_RUN=build/signoff/pop_slew TABLE_LABEL="..."   # doc/datasheet_table.rst from a signoff run

## Run time

The CI run of commit b1972c7 (`.ci/run` on a clean clone, empty HOME) took 2508 s on 8 cores, over the 30 minutes that CI aims at (design notes, CI over 30 minutes with the range-end steps). `signoff run signoff/pop_slew.toml` took 2490 s of that (its spec stage 2326 s, its two faults 163 s), and the drawn cells' configurations ran beside it in 19 and 33 s (DRC, LVS, extraction, the cell's row and, for the OTA, its two faults) and the crossings' in 181 s. The tcltest suite and the rule script take a few seconds. Each simulation run is one ngspice thread, or one command bench, and the runs shared the 8 cores; for about its first 10 minutes the run also shared them with one model bench started before it. Their wall times in that run:

| Bench | Time a corner | Budget |
|---|---|---|
| model | 913 to 1063 s | 1000 s |
| startup | 299 to 361 s an order | 300 s |
| second_state | 319 to 418 s | (as recover) 300 s |
| integrate | 301 to 350 s | 300 s |
| recover | 247 to 290 s | (as integrate) 300 s |
| gain | 235 to 259 s | 100 s |
| pdcur | 158 s | 90 s |
| settle | 157 to 183 s, mismatch samples 136 to 166 s | 60 s |
| stb | 8 to 12 s | 5 s |
| ota_ac | 1 to 3 s | |
| flow | 60 s, once | 300 s |
| sequencer | under 1 s, once | |
| ota_ac (signoff/ota.toml) | 6 to 9 s | |
| cmfb_sense (signoff/cmfb.toml) | 11 to 13 s | |
| clocks (crossings) | 25 to 28 s | |
| settle (crossings, fast_cold_wcs) | 176 s | |

The settle bench now steps to both ends of the output range as well, so its record is 1.76 µs long instead of 0.93 µs, and it runs 34 times a CI run (four corners, 30 mismatch samples) besides the crossing and the IREF fault's four runs; that took the CI run from 1338 and 1789 s (the landings of commits c2e2b19 and 7447b9c) to 2508 s, on about 294 minutes of CPU time. The second-state bench starts among the last runs because its row is the project's own. The CI run of commit 46267d6, the first with the model bench, took 2065 s, over 30 minutes; the design notes hold that failure and its fixes. The extracted OTA and CMFB add 348 capacitors (236 and 112 at commit b1972c7), which slowed every transient bench: the settle deck at tt alone on an idle core took 95 s with the extracted cells and 56 s with the schematics, at its former 0.1 ns step and with its two former steps. The gain bench runs at a relative tolerance of 1e-5 to resolve 150 µV at the virtual ground, and the model deck at 1e-4 with the same result as 1e-5 within 3 µV. pdcur simulates two macros, one with the clocks running and one with them held, for the power-down comparison. `.ci/run` prints every run's time.
