Compensation probe
==================

The probe asks which way the signed-off pad buffer should be resized so that THD, the 5 kOhm rows and the phase margins hold together. It takes the sign-off decks of the schematic, changes the drawn size of one part of the design (or a few parts together), runs the decks again and reads the same figures. The design is never changed, only copies of its netlist. The runs feed the sizing search of the third THD attempt, which must carry the direction found here, and SECDA's THD and loop models, which must reproduce what the runs show.

The design as signed off
------------------------

The probe starts from the schematic of the sign-off run with the fast common-mode path. These are the parts that the variants resize.

.. list-table::
   :header-rows: 1

   * - Part
     - Elements
     - Drawn size
   * - Miller capacitors Cc
     - XCC1, XCC2
     - cap_cmim 34.75 x 34.75 um, 1.838 pF
   * - feedforward capacitors Cff
     - XCF1, XCF2
     - cap_cmim 32.05 x 32.05 um, 1.565 pF
   * - zero resistors Rz
     - XRZ1, XRZ2
     - rppd 1 x 9.81 um, 2.61 kOhm
   * - wide pair devices
     - XM1, XM3 of gm_cell
     - 100.8 / 10 um, 36 fingers
   * - narrow pair devices
     - XM2, XM4 of gm_cell
     - 11.2 / 10 um, 4 fingers
   * - tails
     - XM5, XM6 of gm_cell
     - 1200 / 3 um, 100 uA each from the mirror XMB1 (240 / 3 um)
   * - output stage
     - XMD1, XMD2, XMK1, XMK2, XMF1, XMF2
     - drivers 210.7 / 0.45 um, sinks 210 / 4 um and 255 / 2 um

The capacitances and resistances above are worked out from the drawn sizes with the constants of the ``cap_cmim`` and ``rppd`` sections of ``padbuf.spec``, as the probe does for every variant.

How the runs were made
----------------------

The decks come from ``signoff sim signoff/padbuf.toml thd loop ac ac_rs thd_rs cmloop fastloop --corner C --schematic --samples 0 -j 2`` at tt, ss_cold, ss_hot, ff_cold and ff_hot, and from the same command without ``cmloop fastloop`` at sf and fs, run on 2026-12-25 at commit 53fa2a5 after ``make``. The run folders of each corner were copied to ``build/study/padbuf_probe/decks`` with the ``.spiceinit`` of the run. Every variant was then run with

::

   tclsh blocks/padbuf/compensation_probe.tcl -jobs 2 CORNER BENCH [VARIANT ...]

on 2026-12-25 between 02:30 and 04:20 UTC, pinned to two cores, with one thread in every ngspice run and two runs at a time. The deck of variant V at corner C for bench B is ``build/study/padbuf_probe/runs/B/C/V/run.sp``, which is the sign-off deck with the variant's element lines changed in ``cells.spice`` and in the deck's own copies of the subcircuits. A thd deck also prints each harmonic, the output and first-stage common-mode ripple, the loop error, the error amplifier's output and the mean supply current. ``tclsh blocks/padbuf/compensation_probe.tcl list`` prints every variant's edits, and ``report`` writes the tables included at the end.

We checked the probe in three ways. The ``built`` variant, the deck with no edit, gives exactly the figures that ``signoff sim`` printed at every corner run (for example THD -47.50 dB at ff_cold, a phase margin of 60.77 deg at ff_hot, and -0.568 dB and 8.16 MHz through 5 kOhm at ss_cold). In every thd run the harmonics that the probe echoes add up to the bench's own ``thd_db`` within 0.01 dB, or the run fails. The thd bench's mean supply current at ff_cold, 1.312 mA, agrees with the 1.310 mA of the sign-off run's op bench. ``tests/compensation_probe.test`` holds the drawn Cc and Rz against a hand calculation and checks that a missing deck or a garbled log fails.

As built the buffer misses the THD row at every corner and both 5 kOhm rows. The differential loop's margin is least at ff_hot.

