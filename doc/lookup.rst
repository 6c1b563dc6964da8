Device table lookup
===================

SECDA sizes devices from tables of kit operating points. ``char/sweep.tcl`` runs ngspice over a grid of L, VSB, VDS and VGS for ``sg13_hv_nmos`` and ``sg13_hv_pmos`` at 5 um width and writes one table per device, corner and temperature. The grid has 11 lengths (0.45 to 10 um), VSB in 0.3 V steps, VDS in 50 mV steps up to 0.3 V and 0.1 V steps above, and VGS in 50 mV steps. Every lookup between grid points is an interpolation, and this note describes how it is done and how well it agrees with ngspice.

Interpolation
-------------

The drain current changes exponentially with the gate and body bias below threshold, so linear interpolation of id overestimates it between grid points. With linear interpolation in all four axes the probe below found id up to 243 % above ngspice. We interpolate ln(id) instead, in cubic Hermite steps whose end slopes are the table's own derivatives: -gmb/id along VSB, gds/id along VDS and gm/id along VGS, taken in that order. Because the slopes are exact at the grid points, the step is accurate to fourth order in the grid spacing, which makes the coarse VSB axis good enough.

The other quantities are interpolated as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Quantity
     - Interpolation
   * - gm
     - gm/id, with a Hermite step along VSB whose slope d(gm/id)/dVSB equals d(-gmb/id)/dVGS and is taken as a difference along the fine VGS axis, and four-point Lagrange cubics along VDS and VGS
   * - gds
     - ln(gds/id), four-point Lagrange cubics, because gds/id falls by decades at the edge of saturation
   * - cgg, cgs, cgd, overlaps, vth, vdsat
     - four-point Lagrange cubics in VSB, VDS and VGS

Far below threshold the table's gds is leakage and no longer the slope of ln(id) (gds/id reaches 1e8 per volt at -40 C). The slopes of every ln(id) step are therefore held to the Fritsch-Carlson bounds, which keep the step monotonic and leave it untouched where the slopes are consistent. A grid point returns its stored row to rounding. A table with a zero or negative id or gds fails to load, because the lookup takes their logarithms.

L is not interpolated. A length between the axis values fails with an error that lists the axis, for example ``L = 1.2 um is not on the L axis (0.45, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 10 um)``. The lengths in the block specifications are all on the axis, and a new length is added with the ``--l`` option of ``char/sweep.tcl``. A bias outside the table is an error as before, never an extrapolation.

``vgs_for_density`` finds the two VGS rows around the wanted current and solves the same Hermite step between them, so a lookup at the VGS it returns gives back the current it was asked for. ``vgs_for_gmid`` finds the two rows around the wanted gm/ID on the falling side of the curve and bisects between them with the lookup itself.

Accuracy
--------

``tests/probe.test`` compares lookups with direct ngspice operating points of a 10 um device (two fingers of the table width), one instance per point in one deck per device and condition. The points are drawn with the seed 20261224: 60 per device at tt, 27 C and at ff, -40 C, with L on the axis values, VSB from 0 to 1 V, VDS from 0.2 to 2.5 V and VGS from VT - 0.1 to VT + 0.6 V, where VT is the threshold ngspice reports for that point. Ten more points per run have L between the axis values. The test asserts the goals on the points up to gm/ID 25, which are id and gm within 2 % at the 90th percentile and 5 % at most, and gds within 5 % at the 90th percentile. It prints the tables below in every ``make test`` run.

The figures come from ``tests/probe.test``, run on 2026-12-24 in this checkout. The before rows were run with the same test file on the lookup of commit 33a1475 (linear interpolation in all four axes), the after rows on this lookup. Both used the same tables and the same points. Each cell gives the median, 90th percentile and maximum of the error magnitude in %.

``sg13_hv_nmos`` at tt, 27 C:

.. list-table::
   :header-rows: 1
   :widths: 16 7 9 22 22 22

   * - Region
     - Points
     - Lookup
     - id
     - gm
     - gds
   * - all
     - 60
     - before
     - 1.55 / 24.68 / 128.33
     - 0.33 / 9.53 / 96.61
     - 0.98 / 19.57 / 114.32
   * - all
     - 60
     - after
     - 0.00 / 0.03 / 0.28
     - 0.02 / 0.22 / 1.02
     - 0.01 / 0.28 / 2.77
   * - gm/ID above 15
     - 9
     - before
     - 61.14 / 96.56 / 128.33
     - 42.02 / 72.87 / 96.61
     - 48.14 / 106.45 / 114.32
   * - gm/ID above 15
     - 9
     - after
     - 0.08 / 0.23 / 0.28
     - 0.23 / 0.60 / 1.02
     - 0.18 / 0.36 / 0.43
   * - gm/ID 8 to 15
     - 10
     - before
     - 5.78 / 7.05 / 10.77
     - 1.40 / 1.82 / 2.71
     - 2.60 / 9.52 / 11.49
   * - gm/ID 8 to 15
     - 10
     - after
     - 0.01 / 0.02 / 0.03
     - 0.06 / 0.10 / 0.14
     - 0.13 / 0.40 / 0.71
   * - gm/ID below 8
     - 41
     - before
     - 1.11 / 2.42 / 3.15
     - 0.20 / 0.56 / 0.79
     - 0.62 / 4.29 / 79.61
   * - gm/ID below 8
     - 41
     - after
     - 0.00 / 0.00 / 0.02
     - 0.01 / 0.03 / 0.25
     - 0.01 / 0.06 / 2.77
   * - VDS below 0.4 V
     - 6
     - before
     - 2.22 / 5.60 / 96.56
     - 0.50 / 1.41 / 72.87
     - 13.06 / 79.61 / 106.45
   * - VDS below 0.4 V
     - 6
     - after
     - 0.01 / 0.02 / 0.23
     - 0.07 / 0.23 / 0.25
     - 0.13 / 0.71 / 2.77

