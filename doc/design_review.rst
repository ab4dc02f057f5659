Design review
=============

The plan was reviewed once before any circuit existed, by reading and hand
calculation only (R1 to R10), and a second time after the first circuit
(R11 to R15). A reading of the plan against the specification added S1
and S2, and a later review of the project as built, again by reading and
hand calculation, found the noise estimate's fault (R20), and a third review, of the design of revision B, the drawn core and the modulator, found R16 to R22; R18, R19, R21 and R22 belong to the modulator. Each finding below names the run or test that covers it and what
that run showed. Unless a row says otherwise, figures come from the CI runs
of commits dec6f67 and 99c365a, which gave the same figures (``.ci/run``: ``signoff run`` of signoff/pop_slew.toml,
signoff/crossings.toml, signoff/ota.toml and signoff/cmfb.toml), with the
OTA and the CMFB extracted from their drawn layouts and every other cell
from its schematic. Device currents come from ``make currents`` (commit
dec6f67), a run on the schematics alone, since the extracted devices are
renumbered; those schematics no longer carry the OTA's and CMFB's estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result
   * - R1
     - Clocks keep switching in power-down; the shifters and their VDDD inputs toggle at 10 MHz with PD high, 1.7 to 3.8 uA against the 2 uA row at fast_hot.
     - blocks pd_current
     - ``clkgen`` gates PHI1 and PHI2 with ``en_in`` in kit gates at the pins, ahead of any shifter; the VDDA ``en`` still holds every phase low when VDDD is missing.
     - pdcur at fast_hot: a clocked macro and a second one with PHI1 and PHI2 held low, VDDA and VDDD printed apart.
     - 0.666 uA at fast_hot (VDDA 0.194 uA, VDDD 0.472 uA); with the clocks held low 0.508 uA, a difference of 0.158 uA, under the 0.2 uA of the finding.
   * - R2
     - Outputs, vg and the CMFB capacitors start from an undefined state, and the output common mode is 0.15 to 0.5 V off at READY.
     - blocks wake, startup
     - While ``rst`` is high the CMFB switches OUTP and OUTN to VCM and ``cmfb`` to the live ``vbcm``, and Cc and Ccr hold VCM - vbcm. The output reset switches were widened to four fingers to carry the OTA's common-mode error.
     - startup in both supply orders at every corner prints the output and vg common mode at READY. Every transient bench starts with all nodes at 0 V (the VSS case). The recover bench at every corner holds OUTP and OUTN at VDDA (vg follows through S5) until 200 ns, with PD high, then prints the common mode at READY and the wake figure (project row ``recover_wake``). Both benches print the common mode at READY's 50% crossing and 1 ns before the PHI1 edge that raises READY (the held state; commit 99c365a). ``make currents`` prints the follower, shunt, sink and folding currents at READY at tt, slow_cold, slow_hot and fast_hot.
     - Held state 1 ns before the PHI1 edge, the same to 0.05 mV in recover and in both start-up orders: outputs 2.5, 2.2, 4.5 and 9.3 mV below VCM and vg 2.4, 2.1, 4.3 and 11.9 mV below (tt, slow_cold, slow_hot, fast_hot), within the 20 mV of the finding. At READY's 50% crossing, 0.6 ns into that edge's switching kick, startup reads the outputs at 1.4839 to 1.5001 V and vg at 1.4778 to 1.4992 V, recover 0.1, 0.0, 16.1 and 1.6 mV low for the outputs and 0.8, 2.0, 22.3 and 2.2 mV for vg: slow_hot's vg is over 20 mV there (design notes). recover forced the outputs to 3.29, 3.00, 3.00 and 3.59 V; wake 1125.3 to 1125.6 ns. Follower input devices M5/M6 at READY: 20.31 uA at tt, 20.33, 19.92 and 20.34 uA at the others (within 2% of typical, against 25%); shunts M7/M8 122.7 to 129.3 uA (126.7 at tt), sinks M17/M18 115.8 to 119.1 uA.
   * - R3
     - A dead or latched OTA passes the settling figure: charge sharing gives a 0.30 V step of the wrong sign that a band around its own end value reads as settled.
     - voids settle, function, wake, startup
     - The extractor holds each settled step to 0.5 times the sampled input step, sign included, within 1%, and gives no figure for a wrong, inverted or flat step, or for one still moving in the second half of its window.
     - tcltest ``settle-3.1`` to ``settle-3.6`` and ``steps-2.1`` to ``steps-2.5``; the planted fault ``iref_open`` (tests/faults/iref_open.patch, the IREF switch's gates swapped so it is open whenever the macro is enabled), aimed at the settle row.
     - All 79 tcltest cases pass. The fault was caught in CI: at all four corners the settle run gave no figure, each with a step of the wrong sign and about half size (0.31 to 0.33 V against -0.6 V expected), the case of the finding. The check also caught a real failure: at slow_hot the outputs latched low and every bench gave no figure (see the design notes) until the circuit was fixed.
   * - R4
     - The common-mode stability probe at vg opens the follower pair's rejection loop, never the CMFB loop.
     - blocks cm_phase_margin
     - The common-mode loop is broken at ``cmfb`` between the Cc/Ccr junction and the M3/M4 gates; the differential probe stays at vg. A loop with no 0 dB crossing gives no figure.
     - stb at every corner prints the common-mode loop gain at 1 MHz beside ``cm_pm_deg``. The planted CMFB fault (Ccr on the wrong phase) was dropped after R14, which showed it fails no row; the circuit fault ``cascode_bias``, which moves a model parameter, replaces it (R14).
     - cm_pm_deg 79.0 to 82.3 degrees, loop gain at 1 MHz 22.4 to 30.5 dB.
   * - R5
     - The settling budget misses 40 ns at the slow corners: wcs caps, 500 ohm of switches and 60 degrees of margin give 42.4 ns.
     - blocks settle, function
     - gm at least 1.25 mS at the slow corners, S2 + S3 at most 500 ohm (four tgate units each, about 410 ohm at slow_cold), phase margin aimed at 70 degrees.
     - settle at slow_cold and slow_hot prints the fitted tail time constant beside ``settle_ns``.
     - settle_ns 15.3 ns at slow_cold and 18.5 ns at slow_hot, tail tau 4.0 to 4.3 ns and 5.5 to 6.0 ns. On the schematics with estimated wire loads (commit 6fb3f39) the taus were 2.7 to 2.9 ns and 3.2 to 3.8 ns; with the extracted cells both slow corners are over the 3.8 ns of the budget (pending list), while settle keeps 21 ns of margin. In the CI run of commit b6771b3, with the settle deck at a 0.25 ns step, settle_ns read 15.21 and 18.48 ns and the tail tau 3.98 to 4.14 and 5.03 to 5.22 ns.
   * - R6
     - Each output rises on the folding current alone; with I_F from the gm line the rising side slews at 21 V/us and the common mode dips past the follower window.
     - risks settle, settle_mismatch, slew
     - I_F at least 200 uA a side at the slow corners within the OTA budget; common-mode dip during a step under 0.25 V.
     - settle at every corner prints each output's slope, and the lowest output and vg common mode in the first 40 ns of each step. ``make currents`` prints the peak current of M3 and M4 during each of the settle schedule's two steps and in the first step after READY.
     - Rising output 34.9 to 54.8 V/us, falling 151.7 to 173.7 V/us, differential 210.1 to 242.6 V/us. Lowest output common mode 1.360 V and vg 1.408 V (slow_hot), a dip of 140 mV and 92 mV, within 0.25 V. M3/M4 peak 275.5 to 306.8 uA against 218.5 to 227.1 uA quiescent (slow_hot lowest, slow_cold highest).
   * - R7
     - Poles at 3 times the crossover give 56 degrees with two of them; phase 1 and reset cross over higher than phase 2.
     - risks phase_margin
     - Poles at 5 times the phase-2 crossover; stb prints the phase-1 and reset margins as figures that gate nothing.
     - stb at every corner, held in phase 2 (row), phase 1 and reset (printed where the loop crosses 0 dB).
     - Phase 2: 71.9 to 78.3 degrees. Phase 1: 46.2 to 52.3 degrees, below the 60 degrees of the row, which does not apply to it; it is left as a risk for the held output. Reset: the reset switches hold the outputs at VCM, so the loop gain stays below 0 dB and has no margin; stb prints its peak instead, -11.2 to -5.0 dB (``reset_loop_peak_db``).
   * - R8
     - One gain number can't hold the model within 1 mV; the integrator leaks 0.5 Vod/A a cycle and integrates its offset.
     - risks model
     - The gain bench measures Vod at -1.2, -0.6, 0, 0.6 and 1.2 V and prints the gain between neighbours and the offset; the row is the lowest gain over -0.6 to 0.6 V.
     - gain at every corner; the model bench at every corner, whose 100-cycle ramp dwells 10 cycles near +1.0 V and near -1.0 V and which prints the worst difference with its cycle and output level. The offset term is fitted from a stretched pair of +-0.1 V input steps, since the amplifier's own offset without mismatch is far smaller than the charge that each cycle adds.
     - Inner gain 74.8 to 76.9 dB, edge gains 69.7 to 75.2 dB (slow_hot lowest), amplifier offset 0.02 to 0.04 uV without mismatch. The model bench interpolates A over the five levels and integrates a Vos of -2.8 to -20.7 uV a cycle; In the CI run of commit b6771b3, error_mv 0.190, 0.251, 0.294 and 0.347 mV at tt, slow_cold, slow_hot and fast_hot (limit 1 mV), the worst at fast_hot at the end of the return ramp (cycle 100, output near 0 V), after the error grew through the -1 V dwell. A model that took its gain error and offset from the 0.6 V steps missed by 0.544 mV at tt (design notes).
   * - R9
     - The wake figure ended at the end of a stretched phase, and the count had no room for CMFB convergence.
     - risks wake
     - The figure runs from PD's falling edge to READY and is given only if the first step after READY settles to 0.1% within 40 ns with the expected size; the reset holds the CMFB at its operating charge.
     - integrate and startup (both orders) at every corner; each prints ``wake_margin_ns``.
     - wake_ns 1125.3 to 1125.6 ns, a margin of 874 ns, in integrate, startup and recover.
   * - R10
     - CI time near the limit, and a global tight tolerance would double it.
     - risks CI landing
     - Stretched phases of 150 ns, tight tolerances only in the gain and settle decks, coarse time steps elsewhere, per-bench CPU budgets.
     - The CI log prints the wall time of every simulation run (one ngspice thread each) and of the whole run.
     - The CI run of commit 99c365a took 1314 s on 8 cores, that of dec6f67 1437 s (632 s at commit 6fb3f39, on the schematics and without the recover bench). The slowest runs were startup (291 to 326 s an order), integrate (272 to 308 s a corner) and recover (211 to 233 s). With the model bench, the CI run of commit b6771b3 took 1539 s (R13).
   * - S1
     - No run pairs high VDDA with low VDDD, the worst case for the level shifters; a shifter that just passes slow_cold can stick or delay an edge past the 2.5 ns gap while READY still rises.
     - risks function
     - The project's configuration ``crossings`` runs ``clkgen`` and the ``en`` and ``rst`` shifters at ss, -20 C, VDDA 3.6 V, VDDD 1.08 V, at ff, 85 C, VDDA 3.0 V, VDDD 1.32 V and at ss, 85 C, 3.0 V with the bcs passives (the tightest of the crossing sweep in doc/corners.rst), with rows on the clock delay, both non-overlap gaps, the early-phase lead and the shifter delays.
     - ``signoff run signoff/crossings.toml`` in CI.
     - All seven rows met at the three crossings: clock delay 1.06 to 1.77 ns (at most 2), gaps 0.52 to 1.37 ns (at least 0.5), lead of p1e 0.79 to 1.29 ns, ``en`` 3.4 to 4.9 ns and ``rst`` 0.8 to 1.5 ns (at most 10).
   * - S2
     - Power averaged over stretched cycles runs at about half the clock rate and reads about 0.2 mW low.
     - risks power
     - The integrate bench averages VDDA and VDDD power over ten whole normal 100 ns cycles after READY, with the full alternating steps and no stretched phase in the window.
     - integrate at tt (row) and at every corner (printed).
     - 1.999 mW at tt (VDDA 605 uA, VDDD 2.7 uA, the reference included), 2.26 mW at fast_hot.
   * - S3
     - At ff, 3.6 V, −20 °C, wcs the adaptive sources latch; settle steps fail.
     - blocks settle
     - Limiters M29/M30, about 100 uA each.
     - settle at fast_cold_wcs, range-end steps, in CI.
     - 20.66 ns, CI run of commit b1972c7.
   * - R11
     - The model's d_cosim input has no clock and reads the next cycle's input; e_gain taken from the settle step counts the 1/A term twice.
     - blocks model
     - PHI1 and PHI2 in the input vector, vin latched when phase 1 ends, v updated when phase 2 ends, every bridge delay set, the model read in the middle of the next phase 1, e_gain net of the 1/A term.
     - A model test with an input step in the middle of phase 2 and a 10-cycle constant dwell; the model row at every corner.
     - tcltest ``model-5.1`` (through d_cosim: an input step in the middle of phase 2 is taken one cycle later, and ten cycles of constant input integrate with no input event) passes; the input vector holds PHI1, PHI2, rst and vin in uV, every bridge and d_cosim delay is 1 ps. e_gain is taken net of the 1/A term. The model row is met at every corner (R8).
   * - R12
     - Device-current figures break every extracted run, since the extracted OTA is flat and renumbered.
     - breaks CI
     - Device currents are printed only by ``make currents``, which runs ``signoff sim signoff/sweeps/currents.toml ... --schematic`` outside CI; no deck that signoff runs in CI probes a device.
     - The make target's run (``make currents``, commit dec6f67) and CI with the extracted cells.
     - ``make currents`` ran at tt, slow_cold, slow_hot and fast_hot (figures under R2 and R6). In CI every row of pop_slew ran on the extracted OTA and CMFB and gave its figure at every corner.
   * - R13
     - The CPU budget underestimates the model bench and ignores the run order.
     - risks CI
     - Model bench budget 1 ks a corner, one transient a corner; the lock lists the longest benches first; one full run on 8 cores timed before landing.
     - The CI log's run times; the README's record.
     - The model bench took 790 to 994 s a corner in CI (budget 1000 s). With it, the first full CI run took 2065 s on 8 cores (commit 46267d6), over 30 minutes; the cascode-bias fault moved to the drawn OTA's own gain row, the recovery bench's step and the configurations run side by side brought it to 1539 s in the CI run of commit b6771b3 and 1342 s in that of commit dee18ee (design notes; README, "Run time").
   * - R14
     - An extractor that raises an error makes a dead circuit a crash, not a failed row; the Ccr fault fails no row.
     - breaks CI
     - steps.tcl and gain.tcl print "no figure for NAME: reason" and exit 0 when the circuit fails at its job (wrong, inverted, flat or unsettled step, no stretched phase), and exit 1 only for a missing, truncated or garbled record. The second circuit fault is one that fails a row and moves a model parameter.
     - tcltest ``steps-2.1`` to ``steps-2.5`` and ``gain-2.*`` (exit 0, no figure), ``steps-3.1`` to ``steps-3.4`` and ``gain-3.*`` (exit 1); the two circuit faults in CI.
     - All cases pass. ``iref_open`` was caught in CI by the settle row at all four corners, as a row with no figure and not as a crash (see R3). ``cascode_bias`` (tests/faults/cascode_bias.patch, M15/M16 gates on vbn instead of vbnc in the schematic and the layout) was caught in the CI run of commit b6771b3 by the gain row of the drawn OTA at every corner of signoff/ota.toml, 56.9 to 57.1 dB against 66 (76.2 dB unpatched at tt); the same patch gave 57.3 dB in the macro's gain bench at tt, so it moves the gain curve that the model takes.
   * - R15
     - The rule script's tests can't tell a right script from a wrong one: a nearest-edge LU.b reads 0 um for a strip tied at one end, and spacing cases fail whether or not width and run are applied.
     - risks layout-rules
     - LU.b is measured from every point of N+ outside NWell to the nearest contacted substrate tie; the wide-metal tiers apply width and parallel run.
     - tcltest ``layout_rules-*`` (26 cases) in CI, and the rule script on both drawn cells in CI.
     - All 26 cases pass: Metal1 widths 0.29/0.31 um, Metal2 0.38/0.40 um, runs 0.9/1.1 um, the 10 um tier at 0.5 um spacing, TopMetal2 runs of 49/51 um, a 40 um N+ strip tied at one end (fails, 40.5 um) and beside its middle (passes), the unequal cases in both orders and sides, placed cells rotated, mirrored and arrayed, and missing, truncated and garbled files (exit 2). On the drawn cells: LU.b worst 3.50 um in ``ota`` and 3.15 um in ``cmfb`` (at most 20), no wide-metal spacing violation in either.
   * - R16
     - The coupled PMOS gates of the adaptive folding sources float in power-down. Their only DC path is the phase-1 switch, and PD stops the clocks, so from 0 V each gate would turn its device fully on and feed tens of uA into the folding node.
     - breaks pd_current, wake
     - M25/M26 pull each coupled gate to VDDA whenever the amplifier enable ``en`` (``amp_en``) is low, that is in power-down and until four PHI1 cycles after ``en``; the gates then hold VDDA until the first phase 1 sets them to vba. vba itself rises to VDDA in power-down, since vbn is pulled low and its diode feed stops. No pseudo-resistor.
     - pdcur at fast_hot, which also prints how far the coupled gates sit below VDDA in power-down (``coupled_gate_below_vdda_mv``); startup in both supply ramp orders at every corner.
     - In the CI run of commit 0934e2e: pd_current 0.666 uA at fast_hot (row at most 2 uA), with the coupled gates 0.001 mV below VDDA through the power-down window (``coupled_gate_below_vdda_mv``, also 0.001 mV at tt, slow_cold and slow_hot in ``signoff sim ... pdcur`` at commit e71e08e); startup in both ramp orders 1125.3 to 1125.6 ns at every corner, the first step after READY settled.
   * - R17
     - With the coupled gate floating through phase 2 the coupling reaches down to DC, and the two coupled devices form a positive loop between the folding nodes. With its gain at 1 or above the open-loop gain inverts, which the gain bench's equal steps hide.
     - breaks model, hides a gain miss
     - The coupled devices rest at about 0.3 uA in weak inversion on a line of their own (vba, a 450/1 diode fed by half a vbn unit and held by a MIM capacitor), which sets the loop gain near 0.1. ota_ac measures it on the OTA alone as 1 - A_closed/A_open at 10 Hz, with the phase-1 switch closed and open and the floating gates held at vba by 1 TH fixtures, and gives the open-loop gain with the switch open only with the right sign.
     - ota_ac in signoff/pop_slew.toml at every corner (rows ``coupled_loop`` at most 1 and ``open_loop_gain`` at least 66 dB) and in signoff/ota.toml at three corners (the cell's gain row).
     - In the CI run of commit 0934e2e: loop gain 0.108, 0.120, 0.114 and 0.098 at tt, slow_cold, slow_hot and fast_hot; open-loop gain with the switch open 74.9, 74.9, 73.4 and 74.7 dB with the right sign, and the same 74.9, 74.9 and 74.7 dB at tt, slow_cold and fast_hot for the cell's gain row in signoff/ota.toml (at least 66 dB). With the loop near 0.25 (the first layout, CI run of commit ba123ec) the gain was larger in 150 ns phases than in 47.5 ns ones and the model row failed at 0.89 to 1.38 mV; the coupled bias was halved (design notes) and the model row met 0.27 to 0.43 mV.
   * - R20
     - The datasheet's noise estimate divided the output noise of the integrator frozen in phase 2 by the 0.5 V/V of a cycle, which counts the amplifier's noise about 3.4 times over. Only the charge that Cs takes from vg when S3 opens stays in the integrator, so that noise reaches the input one to one, like the offset. The old method read 584 uV of phase-2 noise at tt.
     - false miss, wrong sizing
     - The noise bench integrates the differential noise at the vg nodes in phase 2 (``.noise v(vgn,vgp)``) from 1 kHz to 100 GHz and refers it to the input one to one; it prints the noise across the two Cs beside it. ``make noise-shares`` prints each device group's part on the schematics.
     - ``make noise`` (extracted OTA and CMFB) and ``make noise-shares`` (schematics) at tt, slow_cold, slow_hot and fast_hot, at commit a3e17cf for revision A and e71e08e for revision B; tcltest ``noise_shares-*``.
     - Revision A: phase-2 noise at vg 196.5 uV at tt (175.0, 217.9 and 224.7 uV at the other corners), against 591 uV by the old method. Revision B: 139.5 uV at tt and 126.5, 151.8 and 157.0 uV, with 2kT/Cs 91.0 to 99.4 uV a total of 151.6 to 185.8 uV; still 1.4 to 1.6 times the 2kT/Cs share. On the schematics the device groups add up to the total at 10 kHz, at 1 MHz and over the sweep; in revision B M17/M18 lead at 10 kHz (33% of the power at tt), M9/M10 and M5/M6 at 1 MHz (29% and 26%), M5/M6 over the sweep (27%). All 11 cases pass.