.. list-table:: built, from the probe's own runs of the sign-off decks
   :header-rows: 1

   * - Corner
     - THD (dB)
     - Phase margin (deg)
     - Crossover (MHz)
   * - tt
     - -51.20
     - 66.3
     - 14.9
   * - ss_cold
     - -50.31
     - 71.4
     - 15.8
   * - ss_hot
     - -48.30
     - 70.3
     - 10.7
   * - ff_cold
     - -47.50
     - 61.1
     - 19.2
   * - ff_hot
     - -
     - 60.8
     - 13.3

Through 5 kOhm at ss_cold the gain at 3 MHz is -0.568 dB, the bandwidth 8.16 MHz and THD -49.53 dB.

Compensation alone
------------------

The first group scales Cc and Cff together and draws Rz over the same factor, so that the zero 1 / (2 pi Rz Cc) stays where it is and the loop crosses over higher. The figures are from the probe's runs. THD is in dB, and the error is the peak of vin - vout over the 1 V peak input at ff_cold.

.. list-table::
   :header-rows: 1

   * - Variant
     - THD ff_cold
     - THD ss_hot
     - Error ff_cold (%)
     - Margin, crossover at ff_cold
     - 5 kOhm gain, bandwidth
     - 5 kOhm THD
   * - built
     - -47.50
     - -48.30
     - 3.44
     - 61.1 deg, 19.2 MHz
     - -0.568 dB, 8.2 MHz
     - -49.53
   * - comp_0.8
     - -48.05
     - -49.16
     - 2.92
     - 51.2 deg, 24.5 MHz
     - -0.459 dB, 9.2 MHz
     - -48.94
   * - comp_0.65
     - -48.59
     - -50.09
     - 2.54
     - 39.9 deg, 30.2 MHz
     - -0.382 dB, 10.3 MHz
     - -48.44
   * - comp_0.5
     - -49.28
     - -51.35
     - 2.17
     - 25.0 deg, 37.5 MHz
     - -0.310 dB, 11.6 MHz
     - -47.89
   * - comp_0.35
     - -50.16
     - -53.06
     - 1.80
     - 7.6 deg, 46.4 MHz
     - -0.244 dB, 13.5 MHz
     - -47.28

Halving Cc and Cff doubles the crossover and lowers the error by 4 dB, but THD improves by only 1.8 dB at ff_cold, and the margin falls from 61 to 25 deg. The common-mode ripple of the outputs (41.9 mV peak to peak at ff_cold) and of xp and xn (15.6 mV) does not move with the compensation at all. So most of the distortion is not the loop error, which agrees with the third THD attempt in *Transconductor study*. Through 5 kOhm the gain and bandwidth improve only a little, because the pairs' gates load each lead as much as Cff does, and THD through 5 kOhm gets worse as Cff shrinks.

The resistor and Cff on their own do no better. With Cc scaled by 0.8, Rz drawn at 0.7 times the value that keeps the zero gives -47.14 dB and 50.4 deg at ff_cold, and at 1.4 times it gives -49.16 dB and 44.8 deg. Cff drawn equal to Cc halves the error (2.06 %) and gains 0.8 dB. A 20 % wider output stage (``out_1.2``) gains 1.1 dB and 3.7 deg of margin at ff_cold for 0.16 mA more supply current, and a 20 % narrower one loses 1.6 dB.

Raising the crossover is therefore not the lever on this design by itself. The margin it costs is set by the pairs and not by the output pole, as the pairs group below shows.

The pairs' overdrive
--------------------

The second group changes the current and the W/L of the pair devices. ``tail_R`` draws the tails' mirror MB1 (and MB3 with it) narrower by R, so every tail carries R times its current with its own size kept. ``_gm_kept`` also draws all four pair devices narrower by R, so that the cell's gm stays and the overdrive rises by about R. ``pairs_width_F`` draws the pair devices F times as wide at the same current.

