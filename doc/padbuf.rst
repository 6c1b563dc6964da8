Pad buffer
==========

``padbuf`` sends an internal differential signal off chip through two analog pads. It is a fully differential buffer with a gain of one that drives 5 pF on each output from -40 to 125 C on a 3.0 to 3.6 V supply. The source in front of it may have up to 5 kOhm in each input lead. The output common mode follows ``vref``, and the block takes its bias from a 20 uA reference current. SECDA sizes the buffer from its specification and writes the sizes into the schematics.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - ``vinp``
     - input
     - positive input, common mode 1.65 V
   * - ``vinn``
     - input
     - negative input, common mode 1.65 V
   * - ``voutp``
     - output
     - positive output to its pad, 5 pF load
   * - ``voutn``
     - output
     - negative output to its pad, 5 pF load
   * - ``vref``
     - input
     - common-mode reference, 1.65 V, into a gate of the error amplifier
   * - ``ibias``
     - input
     - 20 uA reference current sunk into the block, which counts toward the supply current (the pin sits near 1.55 V at tt)
   * - ``vdd``
     - supply
     - 3.3 V nominal, 3.0 to 3.6 V
   * - ``vss``
     - supply
     - ground

Topology
--------

``padbuf`` holds one instance of ``padbuf_core`` and closes its two loops. It ties the feedback inputs ``fbp`` and ``fbn`` to the outputs and the sense node ``vcm`` to the error amplifier input ``cmin``. The ``loop`` and ``cmloop`` testbenches use ``padbuf_core`` directly and break one loop with a probe.

The buffer is a differential difference amplifier with unity feedback. The input cell ``XIN`` sees ``vinp - vinn`` and the feedback cell ``XFB`` sees ``voutp - voutn``. Both are ``gm_cell`` transconductors (described in *Transconductor study*), each with two unbalanced NMOS pairs of L 10 um and two tails biased from ``ibias``. The outputs of ``XFB`` are crossed, and the two currents subtract at the first-stage nodes ``xp`` and ``xn``. The loop drives the outputs until the feedback cell matches the input cell. The gain is therefore set by the match of the two cells, and their nonlinearities cancel to first order.

The first-stage loads come in halves. ``ML1`` and ``ML2`` feed ``xp`` and ``ML3`` and ``ML4`` feed ``xn``, and on each node one half is gated by ``xp`` and the other by ``xn``. A differential signal raises one half as much as it lowers the other, and the loads present no differential conductance. For the common mode they act as a diode and set the level of both nodes. The steered loads ``MS1`` and ``MS2`` add about 15 uA to each node, and their gate ``cmo`` is driven by ``XCM`` (``cmfb_amp``). The fixed halves carry the rest of the two tail currents, about 183 uA a node at tt.

The second stage has PMOS drivers ``MD1`` and ``MD2`` with their gates on ``xp`` and ``xn``, and NMOS sinks ``MK1`` and ``MK2`` at about 400 uA a side. PMOS drivers suit the first-stage nodes, which sit one VSG below ``vdd``. A series ``RZ`` and ``CC`` runs from each first-stage node to its output (``RZ1``, ``CC1`` from ``xp`` to ``voutp``). The feedforward capacitors ``CF1`` (``vinn`` to ``xp``) and ``CF2`` (``vinp`` to ``xn``) inject the Miller current from the input. The cells need not supply it, which keeps their error at 3 MHz small.

The sense string averages the outputs. Four rppd segments ``RS1`` to ``RS4`` run from ``voutp`` to ``vcm`` and ``RS5`` to ``RS8`` from ``voutn``, and ``CS1`` and ``CS2`` bridge the two sides. The start-up guard ``MG1`` to ``MG4`` pulls ``xp`` and ``xn`` down while ``vcm`` is low. The bias legs ``MB1`` to ``MB9`` make the bias voltages from the current into ``ibias``.

