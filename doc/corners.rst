Corner crossings
================

The specification's corners tie process, supply and temperature together
(slow at 3.0 V, fast at 3.6 V). Its ranges also allow the combinations in
between, and the capacitor and resistor corners can fall against the MOS
ones. Before the corners were taken as closed, each block's shortest
benches were run once at those crossings, outside CI, with the limits of
the specification's rows. ``make crossings`` runs them
(``signoff run signoff/sweeps/corners.toml``).

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - VDDA
     - Temperature
     - Passives (res, cap)
     - VDDD
   * - slow_cold_3v6
     - ss
     - 3.6 V
     - -20 C
     - wcs
     - 1.32 V
   * - fast_hot_3v0
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - 1.08 V
   * - fast_cold_3v6
     - ff
     - 3.6 V
     - -20 C
     - bcs
     - 1.32 V
   * - sf_cold_3v0, sf_hot_3v0
     - sf
     - 3.0 V
     - -20 C, 85 C
     - typical
     - 1.08 V
   * - fs_cold_3v0, fs_hot_3v0
     - fs
     - 3.0 V
     - -20 C, 85 C
     - typical
     - 1.08 V
   * - slow_hot_bcs
     - ss
     - 3.0 V
     - 85 C
     - bcs
     - 1.08 V
   * - fast_hot_wcs
     - ff
     - 3.6 V
     - 85 C
     - wcs
     - 1.32 V
   * - fast_cold_wcs
     - ff
     - 3.6 V
     - -20 C
     - wcs
     - 1.32 V

The benches are settle (the analog core, both step polarities; since run 4
also the steps to both ends of the output range), gain, stb
(both loops) and clocks (the clock generator and the ``en`` and ``rst``
level shifters). The slow and cold corner at 3.0 V is a corner of the
specification and runs in CI, and so does the settle bench at
fast_cold_wcs (signoff/crossings.toml).

Results
-------

Run 1, before the layout (the circuits of commit 6fb3f39 with the
crossing sweep added): the OTA and CMFB from their schematics with their
estimated wire loads, every other cell from its schematic (605 s on three
cores).

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_3v6
     - fast_hot_3v0
     - fast_cold_3v6
     - sf_cold_3v0
     - sf_hot_3v0
     - fs_cold_3v0
     - fs_hot_3v0
     - slow_hot_bcs
     - fast_hot_wcs
   * - settle, 0 to −0.6 V and back, ns (at most 40), schematic
     - 9.344
     - 11.931
     - 8.894
     - 12.317
     - 14.574
     - 12.187
     - 14.542
     - 14.077
     - 11.677
   * - gain, dB (at least 66), schematic
     - 77.11
     - 75.0
     - 77.05
     - 76.89
     - 74.97
     - 76.81
     - 74.98
     - 74.82
     - 75.35
   * - phase_margin, deg (at least 60), schematic
     - 76.86
     - 74.94
     - 73.88
     - 77.50
     - 76.49
     - 77.33
     - 76.89
     - 75.18
     - 76.06
   * - cm_phase_margin, deg (at least 60), schematic
     - 80.90
     - 82.55
     - 82.80
     - 81.04
     - 79.79
     - 82.17
     - 81.57
     - 78.24
     - 83.11

Run 2, on the circuits and layouts of commit dec6f67: the OTA and CMFB
extracted from their drawn layouts (Magic), every other cell from its
schematic (``make crossings``, 492 s on five cores).

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_3v6
     - fast_hot_3v0
     - fast_cold_3v6
     - sf_cold_3v0
     - sf_hot_3v0
     - fs_cold_3v0
     - fs_hot_3v0
     - slow_hot_bcs
     - fast_hot_wcs
   * - settle, 0 to −0.6 V and back, ns (at most 40), extracted
     - 10.277
     - 12.824
     - 9.664
     - 12.724
     - 15.685
     - 12.304
     - 15.273
     - 15.543
     - 10.511
   * - gain, dB (at least 66), extracted
     - 77.12
     - 75.0
     - 77.06
     - 76.89
     - 74.97
     - 76.81
     - 74.98
     - 74.83
     - 75.36
   * - phase_margin, deg (at least 60), extracted
     - 75.85
     - 73.46
     - 72.71
     - 76.32
     - 74.98
     - 76.25
     - 75.50
     - 73.07
     - 75.21
   * - cm_phase_margin, deg (at least 60), extracted
     - 80.72
     - 81.94
     - 82.25
     - 80.64
     - 79.53
     - 81.73
     - 81.18
     - 77.96
     - 82.81