.. list-table::
   :header-rows: 1

   * - Variant
     - THD ff_cold
     - THD ss_cold
     - THD ss_hot
     - THD tt
     - Output CM at ff_cold (mV)
     - Supply at ff_cold (mA)
   * - built
     - -47.50
     - -50.31
     - -48.30
     - -51.20
     - 41.9
     - 1.312
   * - tail_1.25
     - -52.88
     - -54.53
     - -50.16
     - -53.42
     - 32.4
     - 1.409
   * - tail_1.25_gm_kept
     - -56.91
     - -56.86
     - -56.32
     - -54.17
     - 26.5
     - 1.407
   * - tail_1.5_gm_kept
     - -60.62
     - -61.34
     - -42.36
     - -57.89
     - 20.2
     - 1.500
   * - tail_0.8_gm_kept
     - -36.95
     - -40.39
     - -45.58
     - -43.11
     - 73.1
     - 1.236
   * - pairs_width_0.5
     - -58.72
     - -58.14
     - -49.04
     - -54.86
     - 20.9
     - 1.306
   * - tail_1.25_gm_kept_by_length
     - -52.34
     - -52.35
     - -52.09
     - -50.38
     - 35.8
     - 1.407

More overdrive is the strongest lever at the cold corners. With the tails at 1.5 times their current and gm kept, THD improves by 13 dB at ff_cold and 11 dB at ss_cold while the error stays near 3.2 %, and the common-mode ripple of the outputs and of xp and xn halves (20.2 and 7.2 mV). Less overdrive does the opposite (-36.95 dB at ff_cold with the tails at 0.8 times). This fits the mechanism of the third attempt. Each pair's common source swings less at the signal peaks as the overdrive grows against the 1 V peak, and so the cells' common-mode current at 2f falls. Keeping gm through longer pairs instead of narrower ones (``_by_length``) gains much less, because the longer pairs carry more capacitance.

ss_hot bounds the overdrive. With the tails at 1.5 times and gm kept, THD at ss_hot falls to -42.36 dB. We took the causes away one at a time on copies of that ss_hot deck, with the least and greatest level of the input cell's common source measured over the last 7 cycles:

- As run, the common source falls to 70 mV at the signal peak (210 mV in the built design), so the tails leave saturation.
- With both tails replaced by ideal 150 uA sources, THD is -49.09 dB and the common source falls to -27 mV. At the peak the narrow device must carry nearly all of the tail current with its gate at 2.15 V, and at ss_hot its VGS for that current is larger than the gate level allows.
- Wider tails (twice or three times, mirror alike) and shorter tails (0.67 times) leave ss_hot at -41.9 to -43.4 dB, since they cannot restore a VDS that the narrow device takes away.

With the tails at 1.25 times, the common source stays above 113 mV at ss_hot and ideal tails there make THD worse (-55.05 against -57.98 dB), so the tails are not the limit at that step. The cold corners want more overdrive than ss_hot allows, which is the case for a tail current that holds the overdrive over the corners, as the first THD attempt proposed.

The pairs' area
---------------

The third group draws the pair devices smaller or larger with W/L kept (``pairs_area_F`` scales W and L by the square root of F), so gm and the overdrive stay and only the pairs' capacitance changes.

.. list-table::
   :header-rows: 1

   * - Variant
     - THD ff_cold
     - THD ss_hot
     - THD tt
     - Least margin
     - 5 kOhm gain, bandwidth
     - 5 kOhm THD
   * - pairs_area_2
     - -40.98
     - -40.31
     - -42.52
     - 37.4 deg (ff_cold)
     - -1.112 dB, 5.6 MHz
     - -45.97
   * - built
     - -47.50
     - -48.30
     - -51.20
     - 60.8 deg (ff_hot)
     - -0.568 dB, 8.2 MHz
     - -49.53
   * - pairs_area_0.5
     - -51.95
     - -52.89
     - -57.35
     - 72.5 deg (ff_hot)
     - -0.375 dB, 10.4 MHz
     - -52.80
   * - pairs_area_0.25
     - -53.85
     - -54.90
     - -60.37
     - 78.4 deg (ff_hot)
     - -0.302 dB, 11.9 MHz
     - -55.78
   * - pairs_area_0.16
     - -54.71
     - -55.66
     - -61.67
     - 80.7 deg (ff_hot)
     - -0.280 dB, 12.6 MHz
     - -57.81

