Design notes
============

Each failure met while building the macro, with its cause and the fix.

Integrator polarity
-------------------

Drawn as in the first block diagram, with each half's sampling capacitor
dumping into the vg node of the same name and Ci closing the loop to the
opposite output, the integrator inverts: sampling INP = 2.1 V against
INN = 0.9 V moves the differential output by -0.6 V. Charge balance gives
the same sign. The INP half's Cs now dumps into ``vgn``, whose Ci returns
to OUTP, and the INN half into ``vgp`` with Ci to OUTN, so OUTP - OUTN
moves by +0.5 (INP - INN) a cycle. The settle extractor holds every step
to that sign.

Second stable state of the OTA
------------------------------

With unity DC feedback the class AB OTA has a second operating point with
the outputs and vg near 0.35 V, the followers off and the sinks fully on.
A DC solution can land in it. In the macro the reset holds the outputs and
both vg nodes at VCM through the CMFB and S5 until READY, so the circuit
leaves power-down inside the followers' window. The stability bench sets
its DC point through its fixtures and reports their currents.

While the macro is clocked the state does not hold. The second-state bench
forces OUTP, OUTN and both vg nodes towards 0.35 V through 1 kohm for one
whole cycle with the input at zero (lowest common mode while forced 0.30 to
0.36 V at the outputs and 0.31 to 0.32 V at vg). After the release each
phase 2 shares Cs's charge into vg and lifts it by about a third of its
distance to VCM (0.35, 0.72 and 0.97 V at tt). In the third phase 2 (the
second at fast_hot) the followers conduct again and the outputs leave the
state. The output common mode overshoots to 1.78 to 1.91 V, because the
forced cycle shifted the charge on the CMFB's sense capacitors, and comes
back at the CMFB's refresh ratio of about 0.74 a cycle (Cc against
Cc + Ccr). Each output is inside 0.1% of its settled value from cycle 22
after the release at tt, slow_cold and slow_hot and from cycle 20 at
fast_hot, the differential output inside 0.1% of the 0.6 V step from
cycle 3 (2 at fast_hot). The force also shorts each Ci through its two
switches, so the 0.6 V held before it is lost, and the output holds
-1.7 to -2.8 mV afterwards. These figures come from
``signoff sim signoff/pop_slew.toml second_state --corner CORNER --samples 0 -j 1``
at commit 6f7255c, with the OTA and the CMFB extracted from their layouts
and the other cells simulated from their schematics. The circuit was not
changed.

No DC operating point for the whole macro
-----------------------------------------

ngspice found no operating point for the macro with its latching level
shifters (gmin and source stepping both failed), so every transient bench
starts from all nodes at 0 V with the supplies stepping up (``uic``) while
PD or ``rst`` is held. That is a power-up under the datasheet's rule, and
the sequencer's count covers it.

Settling extractor accepted a ramp
----------------------------------

A record still moving linearly at the end of the window reached the band
around its own end value only at the end, and was read as settled. The
extractor now gives no figure when the band is entered in the second half
of the window (tcltest ``settle-3.4``).

Netlists of the leaf cells
--------------------------

xschem wrote the top cell's ``.subckt`` line commented out when
``top_is_subckt`` was set with ``--tcl``, because the kit's rc file resets
it; it is set with ``--preinit``. The netlist of ``clkgen`` also carried
a copy of ``lshift``; the Makefile keeps only each cell's own subcircuit,
since the listed cells are netlisted one by one and included together.
The environment's ``PDK`` may name another kit, so the Makefile sets it.

Level-shifter bound at the supply crossings
-------------------------------------------

The crossing bench first held the ``en`` and ``rst`` shifters to the 2 ns
of the clock path, and ``en`` took 3.4 to 3.7 ns into its 200 fF of gates.
That bound was copied from the clocks, which must keep their 2.5 ns gaps;
``en`` and ``rst`` change once per wake-up, inside a 47.5 ns phase 1, so
their rows now hold them to 10 ns. The clock rows keep 2 ns.

Offset integrated into the step
-------------------------------

In the first 30-sample mismatch run of the settle bench at slow_cold, one
sample gave no figure: its step was -0.5923 V against -0.6 V, and the other
step of the same sample was 0.6073 V. Both steps moved by the same 7.5 mV,
which is half the OTA's differential offset integrated in one cycle (the
bottom plate samples VCM, not the offset). Over the 30 samples that shift
had a spread of about 3 mV, so the 1% hold on the step limited the offset
to about 2 sigma. The follower input devices (2.1/1.5 um, 10 uA) set most of
it, since each one's threshold appears at the input one to one.

A 4.2/3 um follower device (four times the area at the same W/L) passed all
30 samples but cut the phase margin at fast_hot from 63 to 58.6 degrees,
because the longer device slows the follower loop. The follower now has two
2.1/1.5 um fingers at 20 uA, from two source units: the same Vgs as before,
half the offset share and a faster follower loop (73 degrees at fast_hot),
for 20 uA more supply current.

Outputs latched low at slow_hot
-------------------------------

In the first run over every corner, every bench failed at slow_hot (ss,
85 C, 3.0 V): the outputs fell to about 0.3 V during the reset count and
stayed there, the steps 0.036 V instead of 0.6 V. Two things acted
together. The OTA pulled its ``cmfb`` node to VDDA while disabled, and the
CMFB's reset switch ties that node to ``vbcm``, so the pull-up held
``vbcm`` near VDDA and M3 and M4 nearly off. Meanwhile the follower sources
were already on and the shunt gates rose, so the class AB sinks pulled the
outputs down; through S5 vg followed them below the followers' window, the
second stable state of the OTA. The pull-up is gone (the reset path already
holds ``cmfb`` at ``vbcm``, which the bias pulls to VDDA in power-down),
and the sequencer raises a separate amplifier enable ``amp_en`` four PHI1
cycles after ``en``, so the shunt gates stay at VSS until the bias lines
have settled. Both changes went in together; neither was run alone.

