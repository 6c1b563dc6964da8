Transconductor study
====================

The pad buffer compares its input with its output in two transconductors, the input cell and the feedback cell. Each cell holds two unbalanced NMOS pairs with crossed outputs and one NMOS tail for each pair. The loop forces the two cells' output currents to be equal, so the buffer's linearity, gain accuracy, noise and headroom are decided here. This study sizes the cell with SECDA's pair solver and asks how close the topology gets to the specification's THD (-60 dB), 3 MHz gain (within 0.1 dB) and noise (300 uVrms) rows at every locked corner, with the mismatch between the cells at 3 sigma. It is the first of the recorded attempts for the THD row, and the second attempt, the cell measured in the buffer, follows the results.

How the solver works
--------------------

For each differential input on a 10 mV grid over +-1.2 V, the solver finds the common source node of one pair from the tables, with each device's current looked up at its own VGS, VDS and VSB and the tail's current at the node voltage. The other pair is the mirror image, so the cell's current is I(vd) = IA(vd) - IA(-vd). At every grid point the pair is linearised, which gives the cell's gm and the change of its current for a small threshold or beta error of each device and a small error of each tail current.

The figures follow from these curves.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is found
   * - loop error D
     - harmonics 2 to 9 of cos(wt) gm0 / gm(A sin(wt)) over its fundamental, A = 1 V (2 Vpp differential)
   * - THD, plain Miller
     - D / T, with the loop gain T = gm0 / (2 pi Cc f) at f = 3 MHz
   * - THD, feedforward
     - D r / T, where r is the part of the Miller current that the cells still carry with the feedforward capacitors
   * - static THD and gain error
     - the two-cell loop gives vout - vin = (dI_in - dI_fb) / gm; 400 draws (seed 20261224) of every threshold, beta and tail error of both cells give the mean plus 3 sigma of the linear THD and the mean magnitude plus 3 sigma of the gain error
   * - THD total
     - the root sum of squares of the feedforward THD and the static THD at 3 sigma
   * - noise
     - each device's drain noise current over 10 kHz to 10 MHz from the noise tables, and each degeneration resistor's 4kTR, referred to the input through the same sensitivities, for both cells
   * - headroom
     - the tail's VDS less its VDSAT and 50 mV, least over the signal range; a candidate below zero at any corner is rejected

The design inputs are the same for every candidate: input common mode 1.65 V, drains at VDD - 0.9 V, Cc = 0.52 pF, r = 0.25, and the Pelgrom constants of the error amplifier's specification (7 mV um for the threshold, 0.5 % um for beta). Cc and r are the plan's budget values for the buffer, not results of this project. The buffer's own design procedure will set them, and the dynamic THD scales with both.

Checks of the solver
--------------------

``tests/solver.test`` and ``tests/pair.test`` run in ``make test``. On an ideal square-law table the solver's equiripple ratio is 9.46 and the two tails carry 1.049 gm0 Vdmax, against 9.4537 and 1.05133 in the thesis on the differential pad buffer (chapter 3), where Vdmax is the edge of the equiripple band. The loop error of gm0 (1 - c v^2) has the closed-form D = c A^2 / 4, and a tail current error reaches the output with the weight (k - 1) / (k + 1). Against ngspice decks of the same cell (one cell swept, and two cells closed by an ideal loop in the deck), the tests hold gm0 within 5 %, the gm ripple within 3 points, the static THD with one narrow device's threshold 3.5 mV off or one tail 1 % high within 3 dB with the sign of the gain error, the tail node within 10 mV and the noise of one cell within 15 %. The noise tables read an 80-finger tail about 19 % low in noise power, because the kit's model gives many fingers more noise than the width alone, so the noise figures below are somewhat optimistic. That case stands as a listed miss in ``tests/misses``.

Results
-------

Every figure below comes from ``make tables-all noise-tables-all`` and ``make study`` (``blocks/gm_cell/study.tcl``), run on 2026-12-24 in this checkout with four jobs in 2 min 46 s. The generated tables, with the figures of every candidate at every corner, are included at the end. "Worst" is the worst of the seven locked corners.