Smaller pairs help every row. THD improves by 6 to 9 dB at a quarter of the area, and the ripple of the outputs' common mode falls from 41.9 to 23.9 mV at ff_cold, which fits the pairs' source and gate capacitance carrying the common-mode current and the feedback cell's gate current. The margin rises from 61 to 81 deg at ff_cold at the same crossover (19.0 against 19.2 MHz), so the pairs and not the output stage decide how high the loop can cross over. Smaller pairs match worse, which the static THD and gain rows at 3 sigma must weigh, and this probe does not sample mismatch.

We looked for the part of the pairs that costs the margin on copies of the ff_cold loop deck of ``pairs_area_0.25`` (81.0 deg, 19.0 MHz), adding back one capacitance at a time as a plain capacitor. 1.2 pF from each output to ground, about the feedback cell's lost gate capacitance, gives 77.4 deg. 0.7 pF from each common source to ground gives 87.0 deg at 22.2 MHz, 0.35 pF from each gate to each common source gives 84.9 deg, and 0.2 pF on each of xp and xn gives 77.4 deg. None of them takes back the 20 deg, so the margin is lost inside the cell's own transfer (its gates, common source and drains together), and these runs do not locate it further.

The wide devices carry it. Drawing only the wide devices at a quarter of their area (``wide_area_0.25``) gives -55.04 dB at ff_cold and 79.9 deg, about what the whole pairs at a quarter give, while the narrow devices alone at a quarter (``narrow_area_0.25``) make THD 1.1 dB worse and move the margin by 3.6 deg. Through 5 kOhm, though, both one-sided variants are worse than the built design (-45.42 and -42.62 dB against -49.53 dB at ss_cold), while both together gain 6.3 dB. This fits a partial cancellation between the nonlinear gate charge of the wide device of one pair and the narrow device of the other, which share a lead and turn on at opposite peaks, and it holds only while their areas stand in the ratio of their widths. The search should therefore keep one length for both.

Parts that do little
--------------------

The first-stage loads 20 % narrower or wider move THD by 0.6 dB or less, the steered loads at half their width by 0.6 dB, and the tails drawn at half or twice their area (current kept) by 0.8 dB at most. None of them moves the margin by more than 1.3 deg. They are not levers for these rows.

The three together
------------------

The combined variants take the pairs at a sixth of their area, the tails at 1.15 to 1.25 times their current with gm kept, and Cc and Cff at 0.4 to 0.5 times with Rz over the scale. ``narrow_R`` draws the narrow devices R times as wide on top, which lowers the width ratio of the pairs from 9 to 9 / R. ``out_1.1`` draws the output stage 10 % wider. All of them were run for THD and the margin at all seven corners (the generated table at the end gives every figure). The first three were also run through 5 kOhm at every corner, and most of the others at ss_cold and ff_hot (gain and bandwidth) and at ss_cold, ss_hot and ff_cold (THD), which were the worst corners of the first three. A dash marks a figure that was not run. THD is in dB, and the 5 kOhm figures are the worst of the corners run.