Switch sizes
------------

``tgate`` is one fixed unit (NMOS 4 um and PMOS 8 um, 0.45 um long, about
0.8 kohm at 1.5 V and slow_cold) rather than a cell sized by instance
parameters, because mismatch and ``m=`` on a subcircuit of the project's
own don't mix in ngspice. Wider switches are parallel instances in the
integrator: four units for S2 and for S3 (about 410 ohm for the pair at
slow_cold, within 500 ohm), two for S1, S4 and S5.

Power-down bench over its time budget
-------------------------------------

pdcur took 132 s against its 60 s budget, over twice it, because it
simulates two macros (one with the clocks running, one with them held low)
for 1 us of settling and 20 cycles. The settling time before the average
was cut to 0.5 us, after which the figure was unchanged (0.669 uA at
fast_hot) and the run took 90 s.

Second stable state: the common-mode return
-------------------------------------------

The row on the second-state bench allows 10 cycles, and revision B's
extracted OTA takes 21 at every corner (``signoff sim signoff/pop_slew.toml
second_state --corner C`` at commit fc2cbc9), the differential output being
back in 1. The time is the CMFB's: the forced cycle leaves the sense
capacitors 0.3 to 0.4 V off, and the refresh takes back a quarter of that a
cycle. Three changes were tried on the schematic (a scratch copy with
revision A's OTA wiring, not kept), and none is in the design.

1. The refresh capacitors as large as the sense capacitors (12.6 µm):
   12 cycles at tt, but each Ccr then pulls its output towards VCM by a
   third of the output's excursion at every phase 2, and the settle bench
   at slow_hot gave 42.3 ns with a 11 ns tail, over the specification's
   40 ns.
2. A detector of the state (two 1 µm NMOS on the outputs against a weak
   PMOS on vbp, so that it fires only with both outputs under about 0.7 V)
   that asserts the integrator's reset. The reset closes S5 and the
   output reset switches, but the OTA, still in the state, holds the
   outputs low against them, and S5 keeps vg with the outputs: the
   outputs stayed near 0.45 V for 12 cycles, longer than without it.
3. The same detector also taking the amplifier's enable away, so that
   M19/M20 turn the sinks off while the reset lifts the outputs. The
   outputs left the state in 2 cycles, but the reset ended as soon as they
   passed the detector's threshold, with the sense capacitors charged at
   that level, and the common mode again took 21 cycles. Stretching the
   reset with a slow hold node, and gating the CMFB's clocks off while the
   detector fires, broke the common-mode loop in normal operation in a way
   that was not found in the time given to it.

The row stays open with its best figure. A refresh in both phases, each
with its own pair of capacitors, would square the return a cycle (0.55)
and load the outputs equally in both phases, at the cost of drawing the
CMFB again.

Record of the second-state bench too short for the common mode
---------------------------------------------------------------

The first second-state record ran 25 cycles past the release, and the
extractor gave no figure from it at tt, because OUTP still moved 0.77 mV over its last three cycles,
more than a quarter of its 1.5 mV band, so its last value could not stand
for the settled one. The output common mode comes back from its overshoot
at the CMFB's refresh ratio of about 0.74 a cycle and needs about 22
cycles to enter the band and some more before the end of the record can
serve as its settled value. The record now runs 30 cycles past the
release, and a run takes 152 to 190 s a corner (two runs at once).

Forced start of the recovery bench
----------------------------------

The R2 case with OUTP, OUTN and both vg nodes at VDDA before PD falls was
first set with ``.ic`` on those nodes. With the supplies ramping from 0 V
the junctions of the output devices discharged the nodes into VDDA before
the supply reached them, so the case started nowhere near VDDA; with the
supplies at their full value from the start ngspice stopped with "timestep
too small" at the first step. The recovery bench now holds OUTP and OUTN at
VDDA through two bench-only switches until 200 ns, and vg follows through
the closed S5, so the forced state is there when the switches open
(3.29 V at tt) and the macro recovers from it under its own reset.

OTA layout: metal spacing at the drain straps
---------------------------------------------

The first cut of the OTA broke Magic's Metal2 spacing rule for wide lines
(M2.e, 0.24 um beside lines wider than 0.39 um) between the input pair's
drain straps, which were wider than 0.39 um. The straps were narrowed to
0.38 um at most, below the wide-line width, and DRC came to zero.

OTA layout: dummies left floating
---------------------------------

LVS first counted 16 device groups on the layout side against 12 on the
schematic side: the dummies at the ends of the rows were not tied to VSS,
so each stood as a device of its own. The outer dummy strips are now tied
to the substrate ring's side bar, and the lower dummies' gates reach VSS
through the upper ones' strips. LVS then matched (20 devices).

OTA layout: folding-node capacitance
------------------------------------

The first extraction gave 47 fF on each folding node (``xp``, ``xn``) and 28
to 30 fF on the cascode sources (``bp``, ``bn``). The plan budgets 30 fF a
node. Reordering the straps so that ``xp`` and ``xn`` no longer ran over the
pair's gate lines, narrowing them and trimming their ends brought the
folding nodes to 44 fF and the cascode sources to 19 fF. The folding nodes
are still over the budget: each runs from the input pair up to the M3/M4
and M13/M14 rows, with about 10 fF to the VDDA well under the M3/M4 row,
6.2 fF to the other folding node and 3 to 6 fF each to ``cmfb``, vg, the
output and the cascode lines. The extracted ``cmfb`` net reads 52 fF
against 30 fF, 40 fF of it to VDDA. 18 fF of that is the M3/M4 channel
area: the kit's Magic extraction rules count poly over well for transistor
gates too, on top of the transistor model's own gate capacitance (one hv
PMOS, 5 um wide, extracted alone in a one-off Magic run gave 0.60, 1.14 and 2.21 fF from gate to
well at l = 1, 2 and 4 um, 87 aF/um2 of channel). Every extracted row
therefore carries that extra gate load, which errs on the slow side. No second attempt was made on either; both stay in the pending
list. The extracted OTA still
meets every row (see the README); the phase margin at fast_hot fell from
73.3 to 71.9 degrees.

