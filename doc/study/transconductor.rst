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