Two plain balanced pairs cannot carry a 1 V peak at all. Their gm falls almost to zero at the peaks (99 % ripple), and the worst THD is -16 dB. Unbalanced pairs fix that. The curves are solved over +-1.2 V, and three candidates with a low overdrive (the narrow devices of 36 and 60 um2 at W/L near 2 to 4) leave the tables there, because the device that turns off sees a VGS below the tables' 0 V, so they are rejected. On the kit's devices the equiripple ratio is 9.48 at L = 2 um, 9.28 at 4 um and 9.2 at 8 and 10 um, close to the square law's 9.45.

With the feedforward capacitors in place, the dynamic distortion of the unbalanced candidates is small (-59 to -75 dB), and the static mismatch between the cells sets the THD at every corner. The narrow device's area is the lever. At L = 2 um and 4.5 um2 (the reference, near the plan's prototype) the static term is -50.1 dB at its worst corner, at 18 um2 it is -54.1 dB, at 72 um2 -55.5 dB, and with the equiripple ratio at 72 um2 -57.1 dB. The gain error at 3 sigma falls with it, from 0.121 to 0.058 dB.

Two corners bound the window. At ss_hot the tail node falls at the signal peaks. With vd = -1 V the narrow device of a pair has its gate at 2.15 V and carries nearly all of the tail current, and at ss_hot, where the mobility is lowest, it needs the largest VGS for it. With a fixed tail current, every candidate with enough linear range and its tails at L = 3 um loses its tail headroom there, by 11 to 79 mV. At ff_cold the mobility is highest, the overdrive shrinks, the equiripple band falls inside the 1 V peak, and the gm ripple grows to about 25 to 30 %, which raises both the dynamic and the static distortion. Larger or shorter tails buy headroom (18 mV short with 1800 um2 tails, 11 mV to spare with 1200 / 1 um tails) but shorter tails match worse. Less tail current buys headroom and costs gm and linear range. Degeneration with 2 kOhm lowers gm0 and loop gain, adds noise and loses headroom. A constant-gm bias from an rppd makes both corners worse, because it gives more current at ss_hot and less at ss_cold and ff_cold.

A tail current that holds the pairs' overdrive, and so follows the mobility, works in the right sense at both corners. With the equiripple ratio at L = 8 um it gives 80.6 uA at ss_hot and 142 uA at ff_cold against 113.6 uA at tt, keeps the headroom positive at every corner and reaches -58.4 dB at its worst corner. Longer pair devices (11.25 / 10 um, 112 um2) and larger tails take it further.

.. list-table:: Best candidates, worst of the seven corners
   :header-rows: 1

   * - Candidate
     - THD total (dB)
     - Gain 3 sigma (dB)
     - Noise (uV)
     - Least headroom (V)
   * - equiripple_l8_overdrive
     - -58.4 (ff_cold)
     - 0.049 (ff_cold)
     - 180 (ss_hot)
     - 0.005
   * - equiripple_l10_overdrive_wide_tail
     - -59.4 (ff_cold)
     - 0.043 (ff_cold)
     - 194 (ss_hot)
     - 0.033
   * - equiripple_l10_overdrive_large_tail
     - -60.3 (ff_cold)
     - 0.040 (ff_cold)
     - 207 (ss_hot)
     - 0.052

The best candidate is ``equiripple_l10_overdrive_large_tail``: narrow devices of 11.25 / 10 um, a ratio of 9.2, tails of 1200 / 3 um and a tail current that holds the overdrive (113.6 uA at tt). At its worst corner, ff_cold, it predicts -60.3 dB of THD with the mismatch at 3 sigma, 0.3 dB inside the limit, and 0.040 dB of gain error at 3 sigma against 0.1 dB. Its cells' noise is 207 uVrms at ss_hot against 300 uVrms, before the first-stage loads are added. Every candidate with a fixed tail current misses -60 dB at its worst corner or loses its tail headroom at ss_hot.

These margins are thin and rest on the model. The feedforward term depends on r and Cc, which are assumptions here. The static and dynamic distortion are added as uncorrelated, the tails' noise reads low as noted above, and the loads, the output stage and the bias, whose mismatch the plan's prototype also saw, are not in the cell. The 3600 um2 tails add capacitance to the tail nodes, which the plan's prototype found could make the common-mode loop oscillate, and a bias that holds the overdrive has still to be designed. So the THD row stays open until the buffer's benches measure it. If the margin goes, the next levers are longer pair devices than the tables' 10 um (a longer L axis), a larger share of the current budget for the cells, and a trim of the current ratio between the two cells' tails.

Second attempt: the cell in the buffer
--------------------------------------