CMFB layout: gate contacts of the reset switches
------------------------------------------------

DRC flagged the Metal2 spacing rule M2.b at the gate bar of the
four-finger reset switches, next to their source and drain straps. The
generator now draws no gate via (``viagate 0``), and a short Metal1 stub
takes the gate bar to its route.

CMFB layout: NWell enclosure of the well ties
---------------------------------------------

DRC flagged NW.e1 at the well ties: their diffusion sat 0.6 um inside the
NWell edge, where the rule wants 0.7 um. The enclosure is now 0.7 um.

CMFB layout: ideal element in LVS
---------------------------------

The CMFB schematic still held its estimated wire load (``XCW1``, a kit
capacitor standing in for the routing), which has no device in the
layout, so LVS failed on a count. Drawn cells drop their estimated loads
(the extraction gives the real ones), and ``XCW1`` was removed from
``cmfb``. The same was done for the OTA's loads CW100 to CW110.

CMFB layout: stale generated cells
----------------------------------

A second build in the same folder picked up the device cells of the first
one, which Magic had written beside the top cell, so a changed generator
call had no effect. The script now deletes its old outputs, draws in a
scratch cell and flattens the result, so the build leaves only the top
cell and depends on its script alone.

CMFB layout: bottom plate of Ccr
--------------------------------

The first extraction read ``cm_error`` 19 mV against the 20 mV of the
cell's row (8.8 mV on the schematic): the bottom plates of the Ccr
capacitors, drawn over the routing of the output nodes, picked up 9 fF,
which cut the divider's transfer by 12%. Moving Ccr clear of the output
tracks, setting its bottom plate on a Metal4 shield on the top-plate net
and running its track between two top-plate tracks brought that
parasitic to 6.4 fF and ``cm_error`` to 11.7 mV. The ``cmfb`` net also coupled 6.2 fF to
one output and 1.4 fF to the other; a ``vbcm`` track between them evened
that out.

CMFB layout: unequal output tracks
----------------------------------

Both output ports sat on the right edge, so the outp track crossed the
whole cell beside the other half's top-plate track (80.3 um of Metal3
against 34.3 um for outn). Extraction gave 28.6 fF on outp and 23.2 fF on
outn, 24% apart where the two must agree within 10%, and the differential
output fed 0.137 mV/V into the sensed common mode at tt. Each output now
leaves at its own edge on the same track height, and ``VCM`` runs on
under outn as it does under outp. Both outputs carry 22.1 fF, the
feedthrough fell to 0.041 mV/V and ``cm_error`` moved from 11.7 to
11.6 mV at tt (10.8 mV at slow_cold and 13.4 mV at fast_hot, unchanged).
The figures come from ``signoff sim signoff/cmfb.toml cmfb_sense`` at each
corner on the extracted layouts of commits f5ff8da and a038ddd.

Settle bench over twice its time budget with the extracted cells
----------------------------------------------------------------

In the first CI run with the extracted OTA and CMFB (commit dec6f67) the
settle runs took 87 to 123 s against a 60 s budget, three mismatch samples
just over twice it. The cause is the extraction: about 250 wiring
capacitors, many of them coupling between nodes, in the two cells. Alone
on an idle core the same tt run took 95 s extracted and 56 s on the
schematics. CI as a whole stayed at 1437 s, within its 30 minutes; in the next CI run
(commit 99c365a, 1314 s) the settle runs took 77 to 97 s. No fix
was tried; the deck's tolerances were left as they are, since the 0.1%
band needs them.

Common mode of vg at READY at slow_hot
--------------------------------------

With the extracted cells, vg read 22.3 mV below VCM at READY at slow_hot,
in the recovery bench and in both start-up orders, over the 20 mV that the
design review's R2 case asks, and the outputs 16.1 mV low. The recorded
waveform of the recovery bench at slow_hot showed the cause: READY's 50%
crossing comes 0.6 ns after the PHI1 edge that raises it, and that edge
switches Cs and the CMFB capacitors, which kicks the output common mode
down by about 15 mV for some 2 ns. 1 ns before the edge the outputs sat
4.5 mV low and steady. The reading at READY's edge therefore measured the
switching kick that every PHI1 edge gives, not the state that the reset
hands over. The start-up and recovery benches now also print the common
mode 1 ns before that PHI1 edge (``out_cm_held_v``, ``vg_cm_held_v``):
at slow_hot 4.5 mV low for the outputs and 4.3 mV for vg
(``signoff sim signoff/pop_slew.toml recover --corner slow_hot``), and at
most 11.9 mV low at any corner in the CI run of commit 99c365a (vg at
fast_hot, where the reading at the edge was 2.2 mV). The reading at READY's
edge is still printed. The circuit was not changed.

Synthesis target of the flow
----------------------------

The stock flow takes its ABC target from the SDC by text, from a line
``set clk_period N`` or ``-period N``. With the period held in a variable
of another name it read ``-period $period`` and ran ABC with ``-D 0``. The
SDC now sets ``clk_period``, and ABC runs with ``-D 100000``.

Reset of the RTL in simulation
------------------------------

The RTL's asynchronous reset acts on the edge of PD, so flops whose PD
starts high at time zero stay unknown in Icarus. The sequencer benches
raise PD from unknown to high. The kit-cell netlist resets on the level,
and the reset test runs on both.