.. list-table::
   :header-rows: 1

   * - Variant
     - THD tt
     - THD ss_cold
     - THD ss_hot
     - THD ff_cold
     - THD ff_hot
     - THD sf, fs
     - Least margin (deg)
     - 5 kOhm gain, bandwidth
     - 5 kOhm THD
   * - tail_1.25_gm_kept_pairs_area_0.16_comp_0.5
     - -62.29
     - -66.98
     - -57.68
     - -67.49
     - -57.86
     - -62.13, -62.64
     - 64.1 (ff_cold)
     - -0.093 dB, 34.3 MHz
     - -58.29 (ss_hot)
   * - tail_1.25_gm_kept_narrow_1.1_pairs_area_0.16_comp_0.5
     - -59.83
     - -62.13
     - -59.36
     - -61.98
     - -56.40
     - -59.73, -60.06
     - 60.3 (ss_cold)
     - -0.091 dB, 33.4 MHz
     - -61.03 (ss_hot)
   * - tail_1.25_gm_kept_narrow_1.1_pairs_area_0.16_comp_0.4
     - -60.83
     - -63.03
     - -60.07
     - -62.62
     - -57.40
     - -60.75, -61.05
     - 51.2 (ss_cold)
     - -0.064 dB, 63.0 MHz
     - -61.16 (ff_cold)
   * - pairs_area_0.16_comp_0.4
     - -63.45
     - -60.37
     - -58.57
     - -56.33
     - -60.23
     - -63.47, -63.33
     - 54.2 (ss_cold)
     - -0.069 dB, 57.9 MHz
     - -52.62 (ff_cold)
   * - tail_1.15_gm_kept_pairs_area_0.16_comp_0.4
     - -63.86
     - -66.62
     - -59.31
     - -64.54
     - -59.03
     - -63.54, -64.25
     - 54.6 (ss_cold)
     - -0.067 dB, 59.2 MHz
     - -60.01 (ff_cold)
   * - tail_1.2_gm_kept_pairs_area_0.16_comp_0.4
     - -63.49
     - -67.32
     - -60.09
     - -66.43
     - -58.79
     - -63.22, -63.87
     - 54.7 (ss_cold)
     - -0.066 dB, 59.5 MHz
     - -62.16 (ss_hot)
   * - tail_1.2_gm_kept_pairs_area_0.16_comp_0.45
     - -63.02
     - -67.03
     - -59.80
     - -66.28
     - -58.30
     - -62.74, -63.42
     - 59.5 (ss_cold)
     - -0.080 dB, 50.9 MHz
     - -62.05 (ss_hot)
   * - tail_1.2_gm_kept_narrow_0.95_pairs_area_0.16_comp_0.4
     - -64.72
     - -69.15
     - -59.27
     - -68.77
     - -59.59
     - -64.34, -65.19
     - 56.6 (ss_cold)
     - -
     - -
   * - tail_1.2_gm_kept_pairs_area_0.16_comp_0.4_out_1.1
     - -63.56
     - -67.32
     - -60.31
     - -66.45
     - -58.91
     - -63.28, -63.95
     - 54.1 (ss_cold)
     - -
     - -
   * - tail_1.2_gm_kept_narrow_0.975_pairs_area_0.16_comp_0.4_out_1.1
     - -64.20
     - -68.39
     - -60.09
     - -67.73
     - -59.30
     - -63.87, -64.64
     - 55.0 (ss_cold)
     - -0.071 dB, 62.0 MHz
     - -61.70 (ss_hot)
   * - tail_1.2_gm_kept_narrow_0.95_pairs_area_0.16_comp_0.4_out_1.1
     - -64.77
     - -68.94
     - -59.50
     - -68.62
     - -59.71
     - -64.37, -65.25
     - 56.0 (ss_cold)
     - -0.071 dB, 61.1 MHz
     - -60.82 (ss_hot)

Among the first seven the best is ``tail_1.2_gm_kept_pairs_area_0.16_comp_0.4``. It meets -60 dB at six corners, with 0.09 dB to spare at ss_hot, and reads -58.79 dB at ff_hot. It meets both 5 kOhm rows where they were run (-0.066 dB at ss_cold, 59.5 MHz at ff_hot) and THD through 5 kOhm by 2.2 dB. Its mean supply current at ff_cold is 1.388 mA. The gain at 3 MHz from an ideal source stays within +0.030 dB at ss_cold and ff_hot, with 4.0 dB of peaking at ss_cold. Its differential margin is 54.7 deg at ss_cold and 55.6 deg at ff_cold, under the stretch row's 60 deg, while THD at ff_hot is binding. The common-mode loops were run on the tail step of 1.25 and not on this one. There they kept at least 102.6 deg (common-mode loop) and 87.6 deg (fast path) at every corner run with Cc at 0.4, against 96.2 and 101.1 deg as built, so the fast path lost up to 14 deg to the smaller Cc and both stay far above their 45 deg rows.

Each step trades one corner against another:

