pop-slew switched-capacitor integrator
======================================

pop-slew is a fully differential switched-capacitor integrator for IHP
SG13G2, made as the first stage of a sensor hub's readout ADC. Each 10 MHz
cycle it samples the differential input on 1 pF and adds half of it to the
charge on 2 pF, so the differential output moves by 0.5 Vin,diff a cycle.
A 0.6 V differential output step settles to 0.1% within 40 ns of the PHI2
edge at every corner.

The amplifier is a class AB folded cascode. Its NMOS input pair is driven
at the sources by two flipped-voltage followers of the opposite input, and
the gates of the output sinks are tied to the followers' shunt gates, so a
large input both steers the pair and drives the falling output through its
sink. Adaptive folding sources, whose gates follow the opposite folding
node through a capacitor while they float in phase 2, lift the rising
output in the same way (revision B), each through a limiter that holds it
to about 100 µA. A switched-capacitor loop holds the output common mode
at VCM, and transmission-gate switches, a wide-swing cascode bias, level
shifters, a clock generator and a wake-up sequencer complete the macro.
The analog part runs from VDDA on sg13_hv devices, the sequencer from VDDD
on sg13g2_stdcell.

Block diagram
-------------

::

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

Cs is sampled between the input and VCM in phase 1 and dumped into Ci in
phase 2. The vg-side switch S4 opens on the early phase, so the sampling is
bottom-plate and insensitive to the parasitic at vg. The reset switch S5
shorts each Ci while the sequencer holds ``rst``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer, pin gates and level-shifter inputs
   * - VSS
     - ground
     - 0 V
     - one ground for both domains
   * - INP, INN
     - input
     - VCM ± 0.6 V
     - differential input, sampled on Cs
   * - VCM
     - input
     - 1.5 V
     - common mode of input, virtual ground and output
   * - OUTP, OUTN
     - output
     - VCM ± 0.6 V linear
     - integrator output, 1 pF load each
   * - IREF
     - input
     - 10 µA into the pin
     - reference current, blocked in power-down
   * - PHI1, PHI2
     - input
     - VDDD logic
     - non-overlapping 10 MHz phases
   * - PD
     - input
     - VDDD logic
     - power-down, active high, also the sequencer's reset
   * - READY
     - output
     - VDDD logic
     - high when the integrator is usable

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - −20
     - 27
     - 85
     - °C
   * - VCM
     -
     - 1.5
     -
     - V
   * - IREF
     -
     - 10
     -
     - µA
   * - Load on each output
     -
     - 1
     -
     - pF

PHI1 and PHI2 run at 10 MHz, each high for 47.5 ns with 2.5 ns gaps between
them. The benches drive them, PD and the inputs with 0.2 ns edges through
100 Ω, and VCM through 50 Ω.

PD must be high while the supplies ramp. The supplies may then come up in
either order, which the startup bench checks with 1 µs ramps and PD
released 0.5 µs after both are up. With PD high every bias node is
pulled to its off rail, IREF is blocked, the clocks are stopped at the pins,
the sampling switches are open and the reset switches hold the outputs, vg
and every CMFB capacitor at their operating charge. The level shifters hold
the analog part off whenever VDDD is absent.

The corners are those of the specification. Each ties process, supply and
temperature together, with the resistor, capacitor and HBT corners of the
kit set to match.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDA
     - VDDD
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 °C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - −20 °C
     - wcs
   * - slow_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 °C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 85 °C
     - bcs

Electrical characteristics
--------------------------

Every row of the specification is listed at each corner where it is set.
Min and Max are the extremes over the corners (and over the samples or the
supply ramp orders where a row has them), and Typical is the value at tt,
or the mean of the samples for the mismatch row. The last column names the
bench and the netlist. In every figure of the table the OTA and the CMFB
are simulated from their extraction by Magic (wiring capacitance included)
and every other cell from its schematic, which signoff's own table calls
"met on the schematic".

.. include:: datasheet_table.rst