Time step of the settle bench
-----------------------------

With the extracted cells the settle deck ran 77 to 97 s a corner against
its 60 s budget, and its 34 runs (four corners and 30 mismatch samples)
were the largest share of CI. Its largest time step was 0.1 ns, chosen for
the 0.01% band. Near the band crossings the integrator's own error control
already takes shorter steps, and linear interpolation over 0.25 ns of a
tail with a 2 ns time constant shifts a crossing by a few picoseconds. At
tt alone on an idle core (``signoff sim signoff/pop_slew.toml settle
--corner tt --samples 0``) the deck took 95 s at 0.1 ns and 71 s at
0.25 ns. The figures moved by at most 0.08 ns: settle 9.795 to 9.781 ns,
settle_fine 17.122 to 17.039 ns, slew 233.7 to 233.2 V/µs, tail time
constants 2.108/1.863 to 2.084/1.907 ns. The largest step is now 0.25 ns,
as in the integrate bench.

Model: gain error and charge a cycle from the large steps
---------------------------------------------------------

The first model took its gain error and offset from the two 0.6 V output
steps (1.2 V of input) and held the output at its value at the end of
phase 2. At tt it missed the transistors by 0.544 mV. The difference grew
through both dwells, the model leaking 14 µV a cycle more at +1 V and
23 µV more at -1 V, and split between the ramp's two directions by about
75 µV for each volt of input. Two effects were found. The output moves by
about 26 ppm of itself between the end of phase 2 and the end of the next
phase 1, and the gain at the ramp's 0.1 V input is about 170 ppm higher
than that of the 1.2 V steps (+145 against -28 ppm at tt). They partly
cancel, so modelling the phase-1 move alone made the figure worse
(0.700 mV). The gain error and the charge added each cycle now come from a
stretched pair of ±0.1 V input steps, net of the 1/A term, from the
difference and the sum of the two steps. The move in phase 1 is the
parameter ``hold_shift``, read after each stretched level, and each
transfer starts from the output 1 ns before PHI1 falls. The model then met
the transistors within 0.190 mV at tt and 0.25 to 0.35 mV at the other
corners.

Model: start of a step inside the switching kick
------------------------------------------------

Read at the PHI2 edge, the start of the first step after reset fell inside
that edge's switching kick and was about 100 µV off. The model bench reads
it 1 ns before PHI1 falls.

Model bench over its time budget at reltol 1e-5
-----------------------------------------------

With ``reltol=1e-5`` for the whole transient the model deck took 1714 s
at tt (1745 s with a 1 ns step), over its 1000 s budget. At ``reltol=1e-4``
it took 864 s, gave error_mv within 3 µV of the tighter run (0.547 against
0.544 mV at the time) and the same gain curve within 0.01%. The model deck
runs at ``reltol=1e-4``.

Model: an input constant from time zero
---------------------------------------

d_cosim starts every input bit at 0, and a value that is constant from
t = 0 gives Icarus no event, so the model never sees it. Every source in
the schedules therefore ramps from 0 with the supplies, and every non-zero
input produces an event.

Stability bench wrote no curves
-------------------------------

The raw-file reader reads real plots only, and the AC loop gains of the
stb deck are complex. The deck now ends by copying the phase-2 loop gains
in dB and their phases into a new real plot over frequency and writing it
as stb.raw, for the loop-gain plot. Every figure it prints was unchanged
at the four corners.

Noise estimate: units and measures
----------------------------------

The first kT/C check of the switches read 8 mV for 64 µV, because it took
the square root of ``onoise_total``, which ngspice already gives in V rms.
It is used as it is now. ngspice's ``meas`` does not work on noise plots,
so the spot densities are read by index from the 20-point-a-decade sweep
that starts at 1 kHz.

Class AB comparison on the schematics
-------------------------------------

``signoff sim --at`` takes only a parameter that the deck uses, so it
could not set the held sink gate voltage of the comparison copy. ``make
class-a`` writes that voltage into a copy of the netlists for each corner
(build/class_a/CORNER), which signoff/sweeps/class_a.toml picks with
``-D copy=CORNER``. Both sides of the comparison are schematic runs, and
the schematic without estimated wire loads settles in 12.47 ns at tt
against 9.80 ns extracted: its tail approaches without overshoot and leaves
the 0.1% band later, while the extracted tail passes through the settled
value near 10 ns. A band-exit time moves by several ns with such small
ringing, so the two columns are compared with each other only.

CI over 30 minutes with the model bench
---------------------------------------

The first CI run with the model, the sequencer and the flow (commit
46267d6) took 2065 s on 8 cores, over its 30 minutes. The model bench's
four runs took 790 to 994 s, within their 1000 s budget, but added about
3600 s of CPU time. Three changes followed. The cascode-bias fault had
rerun the macro's gain bench at every corner (about 200 s a run, 348 s
for the fault stage), so it now aims at the open-loop gain row of the drawn
OTA in signoff/ota.toml, whose bench takes about 2 s and which caught it
at 56.9 to 57.1 dB. The recovery bench, whose runs start last because its
row is the project's own and which set the end of the run, takes its
largest time step at 0.5 ns, as the start-up bench does. At tt alone on an
idle core it took 187 s, its wake figure was unchanged at 1125.4 ns and
its common-mode readings moved by at most 6 µV, while the settling time of
its first step, which it only checks against 40 ns, read 11.52 ns against
9.78 ns at 0.25 ns. The same test on the integrate bench, which gives the
function rows, moved its settling time by 0.03 ns and saved 22%, but that
bench was left at 0.25 ns because the recovery bench showed how far a band
exit can move. The drawn cells' and the crossings' configurations now run
beside the models configuration. A start-up bench at 1 ns saved 15% and
moved its first step's settling time by 0.6 ns, and was left at 0.5 ns.