The sizes below are those of the *Sizing record of padbuf*, which SECDA chose from eight candidates (tail current 100 uA, output current 400 uA, driver length 0.45 um, ``CF`` equal to ``CC``).

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Devices
     - Size
     - Role
   * - ``XIN``, ``XFB``
     - ``gm_cell``
     - input and feedback transconductors, four tails of about 100 uA
   * - ``ML1`` to ``ML4``
     - PMOS 50 / 0.45 um each
     - fixed first-stage loads, common mode only
   * - ``MS1``, ``MS2``
     - PMOS 40.95 / 2 um
     - steered loads, gate on ``cmo``
   * - ``MD1``, ``MD2``
     - PMOS 215 / 0.45 um
     - output drivers
   * - ``MK1``, ``MK2``
     - NMOS 705 / 4 um
     - output sinks, gate on ``vbs``
   * - ``RZ1``, ``RZ2``
     - rppd 1 / 12.66 um, 3.34 kOhm
     - zero resistors
   * - ``CC1``, ``CC2``
     - cap_cmim 34 x 34 um, 1.76 pF
     - Miller capacitors
   * - ``CF1``, ``CF2``
     - cap_cmim 34 x 34 um, 1.76 pF
     - feedforward capacitors
   * - ``RS1`` to ``RS8``
     - rppd 0.5 / 466.75 um, 960 kOhm a side
     - sense string
   * - ``CS1``, ``CS2``
     - cap_cmim 13.9 x 13.9 um, 0.3 pF
     - sense capacitors
   * - ``XCM``
     - ``cmfb_amp``
     - common-mode error amplifier with its lag network
   * - ``MG3``, ``MG4``
     - NMOS 0.45 / 8 um, PMOS 2.7 / 2 um
     - guard sensor on ``vcm`` and its 1 uA pull-up
   * - ``MG1``, ``MG2``
     - NMOS 2 / 0.45 um
     - guard switches from ``xp`` and ``xn`` to ``vss``
   * - ``MB1``, ``MB2``
     - NMOS 240 / 3 um, 12.45 / 1 um
     - diodes at ``ibias``, giving the tail gate ``vbt`` and the cascode gate
   * - ``MB3``, ``MB4``
     - NMOS 240 / 3 um, 12.45 / 1 um
     - cascoded 20 uA leg into the PMOS diode
   * - ``MB5``, ``MB6``, ``MB8``
     - PMOS 54.45, 54.45, 30.8 / 2 um
     - PMOS diode ``vbp`` and its copies to ``XCM`` and to the sinks
   * - ``MB7``, ``MB9``
     - NMOS 35.6 / 4 um, 20 / 4 um
     - diodes for the tail of ``XCM`` and for the sinks

DC levels
---------

The table gives SECDA's predicted operating point at tt, 27 C and 3.3 V with 20 uA into ``ibias``, both inputs and ``vref`` at 1.65 V and no differential input. It comes from the same sizing as the *Sizing record of padbuf*.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Node
     - Voltage
     - Set by
   * - ``vbt``
     - 0.614 V
     - ``MB1`` carrying 20 uA, the gate of the four tails and of ``MB3``
   * - ``ibias``
     - 1.552 V
     - ``MB2`` stacked on ``MB1``, the gate of the cascode ``MB4``
   * - ``nl``
     - 0.614 V
     - the cascode ``MB4``, which holds ``MB3`` at the VDS of ``MB1``
   * - ``vbp``
     - 2.436 V
     - the PMOS diode ``MB5`` at 20 uA
   * - ``vbs``
     - 0.799 V
     - the diode ``MB9``, fed 11.4 uA by ``MB8``, the gate of the sinks
   * - ``vbc``
     - 0.799 V
     - the diode ``MB7``, fed by ``MB6``, the tail bias of ``XCM``
   * - ``tail``
     - 0.488 V
     - the common sources of the cells with their gates at 1.65 V
   * - ``xp``, ``xn``
     - 2.482 V
     - the VSG (0.818 V) at which the drivers carry the 408 uA of the sinks
   * - ``cmo``
     - 2.430 V
     - ``XCM``, which sets ``MS1`` and ``MS2`` to 15.8 uA each
   * - ``nd``
     - 2.435 V
     - the mirror diode inside ``XCM``
   * - ``amp_tail``
     - 0.771 V
     - the tail node of ``XCM`` with its inputs at 1.65 V
   * - ``gs``
     - 0.126 V
     - ``MG3`` pulling the guard gate down with ``vcm`` at 1.65 V, so ``MG1`` and ``MG2`` are off
   * - ``voutp``, ``voutn``, ``vcm``
     - 1.650 V
     - the common-mode loop, which makes ``vcm`` equal to ``vref``