The second attempt puts the best candidate into the pad buffer as it is, and measures THD on the buffer's schematic instead of predicting it for the cell alone. What changed against the first attempt is everything around the cell. SECDA sizes the buffer whole, so Cc is 1.76 pF and each feedforward capacitor equals it (the first attempt assumed 0.52 pF and a residual of 0.25), the bias comes from the buffer's own mirrors, and the common mode is held by ``cmfb_amp`` and its lag network instead of an ideal loop. The ``thd`` bench drives 1 V peak differential at 3 MHz for 2 Vpp at the outputs, settles for about 2 us and takes harmonics 2 to 9 over 7 cycles at 1024 points.

The figures come from ``signoff run signoff/padbuf.toml`` of 2026-12-24 on the schematic, and for ss_cold over mismatch from ``make mc SAMPLES=30 CORNER=ss_cold`` on the same day.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD, ideal source
     - THD through 5 kOhm
   * - tt
     - -48.8 dB
     - -50.4 dB
   * - ss_cold
     - -46.9 dB
     - -46.8 dB
   * - ss_hot
     - -50.8 dB
     - -51.7 dB
   * - ff_cold
     - -43.9 dB
     - -44.0 dB
   * - ff_hot
     - -49.4 dB
     - -50.2 dB
   * - sf
     - -49.1 dB
     - -51.1 dB
   * - fs
     - -48.4 dB
     - -49.7 dB

Over 30 mismatch samples the THD is 0.433 % at tt and 0.563 % at ss_cold as mean plus 3 sigma, against 0.1 %. The gain at 3 MHz stays within 0.1 dB over mismatch at both corners (0.070 dB at tt, -0.097 dB at ss_cold), so the static mismatch between the cells is no longer what limits THD. The nominal distortion is, and it is 16 to 25 dB worse than SECDA's prediction of the cells' dynamic error (-73.6 dB at tt, -66.9 dB at ss_hot in *Pad buffer: predictions against the benches*).

The distortion is almost all third harmonic, and the DC transfer is flat (its least slope is 0.997 over +-1 V), so it is dynamic. ``tclsh blocks/padbuf/thd_study.tcl`` takes the tt deck of the sign-off run and removes one cause at a time:

- As built, THD is -48.8 dB and the third harmonic -49.0 dB. The output common mode carries a ripple of 136 mV peak to peak at 6 MHz, and the input cell's common source swings from 0.28 to 0.85 V.
- With ideal 100 uA tails in both cells, so no tail drain capacitance and no tail output conductance, THD is -59.2 dB and the ripple 83 mV.
- With the output common mode added to both inputs, so that the input cell sees the same common mode as the feedback cell, THD is -57.9 dB.

At the signal peaks the source node of each pair follows the gate of its wide device, and the two pairs' sources rise together at both peaks. The 1200 um tails' drain junctions and the pairs' source capacitance turn that swing into common-mode current at twice the signal frequency. The first-stage loads mirror it into the drivers, and the common-mode loop, which crosses over near 5 MHz, cannot hold the outputs. The feedback cell then sees a 6 MHz common mode on its gates that the input cell does not, its tails' current follows it, and the product with the signal is a third harmonic that the input cell does not cancel. SECDA's THD model has no common-mode path, which is why it read 16 to 25 dB low.

A third attempt would change these things, in this order. The tails would be cascoded, or drawn with much less drain area, so that the common source does not load the pairs with the tails' junctions. The common-mode path would get a lower impedance at 6 MHz, so the output common mode ripples less, for example with first-stage loads that take the cells' common-mode current without mirroring it into the drivers. And SECDA's THD prediction would include the output common mode acting on the feedback cell, so that the search can see the cause. The ideal-tail run above bounds the first lever near -59 dB at tt, so the first two are needed together.

Third attempt: the mechanism after the fast common-mode path
------------------------------------------------------------

With the fast common-mode path in place the output common mode ripples by 33 mV peak to peak instead of 136 mV, but THD only moved from -48.8 to -51.2 dB at tt, and ff_cold is the worst corner at -47.5 dB. SECDA predicts -61.5 dB at tt and -53.6 dB at ff_cold for the cells' error alone. The third attempt asks what carries the rest, again by taking one cause away at a time on copies of the sign-off decks.