``sg13_hv_pmos`` at tt, 27 C:

.. list-table::
   :header-rows: 1
   :widths: 16 7 9 22 22 22

   * - Region
     - Points
     - Lookup
     - id
     - gm
     - gds
   * - all
     - 60
     - before
     - 4.13 / 40.97 / 143.69
     - 0.76 / 17.79 / 94.65
     - 5.17 / 48.94 / 260.99
   * - all
     - 60
     - after
     - 0.01 / 0.08 / 0.47
     - 0.04 / 0.68 / 1.33
     - 0.05 / 1.67 / 5.18
   * - gm/ID above 15
     - 15
     - before
     - 26.57 / 111.83 / 143.69
     - 16.84 / 65.74 / 94.65
     - 26.98 / 80.74 / 95.10
   * - gm/ID above 15
     - 15
     - after
     - 0.04 / 0.46 / 0.47
     - 0.43 / 1.02 / 1.33
     - 0.28 / 2.48 / 5.18
   * - gm/ID 8 to 15
     - 13
     - before
     - 12.04 / 26.24 / 29.22
     - 2.24 / 7.24 / 8.23
     - 7.17 / 22.70 / 25.20
   * - gm/ID 8 to 15
     - 13
     - after
     - 0.02 / 0.08 / 0.19
     - 0.08 / 0.61 / 0.75
     - 0.67 / 1.42 / 1.70
   * - gm/ID below 8
     - 32
     - before
     - 2.06 / 6.35 / 9.09
     - 0.24 / 0.88 / 1.15
     - 2.43 / 48.94 / 260.99
   * - gm/ID below 8
     - 32
     - after
     - 0.00 / 0.02 / 0.05
     - 0.02 / 0.07 / 0.13
     - 0.01 / 1.43 / 1.90
   * - VDS below 0.4 V
     - 7
     - before
     - 7.65 / 17.99 / 84.17
     - 1.15 / 5.80 / 43.97
     - 65.54 / 95.10 / 260.99
   * - VDS below 0.4 V
     - 7
     - after
     - 0.03 / 0.08 / 0.46
     - 0.03 / 0.38 / 1.02
     - 1.42 / 1.67 / 1.71

``sg13_hv_nmos`` at ff, -40 C:

.. list-table::
   :header-rows: 1
   :widths: 16 7 9 22 22 22

   * - Region
     - Points
     - Lookup
     - id
     - gm
     - gds
   * - all
     - 60
     - before
     - 2.27 / 42.71 / 207.34
     - 0.69 / 16.66 / 152.95
     - 1.78 / 38.76 / 171.19
   * - all
     - 60
     - after
     - 0.00 / 0.16 / 0.39
     - 0.03 / 0.28 / 1.14
     - 0.03 / 0.93 / 5.10
   * - gm/ID above 15
     - 13
     - before
     - 42.71 / 106.28 / 207.34
     - 16.66 / 74.07 / 152.95
     - 28.55 / 81.96 / 171.19
   * - gm/ID above 15
     - 13
     - after
     - 0.16 / 0.31 / 0.39
     - 0.14 / 1.00 / 1.14
     - 0.54 / 1.85 / 4.88
   * - gm/ID 8 to 15
     - 8
     - before
     - 4.98 / 7.17 / 10.28
     - 1.20 / 1.72 / 2.54
     - 1.56 / 4.00 / 6.51
   * - gm/ID 8 to 15
     - 8
     - after
     - 0.01 / 0.02 / 0.05
     - 0.15 / 0.28 / 0.30
     - 0.02 / 0.06 / 0.41
   * - gm/ID below 8
     - 39
     - before
     - 1.46 / 3.51 / 4.60
     - 0.42 / 1.20 / 1.93
     - 1.05 / 14.31 / 66.72
   * - gm/ID below 8
     - 39
     - after
     - 0.00 / 0.00 / 0.03
     - 0.02 / 0.08 / 0.32
     - 0.01 / 0.81 / 5.10
   * - VDS below 0.4 V
     - 8
     - before
     - 2.03 / 3.71 / 53.34
     - 0.76 / 1.93 / 20.22
     - 27.18 / 66.24 / 66.72
   * - VDS below 0.4 V
     - 8
     - after
     - 0.01 / 0.03 / 0.19
     - 0.14 / 0.32 / 1.00
     - 0.93 / 4.88 / 5.10