SECDA predicts 1.306 mA from ``vdd`` including the 20 uA reference at tt (*Sizing record of padbuf*). The ``op`` bench measures 1.309 mA at tt in the sign-off run of 2026-12-24 (``signoff run signoff/padbuf.toml``, signoff 1.6c, on the schematic).

Differential loop
-----------------

SECDA's figures in this section and the next come from the *Sizing record of padbuf*, and the bench figures from the sign-off run of 2026-12-24. The loop is a two-stage Miller amplifier. The feedback cell drives the first-stage capacitance ``C1`` and the drivers drive the load with ``CC`` splitting the poles. The driver width comes from the tables at the VSG of the loads, and ``C1`` counts the gate capacitance of the driver as the tables give it, together with the drains of the cells and the loads, the gates of the loads, the guard switch and ``CF``. SECDA predicts a crossover of 18.0 MHz at tt, between 12.6 MHz at ss_hot and 23.2 MHz at ff_cold.

``CC`` is the least value for which the phase margin reaches 61 deg at every corner, found by bisection, which gives 1.76 pF. The target sits 1 deg above the 60 deg stretch row to leave room for the model against the ``loop`` bench. For each ``CC``, ``RZ`` is tried at 0.2 to 1.0 times the value that puts the zero on the output pole at ff_cold, where the poles are closest, and the factor with the largest least margin is kept. A larger ``RZ`` would raise the crossover into the lag of the cells. The factor 1.0 was kept, which makes ``RZ`` 3.34 kOhm. ``CF`` equals ``CC``.

Near the crossover the cells cannot be treated as pure transconductances. Their pair devices are 10 um long, and at tt their transadmittance lags by 4.2 deg at 10 MHz and 18.4 deg at 30 MHz. The tables hold no transcapacitances, so SECDA runs an ngspice AC analysis of the sized ``gm_cell`` at each corner with its drains held at the level of ``xp``, and the loop model takes the transadmittance and the input admittance from it. With that model SECDA predicts 61.1 deg of phase margin at ff_cold, and the ``loop`` bench measures 61.0 deg there in the sign-off run. The page *Pad buffer: predictions against the benches* lists SECDA's figures beside the bench figures at tt and ss_hot. Phase margin agrees within 0.5 deg and bandwidth within 0.7 MHz.

Common-mode loop
----------------

``XCM`` compares ``vcm`` with ``vref`` and drives the gates of the steered loads. If ``vcm`` rises, ``cmo`` falls, the steered loads supply more current, ``xp`` and ``xn`` rise and the drivers pull the outputs back down. The loop passes through the error amplifier, the first stage and the output stage, and ``CC`` splits its poles as it does in the differential loop.

The error amplifier has a lag network at its output, a series rppd and cap_cmim to ``vss`` (14.2 kOhm and 11.2 pF in the *Sizing record of cmfb_amp*). Above the 1 MHz zero of that network the amplifier has a proportional gain of 2, and below it the gain rises to the DC gain of the amplifier, which corrects any imbalance between the tails and the loads at DC.