The settle rows (settle, settle_mismatch, slew, settle_fine) cover the
settle bench's four steps: 0 to −0.6 V and back, then 0.6 to 1.2 V and
−0.6 to −1.2 V, each figure the slowest of them. Further figures printed by
the same benches, from the runs of the plots below (``make plots`` at
commit 735fdd9, extracted OTA and CMFB): the differential loop in phase 2
crosses 0 dB at 64.6 MHz at tt (55.9 MHz at slow_hot), the phase-1 margin
is 62.2° at tt and 59.1° at fast_hot, and at tt the macro draws 632.2 µA
from VDDA (the reference included) and 2.7 µA from VDDD while
integrating.

Step response
-------------

.. figure:: step_response.png

   Differential output during the first up step of the settle bench
   (−0.6 to 0 V, 1.2 V sampled) at the four corners, and its distance
   from the settled value. Runs ``signoff sim signoff/pop_slew.toml settle
   --corner C --samples 0`` at commit 735fdd9 (``make plots``), OTA and
   CMFB extracted (settle 19.22, 19.09, 24.10 and 18.74 ns at tt,
   slow_cold, slow_hot and fast_hot, the slowest of the bench's four
   steps, which include the two to the ends of the output range, as in
   the table).

The output first moves against the step for about 2 ns. The charge that Cs
delivers reaches the output through Ci before the amplifier responds. The
falling output then slews on its class AB sink and the rising one on the
folding current and the adaptive folding source, which its limiter holds
to about 100 µA: at tt in the first down step the outputs move at −125
and 106 V/µs, and the differential slew is 220 V/µs. At tt, slow_cold and
fast_hot the differential output overshoots by 14% to 20% of the step
near 8 ns, and the settling time is the decay of that overshoot. At
slow_hot, where the rising output moves at 65 to 74 V/µs, the overshoot is
4% to 6%. The slowest step is the mid-range up step at slow_cold (19.09 ns)
and a step to a range end at the other corners, the largest difference at
slow_hot, 24.10 against 22.01 ns.

During the settle bench's steps the output common mode lies between 1.450
and 1.545 V within 40 ns of the PHI2 edge (VCM 1.5 V). It rises by up to
45 mV in the first 3 ns, the switching kick of the PHI2 edge, and then
dips by up to 50 mV near 4 to 9 ns, the deepest at slow_cold and slow_hot
(1.450 and 1.451 V). The steps to the ends of the output range move it no
further than the mid-range steps, to within 0.4 mV. At the crossing fast_cold_wcs the
adaptive sources lift it to 1.569 V near 8 ns (settle bench of
signoff/crossings.toml). These figures are read from the settle records of
the CI run of commit b1972c7 (OTA and CMFB extracted).

Loop gain
---------

.. figure:: loop_gain.png

   Differential loop (solid) and common-mode loop through the CMFB (dashed)
   of the integrator frozen in phase 2, by Middlebrook's double injection
   (voltage and current injected at the same break, combined as
   (Tv·Ti − 1)/(Tv + Ti + 2)). Runs
   ``signoff sim signoff/pop_slew.toml stb --corner C --samples 0``,
   OTA and CMFB extracted, at commit 735fdd9 (``make plots``). Phase
   margins 79.3°, 82.0°, 80.2° and 76.9° (differential) and 82.8°, 82.4°,
   80.6° and 83.4° (common mode) at tt, slow_cold, slow_hot and fast_hot.

Gain against output level
-------------------------

.. figure:: gain_level.png

   Open-loop DC gain of the OTA against the differential output, from a DC
   sweep of the integrator frozen in phase 2 with the output common mode
   held by an ideal loop (``signoff sim signoff/sweeps/datasheet.toml
   gain_sweep --corner C --samples 0``), and the gains between the gain
   bench's five levels in the clocked macro at tt (``signoff sim
   signoff/pop_slew.toml gain --corner tt --samples 0``: 74.69, 73.70,
   73.82 and 72.93 dB). OTA and CMFB extracted, at commit 735fdd9 (``make
   plots``). The DC sweep holds the coupled gates of the adaptive sources
   at vba, as phase 1 leaves them. The dashed lines bound the
   range of the gain row.