Datasheet table under an empty locale
-------------------------------------

The first CI run with the datasheet scripts (commit d2f190b) failed three
tcltest cases. CI runs with an empty environment, where tclsh takes
ISO 8859-1 as its system encoding, so the ≤ and ≥ of the generated table
were read back as three characters each. The table and plot scripts now
write UTF-8 whatever the locale, with their own characters as escapes, and
the tests read the table as UTF-8.

CI start time overwritten
-------------------------

The loop that prints each run's time, widened to the command benches'
logs, named its variable ``start``, the name of CI's own start time. The
last line's arithmetic then failed, and under ``set -e`` the CI run of
commit 46267d6 ended with an error after its last check. The loop's
variable is now ``command_file``.

Noise estimate: phase-2 noise referred through the cycle gain
-------------------------------------------------------------

The first noise estimate integrated the differential output noise of the
integrator held in phase 2 and divided it by the 0.5 V/V of a cycle,
giving 584 µV at tt. Only the charge that Cs takes from the vg island when
S3 opens stays in the integrator, and an input sample adds Cs times the
input, so the noise across Cs is input-referred one to one, while the
output carries the vg noise times 1/β. The old figure counted the
amplifier's noise about 3.4 times over. The bench now integrates the
differential voltage across the two Cs, 183.6 µV at tt with the extracted
OTA and CMFB, and prints the vg noise (196.5 µV) beside it.

Noise shares: device totals of the integrated plot
--------------------------------------------------

With one point a summary, ngspice 45 lists each device's noise density
(noise1 plot) and each device's integrated noise (noise2 plot). The
densities of the kit's PSP devices add up to the total exactly, but their
integrated values do not: M5 read 122 µV against 71 µV from its own
density, so the groups added up to far more than ``onoise_total``.
tcl/noise_shares.tcl integrates each device's density itself, a power law
between points as ngspice does, and checks the sum against
``onoise_total``, which it meets within 0.1%.

Open-loop bench of the drawn OTA on ideal bias
----------------------------------------------

The open-loop gain bench of the drawn OTA (signoff/ota.toml) took its bias
lines from diode-connected kit devices fed by ideal 10 µA sources and drove
the inputs without a source impedance. It now takes them from the ``bias``
cell's schematic, fed by the kit PMOS reference mirror as in the other
benches, and drives through 100 Ω. The configuration cannot list ``bias``
for that: in a trial copy with ``bias`` listed without a layout,
``signoff run --only spec`` failed the gain row as "bias has no layout yet;
met on the schematic". The deck therefore includes the netlist
build/xschem/bias.spice itself, which signoff inlines, and signoff notes
its devices among the 25 kit devices in no layout. ``signoff sim
signoff/ota.toml ota_ac`` gave 76.61, 77.07 and 75.77 dB at tt, slow_cold
and fast_hot, against 76.17, 76.76 and 75.24 dB with the ideal bias.

Start-up bench: pins driven ideally
-----------------------------------

The start-up bench scaled its logic and input pins with the ramping
supplies in ideal voltage sources placed after the 100 Ω source
resistors, so every pin was driven without a source impedance. The scaling
sources now sit ahead of the resistors, as in the settle bench. The wake
time at tt stayed 1125.4 ns in both ramp orders, and the first step after
READY settled in 11.54 and 11.52 ns against 11.55 ns
(``signoff sim signoff/pop_slew.toml startup --corner tt`` at commits
5ad8cbf and 7420fbd). With the wire loads of commit 0dc1303 as well
(commit a60575c) the wake time was 1125.4 ns at tt and 1125.6 ns at
slow_cold in both orders, as at commit 5ad8cbf, and the first step settled
in 11.44 ns at tt and 15.50 ns at slow_cold (15.26 ns before).

Model: negative tail delay
--------------------------

The model placed the settling tail, fitted to the last 2% to 0.02% of each
0.6 V step, by a delay after the PHI2 edge and the slewing. That tail is
slower than the start of a step, so its fitted exponential reached the
linear range before the edge, and the delay fitted negative, −1.9 ns at tt
and −19.7 ns at slow_hot (model bench at commit 5ad8cbf). The tail is now
given by its amplitude where the linear settling starts, a_tail, as a
fraction of SR·tau. Refitted from the same two transistor records
(``tclsh tcl/model.tcl finish``), a_tail is 0.576 at tt and 0.025 at
slow_hot, where a slow tail of 2.5% follows a fast start, and error_mv
stayed 0.1897 and 0.2942 mV.

Model test: clock edges between samples
---------------------------------------

The synthetic record of the model's tcltest cases switched PHI2 between
two samples, so the edge finder placed each edge half a sample (0.05 ns)
early. The delay's tolerance of 0.05 ns hid it, but the tail amplitude
read 9% high at a 0.6 ns time constant. The synthetic clocks now have
0.2 ns edges whose half level falls on the nominal edge time.


Revision B: phase-1 margin and the follower loop
------------------------------------------------

Revision A's phase-1 margin was 46.2° at fast_hot extracted, and 51.4° on
the schematic with no wiring at all, so the mirrored layout alone could
not bring it to 55°. A split of the short-circuit output current of the
schematic OTA at fast_hot (a scratch AC deck with a 0 V source in each
output path, not kept) showed where the phase goes at 200 MHz: −66° in the
folding path and −45° in the sink path, and −40° of the folding path's
lag already in the input device's drain current. That lag is the
flipped-voltage follower: its loop gain is roughly gm5·gm7/(G_bp·C_ap),
and G_bp is dominated by the input device M2, whose source sits on bp, so
the follower loop crossed over near 300 MHz. Three changes were kept.
M13/M14 and M15/M16 at 0.5 µm (30 µm wide) cut the folding-node and
sink-cascode capacitance, +8° of phase-1 margin for 6 dB of gain. The
follower current went from 20 to 50 µA at the pair's current density, so
gm5 and the follower loop grew with it; at 20 µA the four-times-larger
follower device that the offset needs cut the phase-1 margin from 46° to
33°. The input pair went to 2.25 µm at the same W/L, which lowers gm and
the crossover (phase 2 at 65 MHz instead of 85 MHz) and buys about 8°.
These exploration runs used a scratch copy of the schematic with revision
A's extracted wiring added to each OTA net as capacitance to VSS
(``signoff sim`` of the stb bench), not kept in the project.