The sense resistors must load the outputs lightly. Each side is 960 kOhm, which keeps its conductance below 5 % of the least output conductance over the corners. Such a resistor would form a pole inside the loop with the gates of the error amplifier and the guard sensor on ``vcm``. ``CS1`` and ``CS2`` (0.3 pF each) make the divider capacitive above about 550 kHz, and SECDA models the whole sense network in its CM loop. It predicts a CM crossover of 4.7 MHz at tt and a phase margin of 58.2 deg at ff_hot, and the ``cmloop`` bench measures 54.6 deg there in the sign-off run, the least of the seven corners. At tt and ss_hot the model reads 1.2 and 1.4 deg high (*Pad buffer: predictions against the benches*).

The steered loads must also have the range to make up for mismatch in the mirrors between ``ibias`` and the outputs. A current error in the tails, the bias legs, the sinks, the drivers or the fixed loads shifts the balance at ``xp`` and ``xn``, and only the steered current can restore it. SECDA sums the Pelgrom terms of those devices (the shared bias devices whole, those of one side by half) and requires the steered current to cover 3 sigma of the fixed load current 1.2 times over. This bound (steer_range in the *Sizing record of padbuf*) is the reason the steered current is 15 uA and the sinks are 4 um long. The least range is 1.41, at ss_cold, where the steered current falls to 10 uA. With this range the ``op`` bench finds the output common mode within 4.1 mV of ``vref`` at 3 sigma over 30 mismatch samples, worst at ss_cold, against the 20 mV row.

Start-up
--------

With both outputs at ``vss`` the feedback cell is off and the error amplifier turns the steered loads off. If the fixed loads can out-source the input cell, ``xp`` and ``xn`` then stay at ``vdd`` with the drivers off, which is a second stable state. The guard breaks it. ``MG4`` pulls the gate ``gs`` up with 1 uA and the sensor ``MG3`` pulls it down once ``vcm`` is high, so ``MG1`` and ``MG2`` are on while ``vcm`` is low and off in normal operation. SECDA checks at each corner that the switches sink twice the fixed load current with ``vcm`` at 1.0 V and leak less than 100 nA with ``vcm`` at 1.4 V.

Two benches look for the second state. The ``startup`` bench ramps ``vdd`` from 0 in 1 us for two copies of the buffer. One copy gets its inputs and ``vref`` with the supply, and the other gets them 2 us later. The figure is the time from the end of the ramp until the output common mode of both copies stays within 20 mV of 1.65 V. About 2 us of it is the wait for the late reference. The worst figure in the sign-off run is 3.83 us at ff_hot, against 5 us. The ``op`` bench solves the operating point and then releases both outputs from 0 V in a 10 us transient, and it reports the larger of the two CM errors. No sample of the sign-off run stayed low, as the 4.1 mV above shows.

Results
-------

The figures below come from ``signoff run signoff/padbuf.toml`` on 2026-12-24 with signoff 1.6c. It ran on the schematic netlist at the seven locked corners, with 30 mismatch samples at tt for the thd_mismatch, gain_mismatch and offset rows and at every corner for cm_error, and ended SIGNOFF OPEN. The binding rows are judged on the extracted layout, and a row met here is still open, and each open row stands in ``signoff/pending`` with its schematic figure. The benches run with ``rshunt`` of 1 TOhm on each node, because the DC solution failed at one ss_cold mismatch sample without it. The run notes that at least one operating point of the ``op`` bench converged only through the transient fallback of ngspice.