Wake-up
-------

PD high resets the sequencer asynchronously and holds ``en`` and ``amp_en``
low, ``rst`` high and READY low. After PD falls, two PHI1 rising edges
synchronise the release and ``en`` rises, which starts the bias and lets the
clocks through. ``amp_en`` follows on the fourth PHI1 edge after ``en``, so
the class AB sinks stay off until the bias lines have settled. On the tenth
edge after ``en`` the sequencer drops ``rst`` and raises READY together,
during phase 1, and the next integrate phase is a valid step. Because the
reset held the outputs, vg and the CMFB capacitors at their operating
charge, the common-mode loop needs no cycles to converge after READY. PD
falling to READY rising takes 1125.3 to 1125.6 ns over the corners.

.. figure:: wake_up.png

   PD, READY and PHI1 at the pins, and the outputs, through the wake-up and
   the alternating steps that follow it. Run ``signoff sim
   signoff/pop_slew.toml integrate --corner tt --samples 0`` at commit
   735fdd9 (``make plots``), OTA and CMFB extracted (wake 1125.4 ns, first
   step settled in 19.31 ns).

Offset and gain error
---------------------

The macro has no trim. Its offset and static gain error are measured on
the settle bench's 30 fixed-seed mismatch samples at slow_cold (the
specification's mismatch run), with the OTA and the CMFB extracted. In each
sample the first settled up and down steps (0 to −0.6 V and back; the
steps to the range ends are not used), the differential output from the
PHI2 edge at the pin to 1 ns before the end of the 150 ns stretched phase,
are set against the differential input 1 ns before the PHI1 edge that
sampled it (+1.2 and −1.2 V). With step = g (vin + Vos) for both
polarities, g and Vos follow, and the gain error is g/0.5 − 1. The figures
come from tcl/offset.tcl over the records of the settle bench's 30
samples and of its run without mismatch at slow_cold in the CI run of
commit b1972c7 (``make offset`` runs the same), revision B of the OTA with
its limiters. The project row on the worst offset magnitude, at most
4.5 mV, is met there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Worst of 30
     - Without mismatch
   * - offset, referred to the differential input
     - +0.38 mV
     - 1.47 mV
     - +4.20 mV (sample 14)
     - +0.08 mV
   * - static gain error
     - −0.017%
     - 0.027%
     - −0.079% (sample 24)
     - −0.025%

The CI run of commit 0934e2e, before the limiters, gave a sigma of 2.13 mV
and a worst sample of +4.42 mV (sample 4) with the same seeds. The run
without mismatch reads +0.08 mV in both, and the limiters carry only the
coupled devices' 0.3 µA rest current, so the change most likely lies in
the draws, which now fall on an extracted netlist with the limiters'
devices in it.

Vos is the offset of the whole integrator. It holds the OTA's own offset,
which a bottom-plate integrator without offset storage passes to its input
one to one, the mismatch of the charge that the switches inject when
phase 1 ends, and the finite-gain leak between the two steps' starting
levels (0 and −0.6 V), about +85 µV. The charge injected when S3 opens at
the end of phase 2 falls after the measured window and is left out. The
gain bench reads the OTA's input offset without mismatch as −12.0 µV at tt (0.02 µV in revision A), in the CI run of commit b1972c7.

Note that the benches' step check, which holds each settled step to 0.5
times the sampled input within 1%, passes an input offset of up to about
±12 mV at the 1.2 V input. The worst sample's offset uses 35% of that.
Revision A's sigma was 3.45 mV and its worst sample −7.83 mV (CI run of
commit b6771b3), against revision B's aim of 1.5 mV sigma.

Noise
-----

