Design review findings
======================

The plan of SECDA and its two blocks was reviewed once before any design work. The table below keeps each finding with the part of the project that answers it. A finding marked "not yet covered" names the part that will cover it, and the item stands in ``signoff/pending`` until then.

The failing cases and their figures are the review's own, worked by hand and with short ngspice runs on the kit's hv models. The figures quoted for ``cmfb_amp`` come from ``signoff run signoff/cmfb_amp.toml`` on the extracted layout, at the seven locked corners, in the run of 2026-12-24 with signoff 1.6c. The bench figures quoted for ``padbuf`` come from ``signoff run signoff/padbuf.toml`` of 2026-12-24 with signoff 1.6c, on the schematic netlist at the seven locked corners, with 30 mismatch samples for the CM error and offset rows. Its predicted figures come from the *Sizing record of padbuf*. The rows FC2 and FC3 and the THD prediction for the halved output stage in DR4 quote the design re-sized on 2026-12-25, its sizing record and ``signoff run signoff/padbuf.toml`` of 2026-12-25 on the schematic. The other rows quote the design before that re-size and were not brought up to date.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - THD of the buffer is -57 dB at tt and -52 dB at ss_hot with the first cells, against -60 dB. An even gm curve gives no third harmonic of ``gm0/gm(v)``, so the first objective could not rank candidates.
     - high
     - The pair solver minimises the THD of ``cos(wt) gm0/gm(A sin(wt))`` over harmonics 2 to 9 at every locked corner. The study tries source degeneration, a shorter L and more loop gain at 3 MHz, and the row takes the out-of-reach route after three recorded attempts.
     - Partly. The pair solver ranks candidates by the THD of the loop error at every locked corner, with its closed-form and square-law tests in ``tests/solver.test``, and the transconductor study (``make study``, 2026-12-24) is the first recorded attempt: its best cell predicts -60.3 dB at ff_cold with 3 sigma mismatch. The buffer's ``thd`` bench, the second attempt, reads -43.9 dB at ff_cold and -48.8 dB at tt in ``signoff run signoff/padbuf.toml`` (2026-12-24, on the schematic), so the row is missed at every corner. The transconductor study records why (a 6 MHz output common-mode ripple acting on the feedback cell's tails) and what a third attempt would change.
   * - DR2
     - The noise budget left out the tails, of which (k - 1)/(k + 1) is differential in an unbalanced pair. Two cells and the loads reach 306 to 346 uVrms at ss_hot.
     - high
     - The noise budget weights the tails by (k - 1)/(k + 1). Tails and loads run at low gm where headroom allows, and the noise bench runs at ss_hot before the cells are frozen.
     - Partly. The pair solver refers each device's drain noise, the tails' included, through the pair's own sensitivities, which gives the (k - 1)/(k + 1) weight (``tests/solver.test``). ``signoff run signoff/gm_cell.toml`` (2026-12-24) measures one cell at 134.7 uVrms worst, at ss_hot, on its extracted layout. The buffer's ``noise`` bench reads 272.2 uVrms worst, at ss_hot, against 300 uVrms in ``signoff run signoff/padbuf.toml`` (2026-12-24, on the schematic), and SECDA predicted 278.2 uVrms there.
   * - DR3
     - The PMOS driver's gate capacitance (0.74 to 1.15 pF) puts the output pole at 28 to 39 MHz, below the 55 MHz loop crossover.
     - medium
     - The driver is sized from the tables' fT and gate capacitance, Rz cancels the output pole, and the crossover follows from the phase margin at ff_cold.
     - Partly. The tables hold the gate capacitance of the PSP instance, and ``tests/char.test`` compares table points with direct operating points. SECDA sizes the driver from the tables (215 um at L 0.45 um), ``C1`` counts its gate capacitance, ``Rz`` puts the zero on the output pole at ff_cold, and ``Cc`` is the least that holds 61 deg at every corner. SECDA predicts 61.1 deg at ff_cold, and the ``loop`` bench measures 61.0 deg there, its worst corner, on the schematic. The layout is not built yet.
   * - DR4
     - Halving the output stage fails neither bandwidth nor THD, so the planted fault would not be caught.
     - high
     - SECDA predicts the halved design and the ``ac`` and ``thd`` benches run on it. If no binding row fails, the fault stays as a listed miss with this analysis. The design is not weakened to catch it.
     - Partly. SECDA predicts the halved design and expects the gain at 3 MHz, the bandwidth, THD and the phase margin to fail, rows that the chosen design meets (for example 0.31 dB and 28.3 MHz at ss_hot, and 49.3 deg at ff_cold). The fault is planted by ``tests/faults/output_stage_halved.patch``, with one fault entry on the THD row and one on the gain row at 3 MHz. The gain entry catches it on the schematic, where the ``ac`` bench reads 0.313 dB at ss_hot (``signoff run signoff/padbuf.toml --only faults``, 2026-12-24). On a branch with the new ``thd`` bench, the THD entry caught nothing, because the bench already reads -43.9 dB at ff_cold on the schematic without the fault, against -60 dB. With the fault it read -42.0 dB there. For the re-sized design the *Sizing record of padbuf* predicts THD of -50.6 dB at ff_cold and -53.0 dB at ss_hot with the output stage halved (halved_thd_ff_cold and halved_thd_ss_hot), while the thd row already misses without the fault (-55.0 dB at ff_cold in ``signoff run signoff/padbuf.toml`` of 2026-12-25 on the schematic), so the entry stands in ``signoff/pending``.
   * - DR5
     - Sense resistors of 0.5 MOhm or more into the error amplifier's gate put a pole near 3 MHz into the CM loop.
     - high
     - A cap_cmim of about 0.3 pF bridges each sense resistor, and the sense network is part of SECDA's CM loop model.
     - Yes, on the schematic. A cap_cmim of 0.3 pF bridges each 960 kOhm side of the sense string, and SECDA models the sense network in its CM loop (58.2 deg predicted at ff_hot). The ``cmloop`` bench measures 54.6 deg worst, at ff_hot, against 45 deg. The layout is not built yet.
   * - DR6
     - With both outputs at vss the feedback cell is off and the fixed loads can hold ``xp`` and ``xn`` at vdd, a second stable state.
     - high
     - A start-up guard pulls ``xp`` and ``xn`` down while ``vcm`` is low. The ``startup`` bench also runs with inputs and reference late, and the ``op`` bench solves from both outputs at vss.
     - Yes, on the schematic. The guard (``MG1`` to ``MG4``) pulls ``xp`` and ``xn`` down while ``vcm`` is low. The ``startup`` bench, with a second copy whose inputs and reference arrive 2 us late, settles in 3.83 us worst, at ff_hot, against 5 us. The ``op`` bench releases both outputs from ``vss`` and keeps the CM error within 4.1 mV at 3 sigma, worst at ss_cold. The layout is not built yet.
   * - DR7
     - Near crossover the CM path has about 110 uS, so tail-to-load imbalance (1.7 uA sigma) and supply shift of the loads move ``vcm`` by 23 mV and 12 mV.
     - high
     - The error amplifier has high DC gain and a lag network, the PMOS bias leg is cascoded, and the CM budget carries the imbalance term.
     - Yes, on the schematic. ``cmfb_amp`` meets its 40 dB DC gain row at every corner and input common mode (45.4 dB worst, ss_cold at 1.85 V), and its sizing record holds the lag network. The PMOS bias leg of ``padbuf`` is cascoded (``MB3``, ``MB4``). SECDA bounds the range of the steered loads against the mismatch of the mirrors (steer_range, at least 1.2, least 1.41 at ss_cold), which sets the steered current at 15 uA and the sink length at 4 um. The CM error row is met, -4.1 mV at 3 sigma, worst at ss_cold. The ``line`` bench and the layout are not built yet.
   * - DR8
     - The plan's benches and mismatch samples would take about 80 minutes on a 2-core machine, past CI's 60.
     - high
     - Short bench forms for sign-off, one row for each fault, and a whole ``signoff run -j 2`` timed with every issue.
     - Partly. The error amplifier's sign-off is timed on 2 and 8 cores with each issue. With the buffer's DC and loop benches (commit 8dea8b6, 2026-12-24), the whole CI run on a clean clone took 22 min 5 s on 2 cores (pinned with taskset) and 10 min 52 s on 8 cores for the same code, and an edit of the buffer's specification took 3 min 23 s on 4 cores to the sign-off verdict (1 min 52 s of make, most of it the sizing, and 1 min 31 s of ``signoff run``). With every bench of the buffer and the halved-output-stage fault (commit f9d1985, 2026-12-24), the whole CI run on a clean clone took 30 min 28 s on 2 cores, of which the buffer's sign-off took 475 s for the rows and 246 s for the fault entries, and 16 min 33 s on 6 cores (both pinned with taskset, and run at the same time on separate cores). With the fast common-mode path, the fastloop bench and the seeded DC benches (commit 27f8703, 2026-12-24), the whole CI run on a clean clone took 21 min 60 s on 2 cores, of which the buffer's sign-off took 278 s for the rows and 182 s for the fault entries, and 13 min 7 s on 6 cores (both pinned with taskset, and run at the same time on separate cores). The buffer's layout and the open sense resistor fault are not built, so they are not timed.
   * - DR9
     - The tail node falls to 0.17 V at 1 V differential input, just above VDSAT, and the NMOS tails mirror about 4 % low.
     - medium
     - The solver checks tail headroom at the signal peaks at every corner, and the steered load fraction covers the mirror error.
     - Partly. The sizing of ``cmfb_amp`` checks its own tail headroom over temperature, supply and input common mode, and the pair solver rejects a cell whose tail falls below VDSAT plus 50 mV at the signal peaks at any corner. The transconductor study found ss_hot decisive, and a tail current that holds the pairs' overdrive keeps the headroom. The buffer's ``dc`` bench reads a least slope of 0.9970 over +-1 V, at ff_cold, in ``signoff run signoff/padbuf.toml`` (2026-12-24, on the schematic), so the tails keep their headroom at the signal peaks on the schematic.