The clock generator and the shifters are not drawn, so both runs gave the
same clock figures, from the schematics:

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_3v6
     - fast_hot_3v0
     - fast_cold_3v6
     - sf_cold_3v0
     - sf_hot_3v0
     - fs_cold_3v0
     - fs_hot_3v0
     - slow_hot_bcs
     - fast_hot_wcs
   * - clock_delay_p2, ns (at most 2)
     - 1.060
     - 1.237
     - 0.782
     - 1.299
     - 1.532
     - 1.195
     - 1.435
     - 1.767
     - 0.963
   * - clock_delay_p1, ns (at most 2)
     - 1.073
     - 1.233
     - 0.778
     - 1.297
     - 1.528
     - 1.189
     - 1.421
     - 1.773
     - 0.959
   * - non_overlap_12, ns (at least 0.5)
     - 1.316
     - 1.013
     - 1.577
     - 1.324
     - 0.922
     - 1.220
     - 0.798
     - 0.655
     - 1.264
   * - non_overlap_21, ns (at least 0.5)
     - 1.179
     - 0.952
     - 1.497
     - 1.228
     - 0.841
     - 1.103
     - 0.683
     - 0.521
     - 1.201
   * - early_lead, ns (at least 0.5)
     - 0.788
     - 1.063
     - 0.631
     - 0.842
     - 1.139
     - 0.888
     - 1.192
     - 1.293
     - 0.861
   * - shift_en, ns (at most 10)
     - 3.353
     - 3.469
     - 2.318
     - 3.115
     - 3.847
     - 3.528
     - 4.346
     - 4.879
     - 2.877
   * - shift_rst, ns (at most 10)
     - 0.850
     - 0.979
     - 0.616
     - 1.026
     - 1.229
     - 0.946
     - 1.156
     - 1.450
     - 0.761

Every row was met at every crossing in runs 1 and 2. The tightest case is the
phase-2 to phase-1 gap at slow_hot_bcs: slow MOS at 85 C with the small
capacitor corner, where the shifters' outputs are slowest against the
gating edge. That crossing was added to the supply-crossing configuration
(``signoff/crossings.toml``), so CI keeps it under a row. The stb deck's operating point converged only through ngspice's transient
fallback (gmin and source stepping failed) at sf_cold_3v0 in run 1 and at
fs_cold_3v0 in run 2; the margins it gave agree with the neighbouring
crossings.

Against run 1, the extracted cells added up to 1.5 ns to the settling time
(slow_hot_bcs, 14.08 to 15.54 ns; at fast_hot_wcs it fell by 1.2 ns) and
took up to 2.1 degrees from the differential phase margin (slow_hot_bcs,
75.2 to 73.1 degrees); the gain moved by 0.01 dB at most.

Run 3, on revision B of the OTA (commit 028de5b with its circuits and
layouts): the OTA and CMFB extracted from their drawn layouts, every other
cell from its schematic with its estimated wire loads, and the phase-2
delay chain of the clock generator widened (``make crossings``).

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_3v6
     - fast_hot_3v0
     - fast_cold_3v6
     - sf_cold_3v0
     - sf_hot_3v0
     - fs_cold_3v0
     - fs_hot_3v0
     - slow_hot_bcs
     - fast_hot_wcs
   * - settle, 0 to −0.6 V and back, ns (at most 40), extracted
     - 21.216
     - 20.134
     - 22.399
     - 20.566
     - 17.884
     - 20.317
     - 21.086
     - 17.849
     - 24.114
   * - gain, dB (at least 66), extracted
     - 74.13
     - 70.82
     - 74.67
     - 73.27
     - 70.53
     - 73.44
     - 70.57
     - 70.28
     - 73.58
   * - phase_margin, deg (at least 60), extracted
     - 80.28
     - 78.05
     - 78.22
     - 80.74
     - 78.96
     - 80.70
     - 79.58
     - 77.13
     - 79.36
   * - cm_phase_margin, deg (at least 60), extracted
     - 82.59
     - 83.03
     - 83.95
     - 82.60
     - 81.24
     - 83.54
     - 82.67
     - 79.67
     - 83.94
   * - clock delay p2, ns (at most 2)
     - 1.090
     - 1.270
     - 0.800
     - 1.345
     - 1.587
     - 1.226
     - 1.476
     - 1.825
     - 0.988
   * - clock delay p1, ns (at most 2)
     - 1.099
     - 1.261
     - 0.791
     - 1.338
     - 1.577
     - 1.214
     - 1.456
     - 1.825
     - 0.981
   * - gap p1 to p2, ns (at least 0.5)
     - 1.290
     - 0.993
     - 1.566
     - 1.304
     - 0.897
     - 1.195
     - 0.767
     - 0.625
     - 1.241
   * - gap p2 to p1, ns (at least 0.5)
     - 1.539
     - 1.387
     - 1.777
     - 1.571
     - 1.304
     - 1.469
     - 1.177
     - 1.067
     - 1.570
   * - lead of p1e, ns (at least 0.5)
     - 0.788
     - 1.063
     - 0.631
     - 0.841
     - 1.139
     - 0.888
     - 1.192
     - 1.292
     - 0.861
   * - shift_en, ns (at most 10)
     - 3.374
     - 3.493
     - 2.330
     - 3.153
     - 3.892
     - 3.552
     - 4.377
     - 4.925
     - 2.895
   * - shift_rst, ns (at most 10)
     - 0.908
     - 1.036
     - 0.648
     - 1.094
     - 1.315
     - 1.005
     - 1.232
     - 1.542
     - 0.812