ngspice has no periodic noise analysis, so the noise of the clocked
integrator is an estimate from ``.noise``. It adds two parts, each referred
to the differential input of one sample. The sampling in phase 1 leaves
2kT/Cs on the two 1 pF sampling capacitors. In phase 2 the charge on the
vg island is fixed, so the only phase-2 noise that stays in the integrator
is the charge that Cs takes away from vg when S3 opens. An input sample
adds Cs times the input, so the vg noise is referred to the input one to
one, like the amplifier's offset, and not through the 0.5 V/V of a cycle.
The noise bench holds the integrator in phase 2 (as the stb bench does,
with 1 TH DC fixtures, and the coupled gates of the adaptive folding
sources held at vba) and integrates the differential noise at the vg nodes
(``.noise v(vgn,vgp)``) from 1 kHz to 100 GHz. It also prints the noise
across the two Cs, vg less the drops on S2 and S3, whose resistance with
Cs filters the amplifier's noise above about 100 MHz.

The figures below are estimates from ``.noise`` on the extracted OTA and
CMFB of revision B, with every other cell from its schematic. They come
from ``make noise`` at commit b1972c7, which runs ``signoff sim
signoff/sweeps/datasheet.toml noise --corner C --samples 0 -j 1`` at tt,
slow_cold, slow_hot and fast_hot. The total is the root sum of squares of
the phase-2 noise and 2kT/Cs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Density at 10 kHz
     - Density at 1 MHz
     - Phase 2 at vg, rms
     - Across Cs, rms
     - Sampling 2kT/Cs, rms
     - Total, rms
   * - tt
     - 54.2 nV/√Hz
     - 10.8 nV/√Hz
     - 139.5 µV
     - 130.7 µV
     - 91.0 µV
     - 166.5 µV
   * - slow_cold
     - 52.4 nV/√Hz
     - 9.9 nV/√Hz
     - 126.4 µV
     - 114.1 µV
     - 83.6 µV
     - 151.6 µV
   * - slow_hot
     - 60.8 nV/√Hz
     - 12.8 nV/√Hz
     - 151.8 µV
     - 136.2 µV
     - 99.4 µV
     - 181.5 µV
   * - fast_hot
     - 57.1 nV/√Hz
     - 12.1 nV/√Hz
     - 157.0 µV
     - 150.4 µV
     - 99.4 µV
     - 185.8 µV

Revision A gave 196.5, 175.0, 217.9 and 224.7 µV of phase-2 noise at vg
with the same bench at commit a3e17cf, and 109.9 nV/√Hz at 10 kHz at tt.
The phase-2 noise is still 1.4 to 1.6 times the 2kT/Cs share at every
corner, against the revision's aim of at most that share. The amplifier's
integrated noise is about kT/C of its load times its excess factor, and the
follower inputs, the follower current sources, the pair, the folding
sources and the sinks each add to that factor in this topology.

``make noise-shares`` runs the same bench on the schematics at the same
four corners, because the devices of the extracted cells are renumbered,
and prints each device group's part of the phase-2 noise with
tcl/noise_shares.tcl. ngspice lists each device's density, the kit's PSP
devices included, when ``.noise`` is given one point a summary, and the
groups add up to the total at both spot frequencies and over the sweep
(the script fails beyond 1%). The rms of each device is integrated from
its density by the script, because the device totals of ngspice's
integrated plot do not match those densities for the PSP devices. On the
schematics of revision B, which carry no wiring capacitance, the phase-2
noise is 153.7 µV at tt (54.2 and 11.1 nV/√Hz at 10 kHz and 1 MHz) and
140.3 µV at slow_cold (52.4 and 10.1 nV/√Hz). The shares below come from
``make noise-shares`` at commit b1972c7 (``signoff sim
signoff/sweeps/datasheet.toml noise --schematic --corner C --samples 0
-j 1``, then the script on the run's noise_devices.raw and
noise_total.raw), which writes every group to build/noise_shares.log.
Shares are of the noise power. The OTA's mirror-image devices are paired,
and each switch of the integrator counts both halves and all its tgate
units.