``sg13_hv_pmos`` at ff, -40 C:

.. list-table::
   :header-rows: 1
   :widths: 16 7 9 22 22 22

   * - Region
     - Points
     - Lookup
     - id
     - gm
     - gds
   * - all
     - 60
     - before
     - 2.95 / 25.20 / 243.50
     - 0.39 / 7.54 / 170.32
     - 3.33 / 27.94 / 144.82
   * - all
     - 60
     - after
     - 0.01 / 0.10 / 1.43
     - 0.04 / 0.44 / 1.64
     - 0.03 / 1.12 / 10.56
   * - gm/ID above 15
     - 13
     - before
     - 25.20 / 111.21 / 243.50
     - 7.54 / 49.35 / 170.32
     - 23.48 / 66.66 / 144.82
   * - gm/ID above 15
     - 13
     - after
     - 0.09 / 0.76 / 1.43
     - 0.39 / 1.45 / 1.64
     - 0.50 / 2.19 / 2.73
   * - gm/ID 8 to 15
     - 9
     - before
     - 5.03 / 11.73 / 15.49
     - 1.05 / 1.90 / 3.74
     - 3.13 / 10.54 / 11.30
   * - gm/ID 8 to 15
     - 9
     - after
     - 0.01 / 0.10 / 0.10
     - 0.08 / 0.21 / 0.73
     - 0.03 / 0.58 / 2.25
   * - gm/ID below 8
     - 38
     - before
     - 1.68 / 4.43 / 7.91
     - 0.28 / 0.88 / 1.96
     - 1.74 / 14.91 / 40.55
   * - gm/ID below 8
     - 38
     - after
     - 0.00 / 0.01 / 0.05
     - 0.03 / 0.13 / 0.44
     - 0.02 / 0.58 / 10.56
   * - VDS below 0.4 V
     - 4
     - before
     - 1.20 / 2.57 / 2.57
     - 0.77 / 1.96 / 1.96
     - 24.68 / 40.55 / 40.55
   * - VDS below 0.4 V
     - 4
     - after
     - 0.01 / 0.02 / 0.02
     - 0.06 / 0.44 / 0.44
     - 2.68 / 10.56 / 10.56

With the new lookup every goal holds in all four runs, and no probe test is a listed miss. Three single points are past 5 % in gds. Two of them sit near the edge of saturation, where ln(gds/id) still bends sharply between the VDS nodes, at -10.56 % (PMOS, ff, -40 C, L 8 um, VDS 0.359 V) and +5.10 % (NMOS, ff, -40 C, L 6 um, VDS 0.334 V). The third reads +5.18 % (PMOS, tt, L 10 um, VDS 2.247 V, gm/ID 19.3).

Before the change the lookups at L between the axis values were off by up to 139 % in id and 147 % in gds (NMOS, ff, -40 C). All 40 of them are now refused.

Table size and times
--------------------

The tables and ``char/sweep.tcl`` are unchanged. A table holds 132660 rows in about 26 MB, and the eight tt tables build in 16.5 s on four jobs. Loading one table takes about 2 s before and after the change, because the lookup adds only a check that id and gds are positive. In two paired runs (best of three loads each) it took 2.18 and 2.37 s before and 1.95 and 2.11 s after, which is within the spread of repeated loads on this shared machine. A lookup costs more, about 0.3 ms for an operating point and 0.4 ms for a VGS search, so ``secda size cmfb_amp`` takes 24 s where it took 21 s, of which about 13 s is the loading of six tables.

Prediction check of cmfb_amp
----------------------------

``make check-prediction`` compares SECDA's operating point of every device with ngspice on the schematic netlist. The sizes changed slightly with the new lookup (W_pair 33.6 to 35.2 um, W_load 26.7 to 27.3 um), because the gm/ID and current density that the sizing reads at each bias changed. The errors of the run before the change (commit 33a1475) and after it, both on 2026-12-24, are given below. M2 and M4 read the same as M1 and M3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Device
     - id before
     - id after
     - gm before
     - gm after
     - gds before
     - gds after
   * - M1
     - +0.0 %
     - +0.0 %
     - -4.8 %
     - +0.2 %
     - -5.8 %
     - -0.4 %
   * - M3
     - +0.0 %
     - +0.0 %
     - -0.6 %
     - -0.1 %
     - +0.6 %
     - -0.0 %
   * - M5
     - +0.0 %
     - +0.0 %
     - +0.0 %
     - +0.1 %
     - -1.5 %
     - -1.0 %