- The tail step sets ff_cold against ff_hot. At a width ratio of 9 with Cc at 0.4, the steps 1.0, 1.15 and 1.2 give -56.33, -64.54 and -66.43 dB at ff_cold and -60.23, -59.03 and -58.79 dB at ff_hot. At ss_hot 1.2 is best (-60.09 dB), while 1.25 and 1.4 with Cc at 0.5 give -57.68 and -45.70 dB.
- Cc and Cff at 0.45 instead of 0.4 keep 59.5 deg at the least corner, and ss_hot falls to -59.80 dB. At ss_hot the fifth harmonic (-60.9 dB with Cc at 0.4) exceeds the third (-68.2 dB), the loop error is the largest of the corners (2.9 %), and THD follows the crossover, which the margin caps.
- The width ratio moves with the tail step. At the tail step of 1.25, narrow devices 1.1 times as wide help ss_hot by 1.7 dB and cost 5 dB at the cold corners. At 1.2 and 1.15 the ratio of 9 is better at every corner than narrow devices 1.05 times as wide.
- A width ratio of 9.5 (narrow devices 0.95 times as wide) helps ff_hot by 0.8 dB and costs ss_hot 0.8 dB at the tail step of 1.2, so the two hot corners pull the ratio apart. A 10 % wider output stage gains 0.1 to 0.2 dB at both hot corners for 0.08 mA (1.470 mA at ff_cold against the 1.5 mA row).

No variant run here meets THD at all seven corners. The closest, ``tail_1.2_gm_kept_narrow_0.95_pairs_area_0.16_comp_0.4_out_1.1``, reads -59.50 dB at ss_hot and -59.71 dB at ff_hot and better than -64 dB elsewhere. Both hot corners want a smaller overdrive than the cold corners, and they want opposite width ratios, so one fixed tail current and one ratio fall about 0.5 dB short.

What the sizing search should carry
-----------------------------------

We take these ranges from the runs above.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Runs that bound it
   * - Cc and Cff
     - 0.4 to 0.45 times today's, 0.74 to 0.83 pF and 0.63 to 0.70 pF, scaled together
     - 0.45 keeps about 60 deg, 0.4 is needed for ss_hot, 0.35 leaves 49 deg with the smallest pairs
   * - Rz
     - today's over the same scale, 5.8 to 6.5 kOhm
     - 0.7 or 1.4 times that value costs margin or THD
   * - pair area
     - 0.16 times today's with W/L kept, one L for the wide and narrow devices (L 4 um)
     - 0.1 gains nothing more, and one-sided shrinking spoils THD through 5 kOhm
   * - tail current
     - 1.15 to 1.2 times (115 to 120 uA) with the pairs' W/L over the same factor to keep gm, or a current that falls from the cold to the hot corners
     - 1.0 loses ff_cold, 1.25 loses ss_hot and ff_hot, 1.4 collapses ss_hot
   * - width ratio
     - 9 to 9.5 (narrow devices 1.0 to 0.95 times as wide)
     - ff_hot against ss_hot at the tail step of 1.2
   * - output stage
     - as today or 10 % wider
     - 0.1 to 0.2 dB at the hot corners for 0.08 mA, 1.470 mA at ff_cold
   * - tails' drawn size, loads
     - as today
     - none of them helped

For ``tail_1.2_gm_kept_pairs_area_0.16_comp_0.4`` the pair devices are 33.6 / 4 um (12 fingers) and 3.73 / 4 um (2 fingers), MB1 and MB3 are 200 / 3 um, Cc is 0.735 pF, Cff 0.626 pF and Rz 6.51 kOhm. These are probe edits of the built netlist and not sizes for the design, which only the sizing search may set.

What the model must reproduce
-----------------------------

SECDA's THD and loop models should reproduce these runs before the search relies on them.