.. list-table::
   :header-rows: 1

   * - Group
     - tt, 10 kHz
     - tt, 1 MHz
     - tt, rms
     - slow_cold, 10 kHz
     - slow_cold, 1 MHz
     - slow_cold, rms
   * - M17/M18, output sinks
     - 32.7%
     - 12.0%
     - 3.5%
     - 35.3%
     - 13.6%
     - 3.8%
   * - M7/M8, follower shunts
     - 16.9%
     - 6.9%
     - 4.0%
     - 18.2%
     - 7.9%
     - 4.6%
   * - M5/M6, follower inputs
     - 15.4%
     - 26.0%
     - 27.3%
     - 14.4%
     - 25.0%
     - 26.8%
   * - M9/M10, follower current sources
     - 13.1%
     - 29.5%
     - 21.5%
     - 12.0%
     - 28.8%
     - 22.2%
   * - M1/M2, input pair
     - 12.5%
     - 13.5%
     - 15.7%
     - 11.5%
     - 13.0%
     - 14.7%
   * - M3/M4, folding sources
     - 9.4%
     - 12.1%
     - 7.3%
     - 8.7%
     - 11.7%
     - 7.2%
   * - S2 and S3, integrator switches
     - 0.0%
     - 0.0%
     - 15.4%
     - 0.0%
     - 0.0%
     - 14.9%
   * - M11/M12, follower cascodes
     - 0.0%
     - 0.0%
     - 3.0%
     - 0.0%
     - 0.0%
     - 3.7%
   * - M21/M22, adaptive folding sources
     - 0.0%
     - 0.1%
     - 0.1%
     - 0.0%
     - 0.1%
     - 0.1%

At 10 kHz the flicker noise of the sinks M17/M18 leads, then the shunts
M7/M8, the follower inputs M5/M6, the current sources M9/M10 and the pair.
At 1 MHz M9/M10 and M5/M6 lead with over a quarter each. Over the whole
sweep M5/M6 lead, then M9/M10, the pair and the two phase-2 switches,
whose noise is white and counts mostly above 1 MHz. The adaptive folding
sources, at about 0.3 µA each, add 0.1%. Their limiters M29/M30 with the
vbl line, the CMFB, the bias and the other switches fall among the 46
smaller groups, which add 0.25% together at tt. The phase-2 figure
includes the whole closed-loop bandwidth of about 100 MHz, because nothing
but the switches' RC with Cs filters the noise before S3 opens.

The kit's switches make their thermal noise. The switch_noise bench
(``make noise``) puts one tgate unit, and its NMOS and PMOS alone, fully on
at VCM into an ideal 1 pF and integrates the output noise: 64.4, 64.6 and
64.4 µV against 64.4 µV for kT/C at tt, and within 0.6% of kT/C at the
other three corners.

Class AB output stage
---------------------

Revision B drives both outputs in class AB. The falling output is pulled
by its sink M17/M18, whose gate is the follower's shunt node, and the
rising output is lifted by the adaptive folding source M21/M22, whose gate
follows the opposite folding node down through C1/C2 while it floats in
phase 2, up to the 100 µA of its limiter M29/M30. Both are compared with a
copy of the same OTA whose sinks take their gates from one ideal source
at the quiescent voltage of the shunt-gate nodes, measured on the class AB
schematic at the same corner, and whose adaptive sources take their gates
from vba. Both amplifiers then draw the same quiescent current (each sink
92.2 µA, each folding source 196.2 µA, VDDA 565.6 µA in the frozen phase-2
operating point at tt, and 95.5, 197.4 and 565.5 µA at slow_hot), and only
the class AB drive during a step differs. The copy is a patch of the
netlisted schematic (tests/cases/ota_class_a.patch) for this comparison
alone. Both are simulated from their schematics through the settle bench,
so the comparison is like for like, and the schematics carry no wiring.
Runs ``make class-a`` at commit 735fdd9.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - Class AB, tt
     - Held, tt
     - Class AB, slow_hot
     - Held, slow_hot
   * - slew, first down step
     - 221.5 V/µs
     - 71.5 V/µs
     - 192.9 V/µs
     - 58.5 V/µs
   * - slew, first up step
     - 223.2 V/µs
     - 71.6 V/µs
     - 195.7 V/µs
     - 59.3 V/µs
   * - falling output, first down step
     - −132.4 V/µs
     - −38.3 V/µs
     - −128.8 V/µs
     - −35.6 V/µs
   * - rising output, first down step
     - 112.4 V/µs
     - 34.9 V/µs
     - 68.0 V/µs
     - 24.5 V/µs
   * - settle to 0.1%, first down step
     - 18.24 ns
     - 31.00 ns
     - 21.11 ns
     - 40.53 ns
   * - settle to 0.1%, first up step
     - 18.30 ns
     - 30.72 ns
     - 19.50 ns
     - 40.06 ns
   * - settle to 0.1%, slowest of the four steps
     - 18.53 ns
     - 31.33 ns
     - 22.22 ns
     - 41.12 ns
   * - tail time constant, first down step
     - 2.23 ns
     - 3.81 ns
     - 4.74 ns
     - 5.07 ns
   * - settle to 0.01%, slowest of the four steps
     - 23.74 ns
     - 40.41 ns
     - 32.34 ns
     - 53.24 ns

