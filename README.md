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

Schematic netlists (xschem leaf cells, estimated wire loads where drawn in), first-cut transistors. Every figure is from one `signoff sim signoff/pop_slew.toml BENCH --corner CORNER` run of the schematic; the corner columns of the whole `signoff run` are in the CI log and in `build/signoff/pop_slew/spec/table.md`.

RESULTS_TABLE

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

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice with the kit's OSDI models, xschem, Yosys with `read_slang`, Tcl 8.6 with tcllib, and `signoff`, the sign-off command that judges the figures against the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every item still failing is listed in `signoff/pending`.

    make run     # builds from source and runs the whole macro at typical: wake-up, steps, power
    make test    # builds from source and runs the tcltest suite of the extractors

`make signoff` runs every bench at every corner (`signoff run signoff/pop_slew.toml`), and `.ci/run` does what CI does.

CI_TIMES