Revision B: the positive loop of the adaptive folding sources
-------------------------------------------------------------

Each coupled folding source sees the opposite folding node through its
coupling capacitor down to DC while its gate floats in phase 2, and the
two make a positive loop between the folding nodes. Its gain was measured
on the OTA alone as 1 − A_closed/A_open at 10 Hz, with the phase-1 switch
closed and open and the floating gates held at their phase-1 voltage by
1 TH fixtures (now benches/ota_ac.sp). Three designs were tried.

1. Coupled devices biased from vbp, like the follower sources: two 5 µm
   units already gave a loop gain of 0.96 at tt, and three units 1.7, an
   inverted open-loop gain. Resetting the gates to vbp each phase 1 also
   kicked vbp and with it the follower sources, which moved the output
   common mode by 0.15 V at slow_hot.
2. A line of their own, vba, from a PMOS diode fed by a vbn unit and held
   by a MIM capacitor, with the coupled device 18 times narrower than the
   diode so that it rests at about 0.55 µA in weak inversion. Fed with
   2 µA the line was too soft: the gates were not reset at slow_hot and
   the adaptive current vanished there. Fed with 10 µA into a 450/1 diode
   the loop gain is 0.46 to 0.55 over the corners (schematic), and the
   coupled device still gives hundreds of µA when the opposite folding
   node falls by a volt.
3. Balancing the rising side against the falling one. Each output's
   slope is limited by the common mode: when the class AB sink pulls the
   falling output faster than the folding source lifts the other, the
   common mode dips and the rising output then follows the CMFB loop. The
   sink ratio (M17 against M7) and the follower current set that balance,
   and it moves with the corner, because the folding nodes swing further
   at 3.6 V. A series current limiter on the coupled device balanced all
   corners at 99 to 100 V/µs, but only with a loop gain of 1.7 (inverted),
   and at slow_hot its drop ate the coupled device's headroom. With the
   loop gain held near 0.5 the slowest of the four slopes was 88 V/µs at
   slow_hot and 111 to 125 V/µs at the other corners on the schematic with
   revision A's wiring, and the slope row stays open.

OTA layout: two devices drawn into one generated cell
-----------------------------------------------------

The first extraction of revision B showed ``ap`` and ``an`` shorted to
VSS. The power-down pulls M19/M20 (1/0.5 um, one finger) had come out as
the M15/M16 unit (5/0.5 um, two fingers) with a one-finger device drawn
over it, reaching across the substrate tie bar. Magic's generator names
each cell by a 30-bit hash of its parameter values, and these two sets of
values hash alike, so the second call drew into the first one's cell. The
script now replaces the hash by a counter, so every generated cell has a
name of its own.

OTA layout: a procedure named like a Magic command
--------------------------------------------------

A helper procedure named ``units`` replaced Magic's own command of that
name, which the device generator calls, so every generator call failed.
Magic reported each Tcl error and went on with the script, and the build
wrote a layout without devices. The procedure was renamed, and the
Makefile's layout rule now fails when the Magic log holds a Tcl error.

OTA layout: sources short of the tie bars
-----------------------------------------

The first LVS of revision B found the VDDA and VSS sources of the M3/M4,
M9/M10, M21/M22 and shunt rows, and the dummies' gates, on nets of their
own. Their Metal1 ran to the tie bar's outer edge, but the bar's Metal1
starts 0.07 um inside its diffusion, so they never met. They now run 0.2
um into the bar. The kit's DRC deck then flagged V1.c1 and M2.b at the
phase-1 switch, whose 1 um diffusion left too little room for the via on
the vba strip and the q strip; the two vias were moved apart within it.

OTA layout revision B: wiring capacitance
-----------------------------------------

Three attempts were made on the wiring capacitance, each measured as the
sum of every capacitor on a net in ``build/extracted/ota.spice`` after
``signoff extract signoff/ota.toml ota``. The p and n figures agree within
0.4 fF in every attempt, so one figure is given for each pair.

.. list-table::
   :header-rows: 1

   * - Net
     - Budget (fF)
     - First (commit 9a7aedb)
     - Second (not committed)
     - Third (commit 771565d)
   * - xp/xn
     - 30
     - 39.0
     - 39.5
     - 38.3
   * - vgp/vgn
     - 40
     - 38.7
     - 37.0
     - 34.9
   * - outp/outn
     - 60
     - 19.6
     - 19.3
     - 19.4
   * - ap/an
     - 20
     - 38.7
     - 32.1
     - 29.6
   * - bp/bn
     - 20
     - 40.0
     - 34.4
     - 34.1
   * - cmfb
     - 30
     - 45.5
     - 43.5
     - 43.4
   * - qp/qn
     - 16
     - 11.7
     - 11.7
     - 11.6
   * - vba
     - 20
     - 99.9
     - 98.7
     - 98.6

The second attempt moved M9 to M12 from the top of the cell to a second
NWell below the sinks, which took the a lanes from about 80 um to 25 um,
spread each row's levels apart and put the M3/M4 drain levels outside the
diffusion. The third put the b levels of the pair and the followers
outside their diffusion, where they no longer cross the vg gates, and
narrowed every level to 0.24 um. The bp–vg coupling halved, but the
levels outside added as much towards the substrate.