.. figure:: class_ab_step.png

   The first up step of the settle bench with class AB drive and with the
   sinks and adaptive sources held at their quiescent bias, at tt and
   slow_hot, both from their schematics (``make class-a``).

With both drives held, the OTA slews at 32% of the class AB rate at tt and
30% at slow_hot. The class AB OTA settles to 0.1% 1.7 times as fast at tt
and 1.9 times as fast at slow_hot (the slowest of the four steps), against
revision A's 2.1 times at tt and the revision's aim of 3. At tt the
adaptive sources lift the rising output at 112 V/µs and carry the
differential output past its final value, and that overshoot, not the
slewing, sets the settling time there. At slow_hot the rising output moves
at 68 V/µs against the falling one's 129 V/µs. With its drives held the
copy misses 40 ns at slow_hot.

Layout
------

The OTA and the CMFB are drawn by one Magic Tcl script each, which places
the kit's device generators and draws every wire by coordinates. The other
cells are simulated from their schematics. DRC is the kit's KLayout deck
and LVS Magic with netgen, both in signoff's runs of signoff/ota.toml and
signoff/cmfb.toml in the CI run of commit b1972c7. The wiring capacitance
of each OTA net against its budget is in the README.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - DRC
     - LVS
   * - ota
     - 48.9 × 144.3 µm
     - 7057.7 µm²
     - 0 errors
     - match
   * - cmfb
     - 93.0 × 38.9 µm
     - 3617.7 µm²
     - 0 errors
     - match

.. figure:: ota_layout.png

   ``ota``, revision B: the routing of each half is the mirror image of
   the other about the input pair's axis. The input pair, the followers,
   M7/M8 with M17/M18 and M3/M4 are common centroids, each NMOS group sits
   in a substrate tie ring and each PMOS group in an NWell ring, and the
   coupling capacitors C1/C2 sit over the folding sources, C3 over the
   vba diode. The limiters M29/M30 with the vbl diode M31 have a row of
   their own between M21/M22 and M27.

.. figure:: cmfb_layout.png

   ``cmfb``: the sense and refresh capacitors of both sides with their
   transmission gates.

Model
-----

The real-number model (model/pop_slew_model.sv, SystemVerilog) works cycle
by cycle on the differential output v and the common mode c. It latches
the input when phase 1 ends, as the bottom-plate switch does, and updates v
when phase 2 ends:

.. code-block:: text

   A      = A(held)                 gain curve, linear in between the five levels
   alpha  = (1 + (Ci + Cp)/(A Ci)) / (1 + (Ci + Cs + Cp)/(A Ci))
   g      = (Cs/Ci) (1 + e_gain) / (1 + (Ci + Cs + Cp)/(A Ci))
   target = alpha held + g (vin + Vos)
   r      = target - held, limited to ±SR tau
   v      = target - a_tail r exp(-(T2 - t_slew)/tau)
   held   = (1 + hold_shift) target + (v - target) Cs/(Ci + Cs + Cp)

t_slew is the time that covers the part of target − held beyond SR·tau at
the rising or falling slew rate SR. The tail starts there with a_tail times
the remaining error r, so a_tail is under 1 when the start of a step
settles faster than its tail. c = VCM + the common-mode error. held
is the output at the end of the following phase 1, from which the next
transfer starts: phase 1 recovers the share of the phase-2 residue that Cs
no longer loads, and the output moves by hold_shift of itself as the phases
change. With rst high the model holds v at 0.