Review of the fast common-mode path
-----------------------------------

The first build of the buffer missed THD through a 6 MHz ripple of the output common mode, and the plan added a fast common-mode path into split output sinks. This review worked the cases below on it before it was built. The bench figures are those of ``signoff run signoff/padbuf.toml`` of 2026-12-24 with signoff 1.6c, on the schematic at the seven locked corners, and the predictions come from the *Sizing record of padbuf*.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - Below its corner the fast path holds ``kf - vbs`` at 2 R C times the slope of the output common mode, so each output carries an apparent common-mode capacitance of 2 gm_f R C, and steered loads of a few uA slew it too slowly for the startup row.
     - high
     - Limit the fast path's gain below its corner (a smaller R, or ``kf`` held at ``vbs`` while the start-up guard is on), give the slow loop a range of about 40 uA a side at ss_cold, and carry the 2 gm_f R C term in SECDA's model.
     - Yes. The switch ``MG5`` holds ``kf`` at ``vbs`` while the guard is on, the steered loads carry 50 uA a side, and SECDA's start-up estimate slews 2 gm_f R_f C_f (0.41 nF at tt, C_eff in the sizing record) from the guard's trip level. The ``startup`` bench reads 4.35 to 4.93 us over the corners, worst at ss_cold, against 5 us, and SECDA predicts 3.72 us at tt against the bench's 4.54 us. ``tests/padbuf.test`` (padbuf-startup-1) holds the prediction within a factor of 1.5 of the bench at tt, and without the C_eff term the prediction would fall to about 2.2 us (the 2 us wait for the late reference and the tail of the slow loop), which the test fails. The ``fastloop`` bench reads the fast path's margin at both crossings of its band-pass gain, 101.1 deg worst at ff_hot, and ``cmloop`` the slow loop's with the fast path closed, 96.2 deg worst at ff_hot. ``tests/loop.test`` checks the band-pass margins against closed forms in both orders and the fast path's capacitance 2 gm_f R_f C_f.
   * - FC2
     - Through 5 kOhm the input pole ``1 / (2 pi Rs (Cff + Cin))`` sits near the 3 MHz band, so the gain and bandwidth rows with the source resistance miss, and Cff cannot shrink alone because it carries the Miller current and costs THD.
     - high
     - The input pole with worst-case capacitors is a constraint of the search, Cc and Cff shrink together with the crossover held, and ``ac_rs`` and ``thd_rs`` run on the best candidates at ss_cold. A hand bound: -0.1 dB at 3 MHz from the input pole alone needs it above 19.6 MHz, or at most 1.6 pF a lead.
     - Yes for the gain and bandwidth through 5 kOhm. The search judges the gain at 3 MHz and the bandwidth through 5 kOhm at every corner, and the input pole against five times the bandwidth (input_pole in the sizing record). ``CC`` follows the 61 deg target and ``CF`` is a ratio of it, so the two shrink together while the crossover is free to rise (0.84 and 0.71 pF for the chosen design). The short runs put ``ac_rs`` and ``thd_rs`` at ss_cold on the best candidate of each of the three best cells, and ``tests/short.test`` covers their parse, the bound on their time points, the largest source resistance that holds -60 dB and the pick on their figures, each pick in both orders. The chosen design carries 1.045 pF a lead at its worst corner, inside the hand bound. ``signoff run signoff/padbuf.toml`` of 2026-12-25 on the schematic reads -0.067 dB at 3 MHz at ss_cold and 34.0 MHz at ss_hot through 5 kOhm, so gain_3mhz_5k and bandwidth_5k left ``signoff/pending``. The model's own input_pole target still reads 0.39 against 5, and it is one of the rows given up first. THD through 5 kOhm misses at -52.9 dB at ff_cold and stays in ``signoff/pending``.
   * - FC3
     - Smaller pair devices cut the common-mode current and the input capacitance but match worse, so the static THD at 3 sigma breaks the 0.1 % row.
     - high
     - The static 3 sigma THD at tt and ss_cold is a constraint of the pair search beside the nominal THD. Degeneration sized for matching, the constant-gm bias and a smaller common-source swing are the untried levers. An own row takes the out-of-reach route only after three recorded attempts.
     - Covered, not met. The pair length, the narrow devices' area and the tail width are axes of the buffer's search, over the candidates of ``blocks/gm_cell/gm_cell.spec``. The search judges thd_mismatch (the dynamic THD and the static THD at 3 sigma added in quadrature) and gain_mismatch at every corner, and the cell's own rows at the buffer's tail current. Its dynamic THD is the model with the cells' common-mode path, which ``tests/distortion.test`` holds within 3 dB of the ``thd`` bench at tt and ff_cold. The two cases there that plant the model without that path are listed misses at this design, because the planted model also lands within 3 dB. The short runs run the two-cell deck over 30 seeded samples at tt on each candidate, and ``tests/short.test`` checks the mean plus 3 sigma and the mismatch step's pick in both orders. The chosen cell (L 4 um, 18 um2 narrow devices) reads 0.160 % of static THD at 3 sigma at tt on that deck, with its narrow devices in two fingers. ``signoff run signoff/padbuf.toml`` of 2026-12-25 on the schematic reads thd_mismatch 0.192 % and gain_mismatch 0.110 dB at tt over 30 samples, and ``signoff run signoff/gm_cell.toml`` of 2026-12-25 on the extracted layout reads the cell's thd_mismatch at 0.171 % at ss_cold. All three stand in ``signoff/pending``. Degeneration and the constant-gm bias were not tried, and no row has taken the out-of-reach route.
   * - FC4
     - 100 uA out of ``voutp`` needs the steered loads to give up about 23 uA a side, more than the first build's 15 uA, so ``cmo`` reaches its rail and the output common mode falls to about 1.3 V.
     - medium
     - A steered range of at least the load step's share plus the mirrors' error at every corner.
     - Yes. SECDA bounds the steered range at every corner (steer_range in the sizing record, the steered current over the load step's 19 uA a side plus 3 sigma of the fixed load current, least 1.67 at ss_cold). The project's row cm_error_load holds the output common mode at the end of the ``load`` bench within the cm_error row's 20 mV, and the bench reads -0.18 to -0.37 mV, worst at ss_cold. The load_step stretch row still misses at ss_hot and ff_hot, where voutp - voutn ends 2.5 and 2.7 mV off, which is the differential loop's DC gain and not the common-mode range (``signoff/pending``).

Cases of the second review
--------------------------

Both cases were read against the plan's text and hold for it. SR1 is simulated on the transconductor cell and on the pad buffer. SR2 waits for the crossing study, and its rule is part of *Pad buffer*, in the section Rule for the parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - What holds
     - Rule and where it stands
   * - SR1
     - THD is designed and checked only with matched cells. A tail current off by a fraction d makes that unbalanced pair's current curve lopsided, and its second harmonic is not cancelled by the input cell. About 0.5 % of tail error alone gives -60 dB, and a 40 um2 tail has a sigma near 0.8 %.
     - The solver's THD and 3 MHz gain include tail and pair mismatch, and the cell's two-cell bench runs over 30 fixed-seed mismatch samples at tt and ss_cold in ``signoff run signoff/gm_cell.toml`` (2026-12-24: 0.089 % THD and 0.037 dB gain error at 3 sigma, worst at ss_cold). On the buffer, the ``thd`` and ``ac`` benches run over 30 samples at tt in ``signoff run signoff/padbuf.toml`` (2026-12-24, on the schematic) (0.433 % THD and 0.070 dB gain error at 3 sigma), and ``make mc SAMPLES=30 CORNER=ss_cold`` gives 0.563 % and -0.097 dB. The gain holds and THD does not, and the nominal THD already misses (``padbuf:spec:thd_mismatch``).
   * - SR2
     - The crossing study runs only each block's shortest bench, the operating point, which cannot see Rz and Cc. Slow transistors with best-case passives move the compensation zero away from the output pole and cost about 8 degrees of CM phase margin.
     - The crossing study runs ``cmloop``, ``ac`` and ``startup`` of ``padbuf`` at every crossed case. Listed under ``padbuf:spec:cm_phase_margin``.