Two causes remain. The kit's Magic rules count parts of every transistor
as wiring: the gate over its well or the substrate (87 aF/um2), the poly
ends and the coupling from the gate to each contact strip, on top of the
transistor model's own capacitances. Each device size extracted alone in a
one-off Magic run (not kept in the project) gave these per finger, for
example 0.67 fF from gate to well and 0.14 fF to each contact strip for
the 5/1 um PMOS. Summed over the devices of each net, that share is 38.1
fF of ``cmfb`` (17.5 fF of it the M3/M4 channel area), 69.6 fF of
``vba`` (M27), 22.4 fF of vg, 10.7 fF of x, 10.2 fF of a, 4.9 fF of q,
4.3 fF of out and 3.3 fF of b. Beside it, every signed net has a strap on
each half of each row, and the crossover on the axis puts each strap next
to its partner of the other half: bp–bn coupling alone is 9.5 fF, ap–an
6.0 fF and xp–xn 7.3 fF. The C1/C2 bottom plates add about 10 fF to the
folding nodes: on the second attempt xp read 39.5 fF, and 29.6 fF in a
one-off Magic extraction with the capacitors and Metal5 erased.

Without the device share, x (27.6 fF), a (19.4 fF), vg, out, q and
``cmfb`` (5.3 fF) are within budget, and b (30.9 fF) and ``vba`` (29.0
fF, mostly C3's top plate and the lanes to M28 and the phase-1 switches)
are not. The phase-1 margin, which the budget protects, is at least 59.0°
at every corner on the third attempt (stb, see the README). Both overruns
stand reported with the third attempt's figures.

Revision B: offset
------------------

Revision A's offset at slow_cold came from the follower inputs M5/M6, the
sinks M17/M18, the shunts M7/M8, the follower sources M9/M10 and the pair,
in that order. A sensitivity run on the schematic (each device's threshold
moved by 1 mV through a source in its gate, times the kit's mismatch
sigma of 7 mV·µm for hv NMOS and 4.5 mV·µm for hv PMOS over the root of its
area; a scratch deck, not kept) gave 1.42, 1.11, 1.01, 0.78 and 0.62 mV a
device. The follower input reaches the input at half weight whatever its
current, so its share falls only with area, and it went to ten times
revision A's area (21/3) at the pair's current density. M7/M8 and M17/M18
went to 0.9 µm, about twice the area, M9/M10 to 5 µm by 2 µm units (the
vbp diode with them), which also halves their gate-length error share, and
the pair to 2.25 µm. The kit also draws a 3 nm length error for every
device regardless of its area, which is 0.3% of current in a 1 µm device.
The settle bench's 30 fixed-seed samples at slow_cold gave a worst
magnitude of 4.70 mV with the follower at 14.6/2.6 and 20 µA more follower
current than revision A, and 4.29 mV (rms 2.0 mV) with the final sizes on
the extracted OTA (``signoff sim signoff/pop_slew.toml settle --corner
slow_cold --samples 30`` at commit fc2cbc9), against the row's 4.5 mV.

Revision B: the model row and the positive loop
-----------------------------------------------

The first CI run with revision B (commit ba123ec) missed the model row at
three corners, 0.89 to 1.38 mV against 1 mV, with the positive loop of
the adaptive sources at 0.21 to 0.29. The difference grew by up to 30 µV
a cycle while the output dwelled at -1 V, a 12% error in the leakage that
the model takes from the gain bench. The gain curve had also turned
lopsided (9037 at +0.6 V and 4908 at -0.6 V at tt). The positive loop
acts through the folding node's own resistance and capacitance, tens of
ns, so it adds more gain in a 150 ns stretched phase, where the gain is
measured, than in a 47.5 ns phase, where it is used. With the vba diode fed
by half a vbn unit (M28 2u/2u instead of 2u/1u), the coupled devices rest
at about 0.3 µA, the loop gain is 0.10 to 0.12 and the model met the
transistors within 0.27 to 0.43 mV (``signoff sim signoff/pop_slew.toml
model`` at the four corners, commit e71e08e and its layout; 0.45 and 0.53
mV at slow_cold and slow_hot on the schematics first). The rising outputs
lost some of their drive: the slowest slope is now 92.1 V/µs at slow_hot,
and 108.3, 120.2 and 105.2 V/µs at tt, slow_cold and fast_hot.

Revision B: the sink ratio after extraction
-------------------------------------------

With M28 at 2u/1u, the slowest output slope on the extracted OTA was 98.7 V/µs at tt with 9
sink fingers against 16 shunt fingers. With 10 sink fingers (the layout's
``sink_fingers``, and M17/M18 at 9/0.9 µm in the schematic) it was 132.1,
144.2 and 127.7 V/µs at tt, slow_cold and fast_hot, but 46.7 V/µs at
slow_hot, where the rising output could no longer keep up with the common
mode (``signoff sim signoff/pop_slew.toml settle`` on a build with that
change, not kept). Nine fingers stay.

Phase-2 non-overlap at a supply crossing after the wire loads
-------------------------------------------------------------

With the estimated wire loads of commit 0dc1303 on the level shifters and
switches, the crossings configuration's gap from the last phase-2 gate
off to the first phase-1 gate on read 0.485 ns at slow_hot_bcs, under its
0.5 ns (CI run of commit ba123ec). The last gate off was p2_b, which rises
one long-channel delay after the early phase, about 1.2 ns there. A wider
PMOS in the p2_b driver made it worse (0.479 ns), because it loads the
NAND before it. The phase-2 delay chain (M24, M25) now has twice its
widths at the same 0.5 µm length: the gap is 1.067 ns at slow_hot_bcs and
the early phase 2 still falls 0.41 to 0.64 ns ahead of the late one at the
three crossings, where nothing in the integrator uses p2e. The phase-1
chain, which sets the bottom-plate lead of p1e over p1, is unchanged
(``signoff sim signoff/crossings.toml clocks``).

Revision B: the adaptive sources latched at fast, cold, 3.6 V, wcs
------------------------------------------------------------------

At ff MOS, VDDA 3.6 V, −20 °C and wcs passives (the crossing
``fast_cold_wcs``, which the sweep had not held) the integrator stopped
integrating. The settle bench with its range-end steps, on the circuits
and layouts of commit c2e2b19 (``signoff sim signoff/crossings.toml
settle --corner fast_cold_wcs``, OTA and CMFB extracted), settled the
first step (0 to −0.6 V) in 33.7 ns. The second step ended 1.245 V from
where it started instead of 0.6 V, the range-end steps gave 1.181 V and
−0.562 V, and the extractor gave no settling figure. On the schematics
the same corner settled, but in 46.3 ns.

Cause. The same bench on the schematics with the internal nodes saved
(a scratch copy of the deck) showed the failing second step. The folding
nodes swung in antiphase between 0.85 and 3.35 V, and each coupled gate
followed the opposite one through its capacitor. The coupled devices
took turns at 380 to 480 µA, the output overshot by up to half a step
each time, and the common mode rose to 1.76 V while the CMFB cut M3/M4
to 85 µA. The positive loop between the
folding nodes (0.1 in small signal, the ``coupled_loop`` row) regenerates
once the folding nodes leave the cascodes' range. It is strongest where
the MOS are fast, the supply is high (the folding nodes swing further)
and the coupling capacitors are largest.

Attempts, each on a scratch copy of the schematic netlist with the
range-end settle bench at tt, slow_hot, fast_cold_wcs and further corners
(not kept):

1. Coupling each gate from the opposite virtual ground instead of the
   opposite folding node removes the loop. Every step settled in 15 to
   24 ns, but the vg swing is a few hundred mV for a few ns, so the boost
   is gone: the rising outputs moved at 30 to 48 V/µs and the differential
   slew fell to 114 V/µs at fast_cold_wcs, under the 150 V/µs stretch row.
   Twice and four times the coupled device changed nothing.
2. Bounding the gate or the folding-node swing. Two PMOS diodes from VDDA
   to each coupled gate still left 40.4 ns at fast_cold_wcs; coupling
   capacitors of 14 µm instead of 18 µm gave 31.1 ns with ringing. The
   coupled devices' drains moved to the outputs latched at every corner.
3. A current limiter in series with each coupled device (kept). On vbp,
   as 10 to 60 units of the follower source, it settled fast_cold_wcs
   from 10 units up, but its drop cost the coupled device its headroom at
   slow_hot (slowest slope 35 V/µs with 10 units), and from 40 units the
   load on vbp made the first step slower (33.4 ns at slow_hot with 60
   units). On a line of its own at half the overdrive (vbl, a 5/0.5 diode
   fed by one vbn unit) the limit sets the balance between the two
   outputs: at 100 µA the slowest slopes were 109, 68 and 75 V/µs at tt,
   slow_hot and fast_cold_wcs, at 200 µA 120, 83 and 53 V/µs, and every
   step settled in 18 to 23 ns.

M29/M30 (50/0.5 µm) now feed each coupled device from vbl (M31, 5/0.5 µm,
fed by M32 from vbn), so each adaptive source gives at most about 100 µA.
Small-signal figures are unchanged (the limiter sits in triode under the
0.3 µA rest current). The slowest of the four slopes falls to about
65 V/µs at slow_hot, where the rising output now lags the class AB sink,
so the slope row stays open (signoff/pending). The settle bench now also
steps to both ends of the output range, and the crossing stands as a row
in signoff/crossings.toml.

CI over 30 minutes with the range-end steps
-------------------------------------------

The CI run of commit b1972c7 took 2508 s, against the 30 minutes that CI
aims at, and the settle bench 136 to 183 s a run, over twice its 60 s
budget. The settle bench now records six more integrate phases (the steps
to both ends of the output range and the normal phases that reach them),
1.76 µs instead of 0.93 µs, and it runs 34 times in the models
configuration (four corners and the 30 mismatch samples of the
specification's row) and four more times for the IREF fault, about 4000 s
more CPU time than before. The benches whose decks did not change ran up
to 80% slower than in the CI run of commit 0934e2e as well (gain 235 to
259 s against 131 to 153 s), partly because a model bench shared the
cores for the run's first 10 minutes. Nothing was cut: the mismatch row's
30 samples are the specification's, and the range-end steps are the case
that the settle row missed. No shorter order of steps keeps the first
down and up steps, which the offset row reads, since the output moves
0.6 V a cycle and going from 0 V to +1.2 V and on to −1.2 V takes six
phases.

Offset script and the range-end steps
-------------------------------------

Once the settle bench stepped to the ends of the output range,
tcl/offset.tcl (``make offset``) stopped at the second up step of every
record, because it expected exactly one up and one down step. It now takes
the first of each, as the settle bench's own offset figure does, and the
test case offset-2.3 adds a later up step of another gain to a record,
which the old script failed.

Gain sweep operating point with the limiters
--------------------------------------------

With the limiters drawn, the operating point of the gain sweep deck
(``make plots``) failed at slow_hot on the extracted OTA: gmin and source
stepping and the transient fallback all gave up, while the schematic and
the three other corners solved. More iterations or a larger gmin did not
help, and neither did nodesets on the limiter nodes and vbl alone. With
the folding nodes and the coupled gates added slow_hot solved but tt
failed; with the follower nodes ap, an, bp and bn added instead, at the
schematic's values at slow_hot, all four corners solve, and the corners
that solved before print the same end points of the sweep.