Every parameter comes from one transient of ``pop_slew_core`` a corner in
the model bench (``signoff sim signoff/pop_slew.toml model``), with the
OTA and the CMFB extracted. After the reset, stretched 150 ns phases end at
the five output levels of the gain curve, two of them the 0.6 V up and down
steps that give the slew rates and the tail. A stretched pair of ±0.1 V
input steps then sets the gain error and the charge added each cycle (Vos),
both net of the 1/A term. Cs and Ci are the drawn values, and Cp, which acts
only through 1/A, is estimated from the netlist as the OTA's wiring
capacitance at vg and two thirds of the oxide capacitance of the devices
gated by vg, with the typical oxide thickness of the kit's hv PSP models.
The same input then goes through the model in ngspice by d_cosim (Icarus),
and the model, read in the middle of each phase 1, is compared with the
transistors 1 ns before each PHI2 fall over 100 normal cycles. Their input
ramps the output up to +1.0 V differential, dwells there for 10 cycles,
ramps to −1.0 V, dwells again and comes back.

.. include:: datasheet_model.rst

The gain error of steps with 1.2 V of input differs from that at 0.1 V by
up to 163 ppm (190 against 353 ppm at tt), so the small pair sets e_gain;
the large steps' figures are printed beside it. The amplifier's own input
offset without mismatch, read at the gain levels, is −11 to −17 µV, and
Vos, the charge that the small pair adds each cycle, is under 1 µV.

The tail (tau and a_tail) is fitted to the last 2% to 0.02% of each 0.6 V
step, which settles more slowly than its start. The model first placed that
exponential by a delay after the PHI2 edge, which came out negative at the
slow corners, so a_tail has replaced it. Both describe the same exponential
(a_tail = exp(t_delay/tau) for each step), and the table above, from the
run before the change, still gives t_delay. Refitted from that run's
transistor records at tt and slow_hot (model bench at commit 5ad8cbf,
``tclsh tcl/model.tcl finish``), a_tail is 0.576 and 0.025 with the same
error_mv. With the wire loads of commit 0dc1303, the model bench at
commit a60575c gave a_tail 0.407, tau 2.08 ns and error_mv 0.244 mV at tt,
and 0.021, 5.72 ns and 0.339 mV at slow_hot (``signoff sim
signoff/pop_slew.toml model --corner C -j 1``, OTA and CMFB extracted).
The slow_cold and fast_hot corners were not rerun.

Long records
~~~~~~~~~~~~

``make model-ramp`` runs the model alone through d_cosim over 10,000
cycles with the tt parameters, the output ramping 0 to +1 V, to −1 V and
back to 0 at 0.4 mV a cycle, and compares it with the ideal integrator
(0.5 times the sum of the sampled inputs).

.. list-table::
   :header-rows: 1

   * - Parameters
     - Gain error of the best line
     - Offset of the best line
     - Worst distance from the ideal
     - Largest distance from the best line
   * - tt, as fitted
     - −0.0755%
     - −74.4 mV
     - −140.2 mV (cycle 4934, output 0.026 V)
     - 74.4 mV, 3.72% of the 2 V span
   * - tt, with Vos = 0
     - −1.707%
     - −50.4 mV
     - −115.8 mV (cycle 4711, output 0.116 V)
     - 77.7 mV, 3.88% of the span

Runs ``make model-ramp`` and ``make model-ramp PARAMETERS="input_offset=0"``
at commit 91256e1, model alone, 9999 compared cycles each.

Over 10,000 cycles the finite gain makes the integrator leak, with a pole
near 2A cycles (about 13,000), and the charge added each cycle integrates,
so the output drifts from the ideal sum by tens of millivolts. The figure
called nonlinearity is the largest distance from the best straight line
through output against ideal. It is mostly the gap between the up and the
down pass of the ramp, which the leak opens, not a curvature of the
transfer.
