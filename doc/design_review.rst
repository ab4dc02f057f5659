Design review
=============

The plan was reviewed once before any circuit existed, by reading and hand
calculation only. A second reading of the plan against the specification
followed, and its cases are the last two rows. Each finding below names the
run or test that covers it and what that run showed. Figures come from the
schematic netlists, in the CI run of commit 6fb3f39 (``signoff run
signoff/pop_slew.toml`` and ``signoff run signoff/crossings.toml``).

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
     - 0.669 uA at fast_hot (VDDA 0.197 uA, VDDD 0.472 uA); with the clocks held low 0.510 uA, a difference of 0.158 uA, under the 0.2 uA of the finding.
   * - R2
     - Outputs, vg and the CMFB capacitors start from an undefined state, and the output common mode is 0.15 to 0.5 V off at READY.
     - blocks wake, startup
     - While ``rst`` is high the CMFB switches OUTP and OUTN to VCM and ``cmfb`` to the live ``vbcm``, and Cc and Ccr hold VCM - vbcm. The output reset switches were widened to four fingers to carry the OTA's common-mode error.
     - startup in both supply orders at every corner prints the output and vg common mode at READY. Every transient bench starts with all nodes at 0 V (the VSS case).
     - Output common mode at READY 1.484 to 1.501 V, vg 1.478 to 1.500 V (slow_hot is the worst, 15.6 and 21.8 mV low). Not run: the case with OUTP, OUTN and vg forced to VDDA, and the follower currents at READY; both are in the pending list.
   * - R3
     - A dead or latched OTA passes the settling figure: charge sharing gives a 0.30 V step of the wrong sign that a band around its own end value reads as settled.
     - voids settle, function, wake, startup
     - The extractor holds each settled step to 0.5 times the sampled input step, sign included, within 1%, and gives no figure for a wrong, inverted or flat step, or for one still moving in the second half of its window.
     - tcltest ``settle-3.1`` to ``settle-3.5`` and ``steps-2.1``; the planted fault that holds the IREF switch open is not built yet.
     - All tcltest cases pass (34 of 34). The check caught a real failure: at slow_hot the outputs latched low and every bench gave no figure (see the design notes) until the circuit was fixed.
   * - R4
     - The common-mode stability probe at vg opens the follower pair's rejection loop, never the CMFB loop.
     - blocks cm_phase_margin
     - The common-mode loop is broken at ``cmfb`` between the Cc/Ccr junction and the M3/M4 gates; the differential probe stays at vg. A loop with no 0 dB crossing gives no figure.
     - stb at every corner prints the common-mode loop gain at 1 MHz beside ``cm_pm_deg``. The planted CMFB fault (Ccr on the wrong phase) is not built yet.
     - cm_pm_deg 79.0 to 82.8 degrees, crossover 34 to 38 MHz, loop gain at 1 MHz 21.7 to 29.6 dB.
   * - R5
     - The settling budget misses 40 ns at the slow corners: wcs caps, 500 ohm of switches and 60 degrees of margin give 42.4 ns.
     - blocks settle, function
     - gm at least 1.25 mS at the slow corners, S2 + S3 at most 500 ohm (four tgate units each, about 410 ohm at slow_cold), phase margin aimed at 70 degrees.
     - settle at slow_cold and slow_hot prints the fitted tail time constant beside ``settle_ns``.
     - settle_ns 14.6 ns at slow_cold and 17.3 ns at slow_hot, tail tau 2.7 to 2.9 ns and 3.2 to 3.8 ns.
   * - R6
     - Each output rises on the folding current alone; with I_F from the gm line the rising side slews at 21 V/us and the common mode dips past the follower window.
     - risks settle, settle_mismatch, slew
     - I_F at least 200 uA a side at the slow corners within the OTA budget; common-mode dip during a step under 0.25 V.
     - settle at every corner prints each output's slope, and the lowest output and vg common mode in the first 40 ns of each step. The peak current of M3 and M4 is not printed (pending list).
     - Rising output 31.9 to 47.9 V/us, falling 153 to 170 V/us, differential 209 to 242 V/us. Lowest output common mode 1.356 V and vg 1.406 V (slow_hot), a dip of 144 mV and 94 mV.
   * - R7
     - Poles at 3 times the crossover give 56 degrees with two of them; phase 1 and reset cross over higher than phase 2.
     - risks phase_margin
     - Poles at 5 times the phase-2 crossover; stb prints the phase-1 and reset margins as figures that gate nothing.
     - stb at every corner, held in phase 2 (row), phase 1 and reset (printed where the loop crosses 0 dB).
     - Phase 2: 73.3 to 79.3 degrees at 75 to 88 MHz. Phase 1: 48.6 to 54.2 degrees, below the 60 degrees of the row, which does not apply to it; it is left as a risk for the held output. Reset: the loop gain does not cross 0 dB between 100 kHz and 10 GHz, so no figure was printed; the cause was not looked into.
   * - R8
     - One gain number can't hold the model within 1 mV; the integrator leaks 0.5 Vod/A a cycle and integrates its offset.
     - risks model
     - The gain bench measures Vod at -1.2, -0.6, 0, 0.6 and 1.2 V and prints the gain between neighbours and the offset; the row is the lowest gain over -0.6 to 0.6 V.
     - gain at every corner. The model and its ramp bench are not built yet.
     - Inner gain 74.8 to 76.9 dB, edge gains 69.7 to 75.2 dB (slow_hot lowest), offset 0.02 to 0.04 uV without mismatch.
   * - R9
     - The wake figure ended at the end of a stretched phase, and the count had no room for CMFB convergence.
     - risks wake
     - The figure runs from PD's falling edge to READY and is given only if the first step after READY settles to 0.1% within 40 ns with the expected size; the reset holds the CMFB at its operating charge.
     - integrate and startup (both orders) at every corner; each prints ``wake_margin_ns``.
     - wake_ns 1125.3 to 1125.6 ns, a margin of 874 ns, in integrate and in startup.
   * - R10
     - CI time near the limit, and a global tight tolerance would double it.
     - risks CI landing
     - Stretched phases of 150 ns, tight tolerances only in the gain and settle decks, coarse time steps elsewhere, per-bench CPU budgets.
     - The CI log prints the wall time of every simulation run (one ngspice thread each) and of the whole run.
     - The CI run of commit 6fb3f39 took 632 s on 8 cores. The slowest runs were integrate (193 to 240 s a corner) and startup (174 to 204 s an order).
   * - S1
     - No run pairs high VDDA with low VDDD, the worst case for the level shifters; a shifter that just passes slow_cold can stick or delay an edge past the 2.5 ns gap while READY still rises.
     - risks function
     - The project's configuration ``crossings`` runs ``clkgen`` and the ``en`` and ``rst`` shifters at ss, -20 C, VDDA 3.6 V, VDDD 1.08 V and at ff, 85 C, VDDA 3.0 V, VDDD 1.32 V, with rows on the clock delay, both non-overlap gaps, the early-phase lead and the shifter delays.
     - ``signoff run signoff/crossings.toml`` in CI.
     - All seven rows met at both crossings: clock delay 1.02 to 1.53 ns (at most 2), gaps 0.62 to 1.46 ns (at least 0.5), lead of p1e 0.68 to 0.87 ns, ``en`` 3.4 to 3.7 ns and ``rst`` 0.8 to 1.2 ns (at most 10).
   * - S2
     - Power averaged over stretched cycles runs at about half the clock rate and reads about 0.2 mW low.
     - risks power
     - The integrate bench averages VDDA and VDDD power over ten whole normal 100 ns cycles after READY, with the full alternating steps and no stretched phase in the window.
     - integrate at tt (row) and at every corner (printed).
     - 1.994 mW at tt (VDDA 603 uA, VDDD 2.6 uA, the reference included), 2.25 mW at fast_hot.