.. list-table::
   :header-rows: 1
   :widths: 20 20 14 16 30

   * - Row
     - Limit
     - Worst on the schematic
     - Corner
     - Status
   * - gain_3mhz
     - -0.1 to 0.1 dB
     - +0.073 dB
     - ff_hot
     - met
   * - bandwidth
     - at least 30 MHz
     - 54.0 MHz
     - ff_hot
     - met
   * - thd
     - at most -60 dB
     - -43.9 dB
     - ff_cold
     - missed
   * - noise
     - at most 300 uV
     - 272.2 uV
     - ss_hot
     - met
   * - cm_error
     - -20 to 20 mV, 3 sigma
     - -4.07 mV
     - ss_cold
     - met
   * - supply_current
     - at most 1.5 mA
     - 1.315 mA
     - ff_hot
     - met
   * - cm_phase_margin
     - at least 45 deg
     - 54.6 deg
     - ff_hot
     - met
   * - startup
     - at most 5 us
     - 3.83 us
     - ff_hot
     - met
   * - gain_3mhz_5k
     - -0.1 to 0.1 dB
     - -0.637 dB
     - ss_cold
     - missed
   * - bandwidth_5k
     - at least 30 MHz
     - 7.66 MHz
     - ss_cold
     - missed
   * - thd_5k
     - at most -60 dB
     - -44.0 dB
     - ff_cold
     - missed
   * - thd_mismatch
     - at most 0.1 %, mean plus 3 sigma
     - 0.433 %
     - tt
     - missed
   * - gain_mismatch
     - -0.1 to 0.1 dB, 3 sigma
     - +0.070 dB
     - tt
     - met
   * - phase_margin (stretch)
     - at least 60 deg
     - 61.0 deg
     - ff_cold
     - met
   * - offset (stretch)
     - -5 to 5 mV, 3 sigma
     - -56.6 mV
     - tt
     - missed
   * - area (stretch)
     - at most 40000 um2
     -
     -
     - not measured, no layout
   * - gain_3mhz_175c (stretch)
     - -0.1 to 0.1 dB
     - +0.094 dB
     - ff_hot at 175 C
     - met
   * - bandwidth_175c (stretch)
     - at least 30 MHz
     - 48.3 MHz
     - ff_hot at 175 C
     - met
   * - cm_error_175c (stretch)
     - -20 to 20 mV
     - 0.28 mV, without mismatch
     - ff_hot at 175 C
     - met
   * - supply_current_175c (stretch)
     - at most 1.5 mA
     - 1.317 mA
     - ff_hot at 175 C
     - met
   * - thd_175c (stretch)
     - at most -60 dB
     - -49.3 dB
     - ff_hot at 175 C
     - missed
   * - noise_175c (stretch)
     - at most 300 uV
     - 299.999 uV
     - ss_hot at 175 C
     - met, at the limit
   * - dc_slope (stretch)
     - at least 0.99
     - 0.9970
     - ff_cold
     - met
   * - line_step (stretch)
     - at most 1 us
     - 1.60 us
     - ss_hot
     - missed
   * - load_step (stretch)
     - at most 1 us
     - 1.65 us, the only corner that settles
     - ff_cold
     - missed

The gain_3mhz_5k, bandwidth_5k and thd_5k rows are added by the project. They repeat the ``ac`` and ``thd`` benches with 5 kOhm in each input lead. The thd_mismatch and gain_mismatch rows are the project's too, with the specification's limits. THD is judged there as a linear figure in percent, because THD in dB is skewed over mismatch. ``make mc SAMPLES=N CORNER=C`` runs the ``thd`` and ``ac`` benches over N samples at any locked corner.

Misses and open work
--------------------

The layout of ``padbuf`` is not built. DRC, LVS, extraction and the area row wait for it, and ``padbuf_core`` will need its own layout entry in the sign-off configuration. The open sense resistor, the second planted fault, is not built. The halved output stage is planted by ``tests/faults/output_stage_halved.patch``, which halves the drivers and sinks where the sizing emits them and keeps the compensation. SECDA predicts that the gain at 3 MHz, the bandwidth, THD and the phase margin fail with it (0.31 dB and 28.3 MHz at ss_hot, for example, in the *Sizing record of padbuf*). With the fault the ``ac`` bench reads 0.313 dB and 28.4 MHz there on the schematic, so the fault entry on the gain row catches it. The entry on the THD row catches nothing, because the bench reads -43.9 dB at ff_cold without the fault, already past the row's -60 dB. With the fault it reads -42.0 dB there, against SECDA's -57.7 dB for the halved design.