Every row is met at every crossing on revision B as well. The settling time
rose to 17.8 to 24.1 ns (revision A 9.7 to 15.7 ns in run 2), the worst at
fast_hot_wcs, and the gain's lowest reading fell to 70.3 dB at slow_hot_bcs,
both the effects of revision B's lower input-pair transconductance and
shorter cascodes that the corners of the specification show too. The
phase-2 to phase-1 gap at slow_hot_bcs, the tightest case before, is
1.067 ns with the widened delay chain; the tightest gap is now the phase-1
to phase-2 one there, 0.625 ns.

Run 4, with the current limiters M29/M30 in the adaptive folding sources
and the crossing fast_cold_wcs added (``make crossings``, 907 s for the
spec stage on eight cores): the OTA and CMFB extracted from their drawn
layouts, every other cell from its schematic. The settle bench steps from
0 to −0.6 V and back, then from 0.6 to 1.2 V and from −0.6 to −1.2 V, and
its figure is the slowest of the four. Runs 1 to 3 had the first two steps
only and no fast_cold_wcs; on the circuits of run 3 that crossing fails
(design notes, the adaptive sources latched at fast, cold, 3.6 V, wcs).

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_3v6
     - fast_hot_3v0
     - fast_cold_3v6
     - sf_cold_3v0
     - sf_hot_3v0
     - fs_cold_3v0
     - fs_hot_3v0
     - slow_hot_bcs
     - fast_hot_wcs
     - fast_cold_wcs
   * - settle, four steps with the range ends, ns (at most 40), extracted
     - 19.546
     - 17.845
     - 17.895
     - 18.511
     - 14.428
     - 18.840
     - 18.173
     - 20.952
     - 22.030
     - 20.663
   * - gain, dB (at least 66), extracted
     - 74.13
     - 70.85
     - 74.67
     - 73.28
     - 70.56
     - 73.45
     - 70.60
     - 70.30
     - 73.58
     - 74.67
   * - phase_margin, deg (at least 60), extracted
     - 80.28
     - 78.04
     - 78.21
     - 80.73
     - 78.96
     - 80.70
     - 79.57
     - 77.13
     - 79.36
     - 80.37
   * - cm_phase_margin, deg (at least 60), extracted
     - 82.59
     - 83.04
     - 83.95
     - 82.60
     - 81.25
     - 83.54
     - 82.67
     - 79.67
     - 83.95
     - 84.42
   * - clock delay p2, ns (at most 2)
     - 1.090
     - 1.270
     - 0.800
     - 1.345
     - 1.587
     - 1.226
     - 1.476
     - 1.825
     - 0.988
     - 0.807
   * - clock delay p1, ns (at most 2)
     - 1.099
     - 1.261
     - 0.791
     - 1.338
     - 1.577
     - 1.214
     - 1.456
     - 1.825
     - 0.981
     - 0.801
   * - gap p1 to p2, ns (at least 0.5)
     - 1.290
     - 0.993
     - 1.566
     - 1.304
     - 0.897
     - 1.195
     - 0.767
     - 0.625
     - 1.241
     - 1.564
   * - gap p2 to p1, ns (at least 0.5)
     - 1.539
     - 1.387
     - 1.777
     - 1.571
     - 1.304
     - 1.469
     - 1.177
     - 1.067
     - 1.570
     - 1.777
   * - lead of p1e, ns (at least 0.5)
     - 0.788
     - 1.063
     - 0.631
     - 0.841
     - 1.139
     - 0.888
     - 1.192
     - 1.292
     - 0.861
     - 0.631
   * - shift_en, ns (at most 10)
     - 3.374
     - 3.493
     - 2.330
     - 3.153
     - 3.892
     - 3.552
     - 4.377
     - 4.925
     - 2.895
     - 2.332
   * - shift_rst, ns (at most 10)
     - 0.908
     - 1.036
     - 0.648
     - 1.094
     - 1.315
     - 1.005
     - 1.232
     - 1.542
     - 0.812
     - 0.655

Every row is met at every crossing. The settling time is 14.4 to 22.0 ns,
the slowest at fast_hot_wcs and fast_cold_wcs, where the coupling
capacitors are largest; gain, phase margins and clocks are those of run 3
within 0.03 dB, 0.01 degrees and 1 ps, since the limiters act only
during large steps.

Mismatch at fast_cold_3v6, six fixed-seed samples of the settle bench with
its range-end steps (``signoff sim signoff/sweeps/corners.toml settle
--corner fast_cold_3v6 --samples 6``, the same circuits and layouts):
every step of every sample settled, the slowest in 17.2 to 18.7 ns
(17.9 ns without mismatch), with the slowest single-ended slope 106.9 to
130.4 V/us and the offset 0.53 to 2.53 mV.