``blocks/padbuf/thd_study.tcl CORNER`` now takes the corner. It first runs the deck's operating point and reads the current, gm, gds and capacitances of every device it replaces, so that a "linear" device is its own small-signal model about the same operating point (a B source and three capacitors). A "held" common mode is pulled by 1 S on both nodes towards its own level low-pass filtered at 1 ms, which keeps the DC solution and leaves the differential mode free. The variants are these.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variant
     - What it removes
   * - built
     - nothing, the deck as signoff ran it
   * - ideal_tails
     - the tails' capacitance and output conductance (M5, M6 as ideal sources at their operating current)
   * - input_cm
     - the difference in common mode between the cells (the inputs carry the output common mode too)
   * - output_cm_held
     - the output common-mode ripple
   * - first_cm_held
     - the common-mode ripple of xp and xn
   * - fb_buffered
     - the feedback cell's gate current on the outputs (its gates driven by ideal copies of the outputs)
   * - cells_linear
     - every nonlinearity of both cells (linear transconductors of the cell's gm0, no capacitance)
   * - drivers_linear, sinks_linear, output_linear
     - the nonlinearity of MD1, MD2, of MK1, MK2, MF1, MF2, or of all six
   * - no_cff, cff_equal_cc
     - the feedforward capacitors, or Cff drawn as large as Cc instead of 0.85 Cc
   * - first_held_*
     - first_cm_held together with the named one
   * - half_frequency, half_frequency_first_held
     - the same runs at 1.5 MHz

The figures below come from ``tclsh blocks/padbuf/thd_study.tcl tt`` and ``tclsh blocks/padbuf/thd_study.tcl ff_cold`` at commit 3f552476cfbe (branch thd_study3), whose design is that of commit fa6fe0f. The decks came from ``signoff sim signoff/padbuf.toml thd --corner CORNER --schematic -j 1 --samples 0`` on that design, whose built figures (-51.20 and -47.50 dB) match the sign-off run. "Error" is the peak of vin - vout over the 1 V peak input, and the ripples are peak to peak over the last 7 cycles. THD and h3 are in dB, the ripples in mV.

.. list-table:: tt (cell gm0 0.165 mS, tails 99.2 uA, drivers 403 uA)
   :header-rows: 1

   * - Variant
     - THD
     - h3
     - Error (%)
     - Output CM
     - First-stage CM
   * - built
     - -51.20
     - -51.92
     - 4.59
     - 32.7
     - 13.8
   * - ideal_tails
     - -52.79
     - -54.34
     - 4.63
     - 24.7
     - 9.1
   * - input_cm
     - -52.22
     - -53.21
     - 4.60
     - 35.2
     - 15.1
   * - output_cm_held
     - -52.11
     - -53.31
     - 4.68
     - 0.1
     - 19.4
   * - first_cm_held
     - -56.75
     - -58.49
     - 4.88
     - 16.7
     - 0.5
   * - fb_buffered
     - -53.34
     - -54.05
     - 4.19
     - 29.9
     - 13.9
   * - cells_linear
     - -79.13
     - -79.13
     - 4.15
     - 1.0
     - 1.9
   * - drivers_linear
     - -54.35
     - -54.99
     - 4.49
     - 36.5
     - 14.0
   * - sinks_linear
     - -51.52
     - -52.33
     - 4.59
     - 31.8
     - 13.9
   * - output_linear
     - -54.84
     - -55.59
     - 4.49
     - 35.5
     - 14.0
   * - no_cff
     - -45.85
     - -46.92
     - 21.43
     - 31.3
     - 12.6
   * - cff_equal_cc
     - -52.09
     - -52.76
     - 2.10
     - 33.0
     - 14.0
   * - first_held_drivers_linear
     - -56.97
     - -58.49
     - 4.48
     - 6.5
     - 0.0
   * - first_held_fb_buffered
     - -59.39
     - -60.84
     - 4.31
     - 10.7
     - 0.3
   * - first_held_tails_ideal
     - -56.54
     - -59.28
     - 5.29
     - 15.3
     - 0.6
   * - first_held_fb_buffered_cff_equal_cc
     - -67.26
     - -68.10
     - 1.48
     - 10.8
     - 0.3
   * - half_frequency
     - -63.53
     - -65.90
     - 2.19
     - 19.7
     - 7.6
   * - half_frequency_first_held
     - -66.84
     - -71.66
     - 2.27
     - 6.8
     - 0.3

.. list-table:: ff_cold (cell gm0 0.191 mS, tails 99.3 uA, drivers 410 uA)
   :header-rows: 1

   * - Variant
     - THD
     - h3
     - Error (%)
     - Output CM
     - First-stage CM
   * - built
     - -47.50
     - -48.22
     - 3.44
     - 41.9
     - 15.6
   * - ideal_tails
     - -49.26
     - -50.70
     - 3.47
     - 32.2
     - 11.5
   * - input_cm
     - -49.89
     - -50.64
     - 3.47
     - 45.1
     - 17.1
   * - output_cm_held
     - -50.74
     - -51.59
     - 3.56
     - 0.1
     - 23.0
   * - first_cm_held
     - -52.35
     - -53.93
     - 4.02
     - 14.4
     - 0.7
   * - fb_buffered
     - -50.16
     - -51.11
     - 3.21
     - 38.0
     - 15.8
   * - cells_linear
     - -83.68
     - -83.68
     - 3.31
     - 0.9
     - 1.4
   * - drivers_linear
     - -48.93
     - -50.00
     - 3.42
     - 44.5
     - 16.0
   * - sinks_linear
     - -47.82
     - -48.56
     - 3.45
     - 40.8
     - 15.6
   * - output_linear
     - -49.28
     - -50.40
     - 3.43
     - 43.3
     - 16.0
   * - no_cff
     - -42.50
     - -44.49
     - 16.75
     - 41.1
     - 15.0
   * - cff_equal_cc
     - -48.26
     - -48.77
     - 2.06
     - 42.1
     - 15.7
   * - first_held_drivers_linear
     - -51.96
     - -53.40
     - 3.43
     - 8.6
     - 0.0
   * - first_held_fb_buffered
     - -56.78
     - -59.67
     - 3.43
     - 9.0
     - 0.4
   * - first_held_tails_ideal
     - -51.23
     - -53.55
     - 4.67
     - 11.6
     - 0.8
   * - first_held_fb_buffered_cff_equal_cc
     - -61.36
     - -62.59
     - 1.16
     - 9.0
     - 0.4
   * - half_frequency
     - -57.40
     - -59.77
     - 1.69
     - 25.1
     - 8.6
   * - half_frequency_first_held
     - -60.84
     - -65.34
     - 1.79
     - 7.5
     - 0.4

The second harmonic stays below -120 dB wherever the circuit is symmetric. The hold breaks that symmetry a little, which is why h2 reads -67 to -93 dB in the held runs. The ideal_tails figures differ slightly from the second attempt's because the tails now sit at their own operating current instead of 100 uA.

What the runs show
~~~~~~~~~~~~~~~~~~

Every part of the distortion comes from the cells. With both cells linear THD falls to -79 dB at tt and -84 dB at ff_cold, and the first-stage and output common-mode ripples nearly vanish. With the output stage linear THD moves by 3.6 dB at tt and 1.8 dB at ff_cold, and once the first-stage common mode is held, linear drivers change nothing (-56.75 against -56.97 dB at tt). So the drivers have no odd-order distortion of their own that counts. What they do is turn a common-mode ripple at xp and xn into a differential third harmonic.

SECDA's loop error is right. The bench's error is 4.59 % at tt and 3.44 % at ff_cold, and the sizing gives 4.45 % and 3.54 %. THD does not scale with it, though. With Cff equal to Cc the error halves, and THD improves by 0.9 dB at tt and gets 0.8 dB worse at ff_cold. A large part of the distortion is therefore independent of the error, so the two cells' curves do not cancel it. Two such parts were found.

- The common mode of xp and xn ripples by 14 to 16 mV peak to peak at 6 MHz, and holding it gains 4.5 dB at tt and 4.9 dB at ff_cold. The cells cause the ripple (1.4 to 1.9 mV with linear cells), and their tails carry a quarter to a third of it (9.1 and 11.5 mV with ideal tails). This fits the source node of every pair rising at both signal peaks (the input cell's swings from 0.28 to 0.86 V at tt), so that the two cells' common-mode currents add instead of cancelling. The drivers carry part of the conversion to the third harmonic (3.2 dB at tt, 1.4 dB at ff_cold, nothing once the ripple is held). These runs do not say where the rest of it is converted.
- The feedback cell's gate current loads the outputs, and the input cell's comes from the ideal source. Buffering the feedback cell's gates gains 2.1 dB at tt and 2.7 dB at ff_cold alone, and 2.6 dB and 4.4 dB on top of the held first-stage common mode.

With both removed, what is left is -59.4 dB at tt and -56.8 dB at ff_cold, against SECDA's -61.5 and -53.6 dB for the cells' error, and it follows the error. With Cff equal to Cc on top, the error falls by 9.3 dB and THD by 7.9 dB at tt and 4.6 dB at ff_cold. So the present model holds this part within about 3 dB, and the misses at both corners come from the two paths that it lacks. The output common-mode ripple and the difference in input common mode now count for less (0.9 and 1.0 dB at tt, 3.2 and 2.4 dB at ff_cold). The parts add as phasors and not as powers, so a removal can also make THD worse, as with ideal tails under the held first-stage common mode at ff_cold (-51.23 against -52.35 dB). Halving the frequency lowers THD by 12.3 dB at tt and 9.9 dB at ff_cold, while the error falls by 6.4 and 6.2 dB, which fits currents that grow with frequency (the capacitive currents of the source nodes and gates) more than a static curve.

What the model carries
~~~~~~~~~~~~~~~~~~~~~~

SECDA's dynamic THD now carries the common-mode path beside the loop error. Each pair's common source is solved as a node of its own over a period of the signal. The pair's conductance pulls it towards the solver's ``vs`` curve, and the gate-source capacitances, the source and tail junctions and the tail's gate-drain overlap load it. The node rises at both signal peaks, so each cell draws a common-mode current at 2f from xp and xn, and the tails' output conductance adds a little to it. The same ripple of the four source nodes reaches the tails' shared gate node vbt through their gate-drain capacitance, and all four tails then draw more current together. The ideal tails of the runs above take this path away as well. The feedback cell also draws a 2f gate current from the outputs. Both loops' common-mode model, with the fast path, vbs and the feedback cell's measured common-mode admittance, turns these currents into the 2f ripple of xp and xn, the outputs, kf and vbs. The ripple becomes a third harmonic of the difference in four places. The drivers and sinks mix it with the signal at the outputs through their second derivatives from the tables, and the loads do the same at xp and xn. The feedback cell's gates carry the output ripple, so its 3f current no longer cancels the input cell's at x, and the same gates draw a 3f current from the outputs. Each 3f current reaches the output through the closed differential loop, and the parts add as phasors to the third harmonic of the loop error. The other harmonics come from the loop error alone. The earlier figure, the curve content times the loop error, stays in the sizing record as thd_error.

At the chosen design the model reads within 1.6 dB of the ``thd`` bench at all seven corners, where the loop error alone read 5.9 to 10.6 dB better. The bench figures are those of signoff run signoff/padbuf.toml of 2026-12-24 on the schematic, and SECDA's come from the *Sizing record of padbuf* (thd_dynamic and thd_error).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench (dB)
     - SECDA (dB)
     - Bench less SECDA (dB)
     - Loop error alone (dB)
   * - tt
     - -51.20
     - -52.13
     - +0.93
     - -61.46
   * - ss_cold
     - -50.31
     - -50.21
     - -0.10
     - -56.90
   * - ss_hot
     - -48.30
     - -49.52
     - +1.22
     - -54.15
   * - ff_cold
     - -47.50
     - -49.06
     - +1.56
     - -53.58
   * - ff_hot
     - -48.92
     - -49.80
     - +0.88
     - -56.93
   * - sf
     - -51.41
     - -52.36
     - +0.95
     - -61.28
   * - fs
     - -50.93
     - -51.84
     - +0.91
     - -61.52

At tt the output stage's part of the third harmonic is the largest (-57.7 dB of the output), then the feedback cell's at x (-62.7 dB) and its gates' (-66.0 dB), while the loads convert almost nothing (-84 dB). At ff_cold the loop error's own third harmonic (-57.7 dB) is as large as the output stage's (-58.1 dB). The ripples were checked against the ``thd`` deck at tt on the schematic netlist, with ngspice's Fourier analysis of the last period. The 2f common mode of xp and xn is 6.52 mV peak in the model and 7.07 mV in the deck, and that of the outputs 16.39 mV against 17.01 mV. With vbt and the input cell's source nodes added to the same Fourier analysis, the mean of the two source nodes ripples by 44.4 mV in the model against 40.0 mV in the deck, and vbt by 1.90 mV against 1.35 mV, so the model's tail coupling reads about 3 dB high while the ripple it feeds is about right. On the halved output stage of the sign-off run's fault entry the bench read -41.8 dB at ff_cold and -40.1 dB at ss_hot, and the model predicts -44.6 and -44.0 dB there, 2.8 and 3.9 dB better. ``tests/distortion.test`` holds the model within 3 dB of the bench at tt and the two ripples within 2 dB of the deck. With the cells' common-mode current taken out by a planted patch on a copy, the model reads -57.1 dB at tt, 5.9 dB from the bench, and the test fails.

Third attempt: the cells and the compensation sized for THD
-----------------------------------------------------------

With the common-mode path in SECDA's THD model, the search can see what the mechanism study found, and the third attempt lets it choose the cells again. Four things changed in the design procedure.

- The pad buffer's search now chooses the transconductor among candidates of ``blocks/gm_cell/gm_cell.spec``: every pair length with every gate area of the narrow device and every tail width, the width ratio kept at 9. ``secda size gm_cell`` draws the cell that the buffer chose, so the cell and the buffer use the same sizes. The cell's own rows (gm0, ripple, noise, static THD and gain at 3 sigma, tail headroom) are judged in the buffer's search at the buffer's tail current, from the same solver figures as the buffer's rows.
- The dynamic THD is the common-mode model of the previous section, which reads 0.9 to 1.6 dB better than the ``thd`` bench at the seven corners of the signed-off design.
- The short decks run on the best candidate of each of the three best cells, and the pick takes their figures where they and the model disagree (*Pad buffer*, Short runs on the best candidates).
- Cc still follows from the 61 deg target at ff_cold and Cff from the feedforward ratio. The rows of the 5 kOhm source are given up first when no candidate meets every row, so they weigh only between candidates that tie on the others. The pair solver reads a device driven below the tables' lowest VGS (0 V) at that VGS, as an off device, where it rejected the candidate before.

The axes went through four sizing runs, each ``secda size padbuf`` on this checkout on 2026-12-25 with the short runs. The table gives the candidate each chose and its ``thd`` deck figures from the short runs (dB).

.. list-table::
   :header-rows: 1
   :widths: 34 26 10 10 10 10

   * - Axes of the run
     - Chosen
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - L 6 and 10 um, narrow area 56 and 112 um2, tails 100, 125 and 150 uA, the loop-error THD model
     - L 6 um, narrow 9.33 um, 125 uA, 400 uA out, Cff 0.85 Cc
     - 
     - -55.82
     - -55.98
     - -51.83
   * - the same axes, the common-mode THD model
     - the same candidate (model -51.0 dB worst, at ff_cold)
     - 
     - -55.82
     - -55.98
     - -51.83
   * - L 6 and 8 um, area 56 and 75 um2, tails 1200 and 1600 um wide at 140 and 150 uA, 300 and 350 uA out, Cff equal to Cc
     - L 6 um, narrow 12.5 um, 150 uA, 350 uA out
     - -57.10
     - -54.64
     - -55.46
     - -49.07
   * - L 4 and 6 um, area 18 and 28 um2, tails 100 and 125 uA
     - L 4 um, narrow 4.5 um, 100 uA, 350 uA out, Cff 0.85 Cc
     - -62.40
     - -59.72
     - -56.92
     - -55.97

The first run had no ``thd`` run at tt, and the second run's record at tt was not kept, so those cells are blank. The last axes are those of the committed ``.spec``. More tail current with the same cell (the third run) lifts the cold corners and costs the hot ones, as the compensation probe found (*Compensation probe*), while smaller pair devices at one length help at every corner, and the chosen cell is a sixth of the signed-off cell's gate area.

The last axes are kept. The chosen cell then failed two checks of ``make test``: its narrow device of 4.5 um in four fingers was drawn with 1.13 um fingers by the kit's generator, so the matching check bound none of its devices, and at 1.125 um a finger its gds read 18 % above the tables' 5 um finger in the prediction check. The narrow device is now two one-finger units on the generator's 0.01 um grid (2.25 um fingers), which passes both, and the search was run again on the same axes. It chose the same candidate, and the figures below are this design's.

Sign-off at every corner
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/padbuf.toml --only spec`` on the schematic (2026-12-25, signoff 1.6c) gives these figures, against the sign-off run of 2026-12-24 before the re-size.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD before (dB)
     - THD after (dB)
     - THD through 5 kOhm after (dB)
   * - tt
     - -51.20
     - -62.39
     - -62.46
   * - ss_cold
     - -50.31
     - -58.96
     - -56.04
   * - ss_hot
     - -48.30
     - -57.20
     - -62.61
   * - ff_cold
     - -47.50
     - -55.03
     - -52.12
   * - ff_hot
     - -48.92
     - -58.99
     - -64.69
   * - sf
     - -51.41
     - -62.44
     - -63.29
   * - fs
     - -50.93
     - -62.23
     - -61.52

On the schematics of the cells, THD meets -60 dB at tt, sf and fs and misses at the other four corners by 1.0 to 5.0 dB. With the extracted layouts of gm_cell and cmfb_amp it misses at every corner (*Pad buffer*, section Misses and open work). Through 5 kOhm the gain at 3 MHz is -0.067 dB at worst (ss_cold) and the bandwidth at least 34.2 MHz (ss_hot), so both 5 kOhm rows now hold, where they read -0.568 dB and 8.16 MHz before. The price is matching. Over 30 samples at tt the thd_mismatch row reads 0.192 % (0.357 % before, when the nominal THD dominated it) and the gain_mismatch row 0.110 dB, just past its 0.1 dB. The cell's own sign-off (``signoff run signoff/gm_cell.toml``, same day, extracted layout) misses its static THD row at 3 sigma at ss_cold (0.171 %) and its ripple row at ff_cold (18.5 % against 15 %), and both stand in ``signoff/pending`` with their figures. Its gm0 row holds by 0.5 uS at ss_hot. Supply current fell to 1.212 mA at worst, the noise is 283.7 uV at ss_hot, the start-up 4.45 us at ss_cold and the differential margin 61.1 deg at ff_cold.

What a fourth attempt would change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four things are left, in the order we would take them.

1. The model. At the re-sized design SECDA's THD reads 1.4 to 3.0 dB pessimistic at tt, ss_cold and ss_hot and its 2f ripple about 2 dB high (*Pad buffer: predictions against the benches*, and the listed misses of ``tests/distortion.test``), so the common-mode path is overstated for small pairs, and a planted model without it is no longer caught. The search cannot rank candidates near -60 dB until this is found.
2. The bias of the tails. The worst corners are ff_cold and ss_hot, and the compensation probe found that the cold corners want more pair overdrive than the hot ones. The tails mirror the fixed ``ibias``, so one current serves all seven. A bias inside the block that holds the pairs' overdrive, as the transconductor study chose for the cell on its own, would give a tail current that falls from cold to hot.
3. The compensation. The probe put Cc and Cff at 0.4 to 0.45 of their signed-off values, with Rz over the same scale, together with smaller pairs. The search still takes the least Cc for 61 deg at ff_cold from its loop model, which reads about 0.5 deg high, and it did not try a lower margin target.
4. Matching against THD. The static THD of the two-cell deck at 3 sigma is 0.16 % at tt with 18 um2 narrow devices, and Pelgrom scaling puts 0.1 % near 2.5 times that area, which the THD and 5 kOhm rows do not allow at this overdrive. If the model and the bias above do not open room for it, this row will take the out-of-reach route, with this attempt as the third record.

Comparison with the plan's prototype
------------------------------------

The plan's transistor-level prototype was hand-sized outside this project, with ideal bias and an ideal common-mode loop. Its figures are targets, and the study's agree with them where the two describe the same thing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan's prototype
     - This study
   * - THD with plain Miller compensation at tt (k = 11, narrow 2.25 / 2 um)
     - -53.6 dB, 125 uA tails
     - -53.5 dB, 113.6 uA tails (reference)
   * - static THD of the pair devices' mismatch at tt
     - -51.1 dB (pairs alone, 20 samples)
     - -51.2 dB (pairs and tails, 400 draws, reference)
   * - gain error sigma at tt
     - 0.044 dB (pairs alone)
     - 0.039 dB (reference)
   * - tail at the signal peaks at ss_hot
     - leaves saturation (0.18 V on the tail node)
     - 49 mV short of VDSAT plus 50 mV (reference)
   * - noise at tt
     - 192 uVrms (whole buffer)
     - 138 uVrms (the two cells alone, reference)

Generated tables
----------------

.. include:: transconductor_runs.rst

The equations behind the best candidate's figures at its worst corner are in the generated design record, ``transconductor_record.rst`` beside this file.