Both 5 kOhm rows miss because of the input pole ``Rs (Cff + Cin)``. Each input lead carries the gates of the input cell (1.56 pF at tt in the *Sizing record of padbuf*, with pair devices of L 10 um) and one ``CF`` of 1.76 pF, which puts the pole below 10 MHz. The gate area comes from the sizing of ``gm_cell``, and a smaller ``CF`` would leave more of the Miller current to the cells, which costs THD. SECDA predicted both misses (7.58 MHz and -0.65 dB at ss_cold), and the bench agrees within 0.1 MHz and 0.02 dB.

THD misses at every corner, by 9 to 16 dB, and almost all of it is the third harmonic. SECDA predicted -64.8 dB at its worst corner, so its model misses the cause. The DC transfer is flat (dc_slope above), so the distortion is dynamic. At tt the output common mode carries a 6 MHz ripple of about 136 mV peak to peak, because the cells' source nodes swing between 0.28 and 0.85 V at the signal peaks and their tails and source capacitance turn that into common-mode current at twice the signal frequency. The common-mode loop crosses over near 5 MHz and cannot hold it. The feedback cell sees the ripple on its gates and the input cell does not, so the two cells' currents stop cancelling. ``tclsh blocks/padbuf/thd_study.tcl`` reruns the tt ``thd`` deck of the sign-off run as built (-48.8 dB, third harmonic -49.0 dB), with ideal 100 uA tails in both cells (-59.2 dB), and with the output common mode added to both inputs so that both cells see it (-57.9 dB). The transconductor study records this as the second attempt on THD, with what a third would change.

The line and load stretch rows miss through the common-mode loop. After the 300 mV supply step the output common mode moves by 220 to 261 mV and rings back through the slow loop. A 100 uA step out of ``voutp`` needs about 23 uA more from each steered load, more than their 15 uA, so ``cmo`` runs to ``vdd`` and the differential output does not come back within 2 mV at six corners, which voids those runs.

The offset stretch row misses at -56.6 mV at 3 sigma over 30 samples at tt. It is attributed to the first-stage load halves of L 0.45 um. A current error between the halves on ``xp`` and ``xn`` must be balanced by the cells, and the small transconductance of the long pairs refers it to the input as a large voltage. No run has yet split the offset by device group, and SECDA has no offset prediction for the buffer.

The opening paragraph of the *Sizing record of padbuf* lists the rows that SECDA itself finds missed for the chosen design:

- bandwidth_rs and gain_3mhz_rs, its predictions of the two 5 kOhm rows above
- thd_mismatch, 0.145 % at 3 sigma against 0.1 %, and gain_mismatch, 0.104 dB against 0.1 dB, both worst over the corners
- input_pole, the ratio of the input pole through 5 kOhm to the bandwidth, 0.12 against a least of 5
- cm_inner_loop, 0.575 at ss_cold against at most 0.5

The inner loop is the positive feedback of the output common mode through the tails of the feedback cell. A higher output common mode raises their common source and with it their current, which pulls ``xp`` and ``xn`` down and turns the drivers further on. SECDA bounds the DC gain of this loop, with the error amplifier path cut, at 0.5, and the chosen design reaches 0.575 at ss_cold.

Rule for the parts not built yet
--------------------------------

This rule comes from the second case of the second review (SR2 in *Design review findings*) and still applies.

- The crossing study (slow transistors with best-case passives, fast ones with worst-case) must run the ``cmloop``, ``ac`` and ``startup`` benches of ``padbuf`` at every crossed case. The operating point alone cannot show a compensation zero that has moved away from the output pole. The study is not built.
