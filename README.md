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
| function_tt, function: 0.6 V step to 0.1%, whole macro after wake-up | ≤ 40 ns | 8.81 ns | 17.61 ns (slow_hot) | integrate |
| settle: both polarities, analog core | ≤ 40 ns | 8.63 ns | 17.30 ns (slow_hot) | settle |
| settle_mismatch: worst of 30 samples at slow_cold | ≤ 45 ns | | 15.92 ns (sample 17) | settle |
| gain: lowest over Vod −0.6 to 0.6 V | ≥ 66 dB | 76.3 dB | 74.8 dB (slow_hot) | gain |
| phase_margin: differential loop, phase 2 | ≥ 60° | 76.0° | 73.3° (fast_hot) | stb |
| cm_phase_margin: common-mode loop through the CMFB | ≥ 60° | 81.3° | 79.0° (slow_hot) | stb |
| wake: PD release to READY, first step checked | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | integrate |
| startup: both supply ramp orders | ≤ 2000 ns | 1125.4 ns | 1125.6 ns (slow_cold) | startup |
| power: 10 normal cycles after READY | ≤ 3 mW | 1.99 mW | | integrate |
| pd_current: fast_hot, clocks and reference running | ≤ 2 µA | | 0.67 µA (fast_hot) | pdcur |
| slew (stretch): worse polarity | ≥ 150 V/µs | 234 V/µs | 209 V/µs (slow_hot) | settle |
| settle_fine (stretch): 0.6 V step to 0.01% | ≤ 40 ns | 16.0 ns | | settle |
| model, sequencer_bench, sequencer_reset, flow_* | | not built | | |

Figures from `signoff run signoff/pop_slew.toml` in the CI run of commit 6fb3f39 on the schematic netlists, at the corners of the specification (tt; slow_cold ss −20 °C 3.0 V; slow_hot ss 85 °C 3.0 V; fast_hot ff 85 °C 3.6 V; VDDD 1.2, 1.08, 1.08 and 1.32 V). A blank corner cell means the row is set at one corner only. Other figures printed by the benches (not rows): DC gain at the range ends 69.7 dB (slow_hot), phase-1 margin 48.6° (fast_hot), output common mode at READY within 16 mV of VCM, input offset without mismatch under 0.1 µV. The clock generator and shifters also meet their own rows at the two supply crossings (`signoff run signoff/crossings.toml`).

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

## Run time

The CI run of commit 6fb3f39 took 632 s on 8 cores: 619 s in `signoff run signoff/pop_slew.toml`, 12 s in the crossings configuration and a few seconds in the tcltest suite. Each simulation run is one ngspice thread. Its wall time in that run, which is close to its CPU time, was:

| Bench | Time a corner | Budget |
|---|---|---|
| integrate | 193 to 240 s | 300 s |
| startup | 174 to 204 s an order | 300 s |
| settle | 51 to 53 s; mismatch samples 46 to 57 s | 60 s |
| gain | 78 to 93 s | 60 s |
| pdcur | 86 s | 60 s |
| stb | 2 to 3 s | 5 s |
| clocks (crossings) | 10 to 11 s | |

The gain bench runs at a relative tolerance of 1e-5 to resolve 150 µV at the virtual ground. pdcur simulates two macros, one with the clocks running and one with them held, for the power-down comparison. Both are over their budgets but within twice them. `.ci/run` prints every run's time.