1. THD against overdrive at fixed gm. The tails at 1.25 and 1.5 times with gm kept move THD at ff_cold from -47.50 to -56.91 and -60.62 dB with the loop error nearly unchanged (3.44, 3.30 and 3.19 %), while the output common-mode ripple falls from 41.9 to 20.2 mV. The common-mode term of the third attempt (the pairs' source swing times their source-side capacitance) must carry this.
2. THD against the pairs' area at fixed gm and overdrive. A quarter of the area gains 6 to 9 dB at every corner, and the wide devices carry the effect.
3. THD against Cc and Cff. Halving both gains only 1.8 dB at ff_cold while the error falls 4 dB. A model in which the error term dominates will send the search towards small Cc for nothing.
4. The collapse at the hot corners. At ss_hot with the tails at 1.5 times and gm kept the common source falls to 70 mV and THD to -42.36 dB. The model must reject such a candidate at ss_hot and ff_hot from the narrow device's VGS at the full tail current against the gate's peak of 2.15 V, and not only from the tail's VDSAT, because ideal tails do not rescue it.
5. The margin against the pairs' area. A quarter of the area raises the margin at ff_cold from 61.1 to 80.9 deg at the same crossover, from the wide devices. Plain capacitors for the pairs at the outputs, the common sources or the drains do not reproduce it, so the loop model needs the cell's own transfer up to a few times the crossover.
6. The input pole through 5 kOhm. The built design's bandwidth of 8.16 MHz at ss_cold corresponds to 3.9 pF a lead, while Cff and the pairs' gates of the sizing record (1.56 and 1.56 pF) give 3.1 pF and 10.2 MHz. The model reads the pole about 25 % high, so it must add what is missing before it can place the -0.1 dB point.

What stays open
---------------

- No variant met THD at all seven corners. The closest falls 0.50 dB short at ss_hot and 0.29 dB at ff_hot, and the only one that met ff_hot (``pairs_area_0.16_comp_0.4``, -60.23 dB) fails ff_cold and ss_hot. A tail current that holds the pairs' overdrive over the corners, as the first THD attempt proposed, is the lever these runs point to, and it was not tried because the probe only resizes.
- No variant met 60 deg at every corner together with THD at ss_hot.
- Mismatch was not sampled. Pairs at a sixth of their area will match worse, and the static THD and gain rows at 3 sigma must be run (``make mc``) on any candidate before the search takes this direction.
- Noise, start-up, offset, the line and load steps and the 175 C rows were not run on the variants.
- Where the pairs' capacitance costs the margin inside the cell is not located.
- All runs are on the schematic. The extracted layout will add capacitance at the nodes that these runs show to be sensitive.

Runs outside the probe script
-----------------------------

Eleven runs were made by hand on copies of the probe's run folders, with ``cells.spice`` or ``run.sp`` edited as listed and run with ``ngspice -b run.sp`` on 2026-12-25. Every thd copy also measured the least and greatest level of both cells' common source and of xp over the last 7 cycles. They are the runs quoted above for the collapse at ss_hot and for the margin.

.. list-table::
   :header-rows: 1

   * - Copy of
     - Edit
     - Result
   * - thd, ss_hot, built and tail_1.5_gm_kept
     - none
     - common source down to 210 and 70 mV, THD -48.30 and -42.36 dB
   * - thd, ss_hot, tail_1.5_gm_kept
     - XM5 and XM6 replaced by 150 uA current sources
     - -49.09 dB, common source down to -27 mV
   * - thd, ss_hot, tail_1.25_gm_kept_pairs_area_0.25_comp_0.5
     - none, and XM5 and XM6 replaced by 125 uA sources
     - -57.98 and -55.05 dB, common source down to 113 and 86 mV
   * - thd, ss_hot, built
     - XM5 and XM6 replaced by 100 uA sources
     - -48.42 dB, common source down to 207 mV
   * - loop, ff_cold, pairs_area_0.25
     - 0.6 or 1.2 pF from each output to ground
     - 79.1 and 77.4 deg
   * - loop, ff_cold, pairs_area_0.25
     - 0.7 pF from each common source to ground, 0.35 pF from each gate to each common source, or 0.2 pF on each of xp and xn
     - 87.0, 84.9 and 77.4 deg

.. include:: compensation_probe_runs.rst
