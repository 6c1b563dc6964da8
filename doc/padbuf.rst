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

``padbuf`` holds one instance of ``padbuf_core`` and closes its three loops. The core brings out the nets at which each loop can be broken, and ``padbuf`` ties them as in the table. The ``loop``, ``cmloop`` and ``fastloop`` testbenches use ``padbuf_core`` directly and break one loop with a probe, with the other two closed.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Core ports
     - Tied in ``padbuf`` to
     - Loop
   * - ``fbp``, ``fbn``
     - ``voutp``, ``voutn``
     - differential loop, broken by the ``loop`` bench
   * - ``cmin``
     - ``vcm``
     - slow common-mode loop through ``XCM``, broken by the ``cmloop`` bench
   * - ``fcap``
     - ``kf``
     - fast common-mode path, broken by the ``fastloop`` bench

The buffer is a differential difference amplifier with unity feedback. The input cell ``XIN`` sees ``vinp - vinn`` and the feedback cell ``XFB`` sees ``voutp - voutn``. Both are ``gm_cell`` transconductors (described in *Transconductor study*), each with two unbalanced NMOS pairs of L 4 um and two tails biased from ``ibias``. The outputs of ``XFB`` are crossed, and the two currents subtract at the first-stage nodes ``xp`` and ``xn``. The loop drives the outputs until the feedback cell matches the input cell. The gain is therefore set by the match of the two cells, and their nonlinearities cancel to first order.

The first-stage loads come in halves. ``ML1`` and ``ML2`` feed ``xp`` and ``ML3`` and ``ML4`` feed ``xn``, and on each node one half is gated by ``xp`` and the other by ``xn``. A differential signal raises one half as much as it lowers the other, and the loads present no differential conductance. For the common mode they act as a diode and set the level of both nodes. The steered loads ``MS1`` and ``MS2`` add about 50 uA to each node, and their gate ``cmo`` is driven by ``XCM`` (``cmfb_amp``). The fixed halves carry the rest of the two tail currents, about 148 uA a node at tt.

The second stage has PMOS drivers ``MD1`` and ``MD2`` with their gates on ``xp`` and ``xn``, and NMOS sinks at about 350 uA a side. PMOS drivers suit the first-stage nodes, which sit one VSG below ``vdd``. Each output's sink is split in two. The fixed sinks ``MK1`` and ``MK2`` (L 4 um) sit on the bias ``vbs``, and the fast sinks ``MF1`` and ``MF2`` (L 2 um) sit on the node ``kf`` and carry about 245 uA of the 350 uA. A series ``RZ`` and ``CC`` runs from each first-stage node to its output (``RZ1``, ``CC1`` from ``xp`` to ``voutp``). The feedforward capacitors ``CF1`` (``vinn`` to ``xp``) and ``CF2`` (``vinp`` to ``xn``) inject the Miller current from the input. The cells need not supply it, which keeps their error at 3 MHz small.

The fast sinks form the fast common-mode path. Two rppd segments ``RF1`` and ``RF2`` feed ``kf`` from ``vbs``, so at DC the fast sinks are biased like the fixed ones. ``CK1`` runs from ``voutp`` and ``CK2`` from ``voutn`` to ``fcap``, which ``padbuf`` ties to ``kf``. The two capacitors meet at one node, so a differential signal cancels there and only the output common mode reaches the fast sinks. When both outputs rise, ``kf`` rises with them and the fast sinks pull them back down. The path holds the outputs at twice the signal frequency, where the slow loop through ``XCM`` has little gain. ``RF1`` and ``RF2`` with the two capacitors and the fast sinks' gates set a high-pass corner of 0.5 MHz at ``kf``. Below it the path no longer holds the outputs but makes each of them look like a common-mode capacitance of 2 gm_f R_f C_f, which matters at start-up (see below).

The sense string averages the outputs. Four rppd segments ``RS1`` to ``RS4`` run from ``voutp`` to ``vcm`` and ``RS5`` to ``RS8`` from ``voutn``, and ``CS1`` and ``CS2`` bridge the two sides. The start-up guard ``MG1`` to ``MG4`` pulls ``xp`` and ``xn`` down while ``vcm`` is low, and ``MG5``, on the same gate ``gs``, holds ``kf`` at ``vbs`` meanwhile. The bias legs ``MB1`` to ``MB9`` make the bias voltages from the current into ``ibias``.

The sizes below are those of the *Sizing record of padbuf* and the schematic written from it. The bench figures on this page come from the sign-off run of the first version of this design, whose narrow devices had four fingers, as Results explains. The search tried 28 candidates over the cells of ``gm_cell`` and the buffer's own axes, and chose pairs of L 4 um with a narrow device of 4.5 um (18 um2 of gate) and a width ratio of 9, tails of 1200 / 3 um at 100 uA, an output current of 350 uA, a driver length of 0.45 um, ``CF`` at 0.85 times ``CC``, a fast share of 0.7 and a fast-path corner of 0.5 MHz.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Devices
     - Size
     - Role
   * - ``XIN``, ``XFB``
     - ``gm_cell``, pairs 4.5 / 4 um (two fingers) and 40.5 / 4 um (18 fingers), tails 1200 / 3 um
     - input and feedback transconductors, four tails of about 100 uA
   * - ``ML1`` to ``ML4``
     - PMOS 40.5 / 0.45 um each
     - fixed first-stage loads, common mode only
   * - ``MS1``, ``MS2``
     - PMOS 137.2 / 2 um
     - steered loads, gate on ``cmo``
   * - ``MD1``, ``MD2``
     - PMOS 185 / 0.45 um
     - output drivers
   * - ``MK1``, ``MK2``
     - NMOS 185 / 4 um
     - fixed output sinks, gate on ``vbs``
   * - ``MF1``, ``MF2``
     - NMOS 220.5 / 2 um
     - fast output sinks, gate on ``kf``
   * - ``RZ1``, ``RZ2``
     - rppd 1 / 18.13 um, 4.76 kOhm
     - zero resistors
   * - ``CC1``, ``CC2``
     - cap_cmim 23.4 x 23.4 um, 0.84 pF
     - Miller capacitors
   * - ``CF1``, ``CF2``
     - cap_cmim 21.55 x 21.55 um, 0.71 pF
     - feedforward capacitors
   * - ``RF1``, ``RF2``
     - rppd 0.5 / 45.52 um each, 47.1 kOhm in series
     - feed of ``kf`` from ``vbs`` through ``kf_mid``
   * - ``CK1``, ``CK2``
     - cap_cmim 36.25 x 36.25 um, 2 pF
     - coupling capacitors from ``voutp`` and ``voutn`` to ``fcap``
   * - ``RS1`` to ``RS8``
     - rppd 0.5 / 457.21 um, 940 kOhm a side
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
   * - ``MG5``
     - NMOS 2 / 0.45 um
     - guard switch from ``kf`` to ``vbs``
   * - ``MB1``, ``MB2``
     - NMOS 240 / 3 um, 12.45 / 1 um
     - diodes at ``ibias``, giving the tail gate ``vbt`` and the cascode gate
   * - ``MB3``, ``MB4``
     - NMOS 240 / 3 um, 12.45 / 1 um
     - cascoded 20 uA leg into the PMOS diode
   * - ``MB5``, ``MB6``, ``MB8``
     - PMOS 54.45, 54.45, 31.15 / 2 um
     - PMOS diode ``vbp`` and its copies to ``XCM`` and to the sinks
   * - ``MB7``, ``MB9``
     - NMOS 35.6 / 4 um, 20 / 4 um
     - diodes for the tail of ``XCM`` and for the sinks

DC levels
---------

The table gives the levels at tt, 27 C and 3.3 V with 20 uA into ``ibias``, both inputs and ``vref`` at 1.65 V and no differential input. The *Sizing record of padbuf* gives only the levels that size a device. The bias levels come from the ``op`` bench of signoff run signoff/padbuf.toml of 2026-12-25 on the schematic, which prints its initial solution at tt with both outputs held at 0 V before it releases them. The bias legs and the input cell's common source do not depend on the outputs, so their levels hold for normal operation. The levels that do depend on the outputs (the first-stage nodes, the nodes of ``XCM`` and the guard gate) were not taken again for this design, and the table names what sets them without a figure where neither source gives one.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Node
     - Voltage
     - Set by
   * - ``vbt``
     - 0.614 V
     - ``MB1`` carrying 20 uA, the gate of the four tails and of ``MB3``
   * - ``ibias``
     - 1.551 V
     - ``MB2`` stacked on ``MB1``, the gate of the cascode ``MB4``
   * - ``nl``
     - 0.620 V
     - the cascode ``MB4``, which holds ``MB3`` near the VDS of ``MB1``
   * - ``vbp``
     - 2.436 V
     - the PMOS diode ``MB5`` at 20 uA
   * - ``vbs``
     - 0.801 V
     - the diode ``MB9``, fed 11.5 uA by ``MB8``, the gate of the fixed sinks
   * - ``kf``
     - 0.801 V
     - ``RF1`` and ``RF2`` from ``vbs``, which carry no DC current, the gate of the fast sinks
   * - ``vbc``
     - 0.799 V
     - the diode ``MB7``, fed by ``MB6``, the tail bias of ``XCM``
   * - ``tail``
     - 0.484 V
     - the common sources of the input cell with its gates at 1.65 V
   * - ``xp``, ``xn``
     - 2.482 V
     - the VSG of the loads (0.818 V in the sizing record), at which the drivers are sized to carry the 350 uA of the sinks
   * - ``cmo``
     - 2.436 V
     - ``XCM``, at the VSG of 0.864 V (sizing record) that sets ``MS1`` and ``MS2`` to 50 uA each
   * - ``nd``
     - not taken
     - the mirror diode inside ``XCM``
   * - ``amp_tail``
     - not taken
     - the tail node of ``XCM`` with its inputs at 1.65 V
   * - ``gs``
     - not taken
     - ``MG3`` pulling the guard gate down with ``vcm`` at 1.65 V, so ``MG1``, ``MG2`` and ``MG5`` are off
   * - ``voutp``, ``voutn``, ``vcm``
     - 1.650 V
     - the common-mode loops, which make ``vcm`` equal to ``vref``

SECDA predicts 1.196 mA from ``vdd`` including the 20 uA reference at tt (*Sizing record of padbuf*). The ``op`` bench measures 1.198 mA at tt in signoff run signoff/padbuf.toml of 2026-12-25 on the schematic, and reads within 4 uA of SECDA at every corner.

Differential loop
-----------------

SECDA's figures in this section and the next come from the *Sizing record of padbuf*, and the bench figures from the same sign-off run. The loop is a two-stage Miller amplifier. The feedback cell drives the first-stage capacitance ``C1`` and the drivers drive the load with ``CC`` splitting the poles. The driver width comes from the tables at the VSG of the loads, and ``C1`` counts the gate capacitance of the driver as the tables give it, together with the drains of the cells and the loads, the gates of the loads, the guard switch and ``CF``. SECDA predicts a crossover of 28.1 MHz at tt, between 20.8 MHz at ss_hot and 34.8 MHz at ff_cold, and the ``loop`` bench measures 28.5 MHz at tt.

``CC`` is the least value for which the phase margin reaches 61 deg at every corner, found by bisection, which gives 0.84 pF. The target sits 1 deg above the 60 deg stretch row to leave room for the model against the ``loop`` bench. For each ``CC``, ``RZ`` is tried at 0.2 to 1.0 times the value that puts the zero on the output pole at ff_cold, where the poles are closest, and the factor with the largest least margin is kept. A larger ``RZ`` would raise the crossover into the lag of the cells. The factor 0.5 was kept, which makes ``RZ`` 4.76 kOhm. ``CF`` is 0.85 times ``CC``, or 0.71 pF.

Near the crossover the cells cannot be treated as pure transconductances. Their pair devices are 4 um long, and at tt their transadmittance lags by 4.6 deg at 10 MHz and 10.2 deg at 30 MHz. The tables hold no transcapacitances, so SECDA runs an ngspice AC analysis of the sized ``gm_cell`` at each corner with its drains held at the level of ``xp``, and the loop model takes the transadmittance and the input admittance from it. With that model SECDA predicts its least phase margin, 61.6 deg, at ff_cold, and the ``loop`` bench measures 61.2 deg there, the least of the seven corners. The page *Pad buffer: predictions against the benches* lists SECDA's figures beside the bench figures at tt, ss_cold and ss_hot. Phase margin agrees within 0.7 deg, bandwidth within 0.6 MHz and the gain at 3 MHz within 0.004 dB.

Common-mode loops
-----------------

Two loops hold the output common mode. The slow loop through ``XCM`` sets the level at DC, and the fast path through ``CK1`` and ``CK2`` holds it in a band around twice the signal frequency.

``XCM`` compares ``vcm`` with ``vref`` and drives the gates of the steered loads. If ``vcm`` rises, ``cmo`` falls, the steered loads supply more current, ``xp`` and ``xn`` rise and the drivers pull the outputs back down. The slow loop passes through the error amplifier, the first stage and the output stage, and ``CC`` splits its poles as it does in the differential loop. The error amplifier has a lag network at its output, a series rppd and cap_cmim to ``vss`` (14.2 kOhm and 11.2 pF in the *Sizing record of cmfb_amp*). Above the 1 MHz zero of that network the amplifier has a proportional gain of 2, and below it the gain rises to the DC gain of the amplifier, which corrects any imbalance between the tails and the loads at DC.

The sense resistors must load the outputs lightly. Each side is 940 kOhm, which keeps its conductance below 5 % of the least output conductance over the corners. Such a resistor would form a pole inside the loop with the gates of the error amplifier and the guard sensor on ``vcm``. ``CS1`` and ``CS2`` (0.3 pF each) make the divider capacitive above about 560 kHz, and SECDA includes the whole sense network in its common-mode model.

The fast path is a loop of its own, from the outputs through ``CK1`` and ``CK2`` to ``kf``, the fast sinks and back to the outputs. Its loop gain is band-pass. The coupling capacitors block it at DC, so it rises through 1 above the 0.5 MHz corner at ``kf`` and falls through 1 again at 23.6 to 34.4 MHz on the ``fastloop`` bench. The bench breaks it between ``fcap`` and ``kf`` with the slow loop closed and reads the margin at both crossings. The fast_phase_margin row (at least 45 deg, a row of the project's own) takes the lesser of the two, which is the margin at the falling crossing at every corner of the run. SECDA models both loops together and gives the fast path a peak loop gain of 4.7 at tt. At 6 MHz it puts the output common mode at 0.35 of what it would be without the path, for the same common-mode current from the cells (cm_hold_6mhz at tt).

The two loops hand over near the slow loop's crossover. On the benches the fast path's gain rises through 1 close to the slow loop's crossover at every corner (0.95 to 1.83 MHz against 0.92 to 1.87 MHz). The ``cmloop`` bench measures the slow loop with the fast path closed, and the table compares SECDA with the benches at tt, ss_cold and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt SECDA
     - tt bench
     - ss_cold SECDA
     - ss_cold bench
     - ss_hot SECDA
     - ss_hot bench
   * - slow loop crossover (MHz)
     - 1.31
     - 1.33
     - 1.34
     - 1.34
     - 0.91
     - 0.92
   * - slow loop phase margin (deg)
     - 105.6
     - 105.7
     - 114.0
     - 113.5
     - 100.4
     - 100.2
   * - fast path, rising crossing (MHz)
     - 1.39
     - 1.35
     - 1.46
     - 1.37
     - 0.96
     - 0.95
   * - fast path, falling crossing (MHz)
     - 31.2
     - 29.5
     - 36.6
     - 34.4
     - 25.9
     - 24.7
   * - fast path phase margin (deg)
     - 99.2
     - 92.1
     - 99.5
     - 93.2
     - 100.4
     - 93.7
   * - output common mode under the load step (mV)
     - -0.23
     - -0.30
     - -0.16
     - -0.43
     - -0.31
     - -0.39

SECDA places the slow loop's crossover within 0.02 MHz of the bench at tt, ss_cold and ss_hot and its margin within 0.5 deg. The fast path's rising crossing reads 1 to 6 % high, its falling crossing 5 to 6 % high and its margin 6.3 to 7.1 deg high. The cause of the margin error is not located yet. The least margins of the run are 94.2 deg for the slow loop at ff_hot (SECDA 93.6 deg) and 90.5 deg for the fast path at ff_cold (SECDA 98.0 deg), against 45 deg.

An earlier model put both low crossings 1.5 to 1.9 times higher than the benches. Five parts it lacked pull them down, and the model now carries each of them. ``vbs`` is a node of its own (the diode ``MB9`` with the fixed sinks' gates), so that ``RF1`` and ``RF2`` feed the fast path's current into it and not into a ground. The sense string's rppd has a substrate capacitance of about half the sense capacitors' value, which an ngspice AC run of one segment at each corner gives and the model spreads along the string. In common mode the feedback cell's sources follow the outputs, and the cell draws current from ``xp`` and ``xn`` through its source capacitance. A second AC run of the sized ``gm_cell`` with both gates driven gives that draw over frequency. The sinks' gate-drain capacitance bridges each output to ``kf`` and ``vbs``, and an AC run of the drawn many-finger sinks reads it about half as high again as the single-finger tables. The fast path's loop gain is taken by double injection (Tian's method) between the capacitors' node and the fast sinks' gates, as the ``fastloop`` bench reads it, because a break that leaves out the gates' load reads another gain. ``tests/loop.test`` checks the double injection against gm / (yo + yg) on a two-node network with the probe both ways round, the rppd string against the closed form of an RC line, and the feedback cell's measured common-mode draw against the scalar model it replaces.

Below its corner the fast path turns into a capacitance. A slow change of the output common mode drives a current of 2 C_f dv/dt through ``CK1`` and ``CK2`` into ``RF1`` and ``RF2``, and the voltage it makes at ``kf`` turns the fast sinks further on. Each output then shows a common-mode capacitance of C_eff = 2 gm_f R_f C_f, which the slow loop must move. With R_f 47.1 kOhm and C_f 2 pF, C_eff is 382 pF at tt, between 264 pF at ff_hot and 506 pF at ss_cold, or about 76 times the 5 pF load.

The steered loads must have the range for two things. A load step takes common-mode current from the outputs, which the steered loads have to give up (load_needed in the *Sizing record of padbuf*, 21.3 uA a side at tt for the 100 uA step). And a current error in the tails, the bias legs, the sinks, the drivers or the fixed loads shifts the balance at ``xp`` and ``xn``, and only the steered current can restore it. SECDA sums the Pelgrom terms of those devices (the shared bias devices whole, those of one side by half) and divides the steered current by the load step's part plus 3 sigma of the fixed load current (steer_range in the record). Below 1 the loop runs out of steered current. With 50 uA a side the least range is 1.47, at ss_cold, where the steered current falls to 40.9 uA. With this range the ``op`` bench finds the output common mode within 3.70 mV of ``vref`` at 3 sigma over 30 mismatch samples, worst at ss_cold, against the 20 mV row. Under the load step the ``load`` bench finds it 0.23 to 0.43 mV below ``vref`` at every corner (cm_error_load, a row of the project's own with the same limits), and SECDA predicts 0.16 to 0.33 mV below.

After the load bench's step the output common mode dips and recovers. SECDA estimates the dip as the step's 50 uA a side times the peak of the outputs' common-mode impedance with both loops closed (load_dip in the *Sizing record of padbuf*), and the recovery as the amplifier's slew of its lag capacitor over the steered current's change plus the slow loop's settling from the dip into 2 mV at its crossover (load_recover). In the sign-off run the bench reads a dip of -34.3 mV at tt and -29.8 mV at ss_cold, against SECDA's -35.0 and -30.7 mV, and a recovery of 1.36 and 0.77 us, against SECDA's 0.38 and 0.36 us. The recovery reads 2.2 to 3.6 times short, and its missing part is not located yet.

Start-up
--------

With both outputs at ``vss`` the feedback cell is off and the error amplifier turns the steered loads off. If the fixed loads can out-source the input cell, ``xp`` and ``xn`` then stay at ``vdd`` with the drivers off, which is a second stable state. The guard breaks it. ``MG4`` pulls the gate ``gs`` up with 1 uA and the sensor ``MG3`` pulls it down once ``vcm`` is high, so ``MG1`` and ``MG2`` are on while ``vcm`` is low and off in normal operation. SECDA checks at each corner that the switches sink twice the fixed load current with ``vcm`` at 1.0 V and leak less than 100 nA with ``vcm`` at 1.4 V.

``MG5`` is on while the guard is on and holds ``kf`` at ``vbs``. Without it the rising outputs would lift ``kf`` through ``CK1`` and ``CK2``, and the fast sinks would pull against the rise from the start. Once ``vcm`` passes the guard's trip level of 1.2 V, ``MG5`` opens and the slow loop lifts the outputs the rest of the way to ``vref`` through C_eff. SECDA's start-up estimate adds three parts. The first is the 2 us by which the late copy of the ``startup`` bench gets its inputs. The second is the lift from 1.2 V to 1.65 V. The steered load of each side turns off, and the mirror of fixed loads and driver passes that current on to the output, scaled up (I_push, 115 uA at tt), where it charges C_eff, ``CC`` and the output node. The third is the slow loop's settling into the 20 mV band at its crossover.

Two benches look for the second state. The ``startup`` bench ramps ``vdd`` from 0 in 1 us for two copies of the buffer. One copy gets its inputs and ``vref`` with the supply, and the other gets them 2 us later. The figure is the time from the end of the ramp until the output common mode of both copies stays within 20 mV of 1.65 V. About 2 us of it is the wait for the late reference. The ``op`` bench solves the operating point and then releases both outputs from 0 V in a 10 us transient, and it reports the larger of the two common-mode errors. No sample of the sign-off run stayed low, as the 3.70 mV above shows.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Lift, SECDA (us)
     - Estimate, SECDA (us)
     - ``startup`` bench (us)
     - Bench over estimate
   * - tt
     - 1.52
     - 3.89
     - 4.14
     - 1.06
   * - ss_cold
     - 2.44
     - 4.81
     - 4.45
     - 0.93
   * - ss_hot
     - 1.49
     - 4.04
     - 4.16
     - 1.03
   * - ff_cold
     - 1.39
     - 3.66
     - 4.33
     - 1.18
   * - ff_hot
     - 0.91
     - 3.32
     - 4.17
     - 1.26
   * - sf
     - 1.51
     - 3.89
     - 3.96
     - 1.02
   * - fs
     - 1.52
     - 3.90
     - 4.37
     - 1.12

The bench reads from 0.36 us shorter (ss_cold) to 0.86 us longer (ff_hot) than the estimate, and ``tests/padbuf.test`` holds the ratio at tt within 1.5. The worst figure of the run is 4.45 us at ss_cold, 0.55 us inside the 5 us row. SECDA's own target for the start-up time is 3 us, and the *Sizing record of padbuf* lists it as missed (4.81 us at ss_cold).

Results
-------

The figures below come from signoff run signoff/padbuf.toml of 2026-12-25 with signoff 1.6c, on the schematic, at the first version of the re-sized design, whose narrow devices were drawn as four fingers of 1.125 um. The kit's generator draws such fingers 1.13 um wide, and at that finger width the devices' gds reads 18 % above the tables, so the cell's matching and prediction checks failed. The signed-off design draws the narrow device as two one-finger units of 2.25 um and the wide one as 18 of them, with every other size unchanged. Its own run of ``signoff run signoff/padbuf.toml --only spec`` (same day) gives the figures of *Pad buffer: predictions against the benches* and of ``signoff/pending``, and differs from the figures below by at most 0.94 dB in THD and 4.1 uV in noise. The rows that pass and fail are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD, four fingers (dB)
     - THD, two fingers (dB)
   * - tt
     - -62.40
     - -62.39
   * - ss_cold
     - -59.72
     - -58.96
   * - ss_hot
     - -56.92
     - -57.20
   * - ff_cold
     - -55.97
     - -55.03
   * - ff_hot
     - -58.63
     - -58.99
   * - sf
     - -62.32
     - -62.44
   * - fs
     - -62.40
     - -62.23

 It ran on the schematic netlist at the seven locked corners, with 30 mismatch samples at tt for the thd_mismatch, gain_mismatch and offset rows and at every corner for cm_error. The binding rows are judged on the extracted layout, so a row met here is still open, and each open row stands in ``signoff/pending`` with its schematic figure. The run ended with the verdict FAIL. Besides the rows missed on the schematic, gain_mismatch had no pending row when it ran, and the pending rows of gain_3mhz_5k and bandwidth_5k held rows that the run met. ``signoff/pending`` has been brought up to date with the run's figures since. The benches run with ``rshunt`` of 1 TOhm on each node.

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
     - +0.056 dB
     - ff_hot
     - met
   * - bandwidth
     - at least 30 MHz
     - 55.1 MHz
     - ss_hot
     - met
   * - thd
     - at most -60 dB
     - -56.0 dB
     - ff_cold
     - missed
   * - noise
     - at most 300 uV
     - 287.8 uV
     - ss_hot
     - met
   * - cm_error
     - -20 to 20 mV, 3 sigma
     - -3.70 mV
     - ss_cold
     - met
   * - supply_current
     - at most 1.5 mA
     - 1.212 mA
     - ff_cold
     - met
   * - cm_phase_margin
     - at least 45 deg
     - 94.2 deg
     - ff_hot
     - met
   * - fast_phase_margin
     - at least 45 deg
     - 90.5 deg
     - ff_cold
     - met
   * - cm_error_load
     - -20 to 20 mV
     - -0.43 mV
     - ss_cold
     - met
   * - startup
     - at most 5 us
     - 4.45 us
     - ss_cold
     - met
   * - gain_3mhz_5k
     - -0.1 to 0.1 dB
     - -0.067 dB
     - ss_cold
     - met
   * - bandwidth_5k
     - at least 30 MHz
     - 34.0 MHz
     - ss_hot
     - met
   * - thd_5k
     - at most -60 dB
     - -52.9 dB
     - ff_cold
     - missed
   * - thd_mismatch
     - at most 0.1 %, mean plus 3 sigma
     - 0.182 %
     - tt
     - missed
   * - gain_mismatch
     - -0.1 to 0.1 dB, 3 sigma
     - +0.109 dB
     - tt
     - missed
   * - phase_margin (stretch)
     - at least 60 deg
     - 61.2 deg
     - ff_cold
     - met
   * - offset (stretch)
     - -5 to 5 mV, 3 sigma
     - +41.1 mV
     - tt
     - missed
   * - area (stretch)
     - at most 40000 um2
     -
     -
     - not measured, no layout
   * - gain_3mhz_175c (stretch)
     - -0.1 to 0.1 dB
     - +0.068 dB
     - ff_hot at 175 C
     - met
   * - bandwidth_175c (stretch)
     - at least 30 MHz
     - 49.1 MHz
     - ss_hot at 175 C
     - met
   * - cm_error_175c (stretch)
     - -20 to 20 mV
     - 0.10 mV, without mismatch
     - ff_hot at 175 C
     - met
   * - supply_current_175c (stretch)
     - at most 1.5 mA
     - 1.191 mA
     - ff_hot at 175 C
     - met
   * - thd_175c (stretch)
     - at most -60 dB
     - -55.2 dB
     - ss_hot at 175 C
     - missed
   * - noise_175c (stretch)
     - at most 300 uV
     - 319.9 uV
     - ss_hot at 175 C
     - missed
   * - dc_slope (stretch)
     - at least 0.99
     - 0.9969
     - ff_cold
     - met
   * - line_step (stretch)
     - at most 1 us
     - 2.16 us
     - ss_hot
     - missed
   * - load_step (stretch)
     - at most 1 us
     - 9 us or more, the run's lower bound
     - tt, ss_hot, ff_hot, sf, fs
     - missed

The next table gives the figures of the run at every locked corner. For cm_error it gives the lower and upper 3 sigma bounds over the 30 samples. A load_step of 9 us or more means that the differential output was still outside its band at the end of the run. These THD figures are on the schematics of the cells. With the extracted layouts of gm_cell and cmfb_amp, THD misses at every corner, tt, sf and fs included, because the drawn gm_cell adds unequal capacitance at its two common sources.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - gain_3mhz (dB)
     - +0.031
     - +0.012
     - +0.047
     - +0.024
     - +0.056
     - +0.030
     - +0.032
   * - bandwidth (MHz)
     - 69.9
     - 79.2
     - 55.1
     - 82.3
     - 55.9
     - 70.2
     - 69.6
   * - thd (dB)
     - -62.4
     - -59.7
     - -56.9
     - -56.0
     - -58.6
     - -62.3
     - -62.4
   * - noise (uV)
     - 222.8
     - 190.0
     - 287.8
     - 181.7
     - 275.3
     - 225.7
     - 219.8
   * - cm_error (mV, 3 sigma)
     - -3.58, +3.32
     - -3.70, +3.25
     - -3.62, +3.37
     - -3.59, +3.33
     - -3.52, +3.42
     - -3.65, +3.37
     - -3.55, +3.29
   * - supply_current (mA)
     - 1.198
     - 1.205
     - 1.188
     - 1.212
     - 1.192
     - 1.198
     - 1.198
   * - phase_margin (deg)
     - 64.7
     - 65.2
     - 68.5
     - 61.2
     - 62.5
     - 65.4
     - 64.0
   * - cm_phase_margin (deg)
     - 105.7
     - 113.5
     - 100.2
     - 108.3
     - 94.2
     - 105.4
     - 106.0
   * - fast_phase_margin (deg)
     - 92.1
     - 93.2
     - 93.7
     - 90.5
     - 90.7
     - 92.2
     - 92.1
   * - cm_error_load (mV)
     - -0.30
     - -0.43
     - -0.39
     - -0.24
     - -0.23
     - -0.30
     - -0.30
   * - startup (us)
     - 4.14
     - 4.45
     - 4.16
     - 4.33
     - 4.17
     - 3.96
     - 4.37
   * - gain_3mhz_5k (dB)
     - -0.041
     - -0.067
     - -0.042
     - -0.035
     - -0.010
     - -0.041
     - -0.040
   * - bandwidth_5k (MHz)
     - 40.9
     - 36.9
     - 34.0
     - 47.4
     - 39.4
     - 40.5
     - 41.5
   * - thd_5k (dB)
     - -63.4
     - -56.8
     - -62.3
     - -52.9
     - -64.4
     - -64.2
     - -62.6
   * - dc_slope
     - 0.9989
     - 0.9981
     - 0.9991
     - 0.9969
     - 0.9991
     - 0.9990
     - 0.9989
   * - line_step (us)
     - 1.70
     - 1.91
     - 2.16
     - 1.35
     - 1.53
     - 1.70
     - 1.70
   * - load_step (us)
     - 9 or more
     - 0.038
     - 9 or more
     - 0.018
     - 9 or more
     - 9 or more
     - 9 or more

The gain_3mhz_5k, bandwidth_5k and thd_5k rows are added by the project. They repeat the ``ac`` and ``thd`` benches with 5 kOhm in each input lead. The thd_mismatch and gain_mismatch rows are the project's too, with the specification's limits. THD is judged there as a linear figure in percent, because THD in dB is skewed over mismatch. The fast_phase_margin and cm_error_load rows are also the project's. ``make mc SAMPLES=N CORNER=C`` runs the ``thd`` and ``ac`` benches over N samples at any locked corner.

Short runs on the best candidates
---------------------------------

The model alone does not pick the design, because its THD can read several dB away from the bench, and in either direction. After the search, SECDA takes the best candidate of each of the three best cells (A, B and C, in the search's order), sets its sizes into the schematic's netlist of ``padbuf_core`` and runs the short bench decks on it. These are ``thd`` at tt, ff_cold, ss_cold and ss_hot, ``startup`` at all seven corners, ``ac_rs`` at ss_cold, ``thd_rs`` at ss_cold through 0, 1, 2 and 5 kOhm a lead, and the two-cell deck of ``gm_cell`` over 30 mismatch samples at tt. Each two-cell deck sets its own seed (``.options seed=1`` to ``30``), so the draws repeat from run to run. A seed set in ``.spiceinit`` would leave them free. The benches' figures then take the model's place in the rows where they ran, THD through 5 kOhm becomes a row of its own, and the pick runs over the rows again. When no candidate meets every row, the rows named in ``rows_last`` of ``padbuf.spec`` (bandwidth_rs, gain_3mhz_rs and input_pole) are given up first, so they weigh only between candidates that tie on the others. The *Sizing record of padbuf* says which candidate each step (THD, start-up, 5 kOhm, static mismatch) would choose and why, and which one the pick takes.

Every run goes to ngspice on one thread, as many at once as ``JOBS``, and prints its figures as ``name = value`` lines. A run that prints an ngspice error, lacks a figure or prints one that is not a number fails the sizing. Each transient is stopped after 100000 accepted time points with ngspice's ``stop after``, which the parse takes as a failure, so a run that would not finish ends as an error and never as a pass. The figures are committed with the sources, one line a run, under the SHA-256 of the deck and the netlist it includes, and a sizing runs only the decks whose hash is not there. A clean clone with unchanged sizes therefore runs none. ``make short`` drops the committed figures and runs them all. The three candidates of this design have two tail currents and so share no two-cell deck, and they need 138 distinct runs. Their time and the decks' point counts were not taken again for this design.

The three candidates are these.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - Candidate
     - Pairs
     - Narrow device
     - Tails
     - Output current
     - ``CF`` over ``CC``
   * - A
     - L 4 um
     - 4.5 um, 18 um2
     - 1200 / 3 um, 100 uA
     - 350 uA
     - 0.85
   * - B
     - L 4 um
     - 7 um, 28 um2
     - 1200 / 3 um, 125 uA
     - 400 uA
     - 1.0
   * - C
     - L 6 um
     - 4.667 um, 28 um2
     - 1200 / 3 um, 125 uA
     - 400 uA
     - 0.85

The table gives their trade as the procedure prints it in the *Sizing record of padbuf*. A is the chosen design.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - A
     - B
     - C
   * - worst nominal THD, model at every corner (dB)
     - -53.30 (ff_cold)
     - -49.65 (ff_cold)
     - -55.13 (ff_hot)
   * - worst nominal THD, thd deck at its corners (dB)
     - -55.97 (ff_cold)
     - -51.55 (ff_cold)
     - -48.52 (ss_hot)
   * - static THD at 3 sigma at tt, solver (%)
     - 0.135
     - 0.124
     - 0.082
   * - static THD at 3 sigma at tt, two-cell bench (%)
     - 0.158
     - 0.141
     - 0.107
   * - static gain error at 3 sigma at tt, solver (dB)
     - 0.0638
     - 0.0555
     - 0.0512
   * - static gain error at 3 sigma at tt, two-cell bench (dB)
     - 0.0689
     - 0.0592
     - 0.0550
   * - input capacitance a lead, Cff and the cell's gates, worst corner (pF)
     - 1.045
     - 1.763
     - 1.248
   * - gain at 3 MHz through 5 kOhm, model (dB)
     - -0.072
     - -0.159
     - -0.097
   * - gain at 3 MHz through 5 kOhm, bench (dB)
     - -0.067
     - -0.152
     - -0.092
   * - bandwidth through 5 kOhm, model (MHz)
     - 34.7
     - 17.4
     - 24.9
   * - bandwidth through 5 kOhm, bench (MHz)
     - 36.9
     - 17.8
     - 25.7
   * - THD through 5 kOhm, bench (dB)
     - -56.84
     - -53.01
     - -65.78
   * - noise at ss_hot, model (uV)
     - 272.7
     - 220.8
     - 309.0
   * - worst start-up, model (us)
     - 4.81 (ss_cold)
     - 5.63 (ss_cold)
     - 5.69 (ss_cold)
   * - worst start-up, bench (us)
     - 4.45 (ss_cold)
     - 5.46 (ss_cold)
     - 5.54 (ss_cold)
   * - worst supply current, model (mA)
     - 1.209
     - 1.412
     - 1.406
   * - rows missed, model
     - 8
     - 11
     - 11
   * - rows missed, with the benches' figures
     - 9
     - 12
     - 11

The model and the benches disagree most on THD. The model puts C 1.8 dB ahead of A, and the ``thd`` deck puts it 7.5 dB behind, at ss_hot, where the model reads C's worst corner as ff_hot. The model reads A's worst figure 2.7 dB pessimistic, and C's 6.6 dB better than the deck's worst. On the decks' figures the THD, start-up and 5 kOhm steps all choose A. The static mismatch step chooses C (0.107 % of static THD at 3 sigma on the two-cell bench), although all three miss both mismatch rows. None of the three meets every row. With the benches' figures A misses 9 rows, or 8 with the rows given up first left out (input_pole is one of them), against 12 and 11 for B and C, so the pick takes A. The short runs therefore confirm the search's first choice here, but they turn the model's order of the three on THD. The static THD of the two-cell bench at 3 sigma reads 14 to 30 % above the solver's (0.158 % against 0.135 % for A), and the static gain error 7 to 8 % above it.

A's figures on the short runs equal those of the sign-off run, because they come from the same decks on the same netlist (THD -55.97 dB at ff_cold, start-up 4.45 us at ss_cold, 5 kOhm gain -0.067 dB and bandwidth 36.9 MHz at ss_cold, THD through 5 kOhm -56.84 dB at ss_cold).

Source resistance
~~~~~~~~~~~~~~~~~

As a datasheet figure we give the largest source resistance a lead at which THD holds -60 dB at ss_cold. It is found by running ``thd_rs`` at 0, 1, 2 and 5 kOhm on the chosen design and taking the largest resistance up to which every run holds the limit. In the short runs of the sizing of this design (``secda size padbuf`` of 2026-12-25, candidate A, in the *Sizing record of padbuf*) no resistance holds it, because THD misses -60 dB by 0.28 dB already from an ideal source. The datasheet figure is therefore none, and it stays open until THD at ss_cold meets its row from an ideal source.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Source resistance a lead
     - THD at ss_cold
   * - 0
     - -59.72 dB
   * - 1 kOhm
     - -58.98 dB
   * - 2 kOhm
     - -58.29 dB
   * - 5 kOhm
     - -56.84 dB

The run at 0 ohm repeats the ``thd`` deck at ss_cold with a source of its own, and the sizing requires the two to agree within 0.1 dB (here both read -59.72 dB). THD now falls steadily with the resistance, by 2.9 dB from 0 to 5 kOhm. This fits the narrow devices' nonlinear gate charge driven through the source resistance, which grows with their gate area, but no run has split the source's share from the buffer's own on this design.

Misses and open work
--------------------

The layout of ``padbuf`` is not built. DRC, LVS, extraction and the area row wait for it, and ``padbuf_core`` will need its own layout entry in the sign-off configuration. The open sense resistor, the second planted fault, is not built.

THD misses at four corners and meets at three. It reads -56.0 dB at ff_cold, -56.9 dB at ss_hot, -58.6 dB at ff_hot and -59.7 dB at ss_cold, and -62.3 to -62.4 dB at tt, sf and fs. These THD figures are on the schematics of the cells. With the extracted layouts of gm_cell and cmfb_amp, THD misses at every corner, tt, sf and fs included, because the drawn gm_cell adds unequal capacitance at its two common sources. SECDA's THD model, which carries the cells' common-mode current at twice the signal frequency, reads pessimistic against the run at all seven corners, by 1.1 dB at ss_hot to 3.7 dB at ss_cold (for example -59.6 dB at tt and -53.3 dB at ff_cold). ``tests/distortion.test`` holds the model within 3 dB of the bench at tt and ff_cold. Its cases that plant the model without the common-mode current stay as listed misses at this design, because the planted model also lands within 3 dB of the bench (-64.3 dB at tt and -56.2 dB at ff_cold), so the common-mode path reads overstated for the small pairs. The model's 2f ripple at tt is 1.9 dB high at ``xp`` and ``xn`` and 2.5 dB high at the outputs against the ``thd`` deck, which is the same overstatement. ``tclsh blocks/padbuf/thd_study.tcl CORNER`` was not rerun on this design, so its split of THD by cause is not known here. On the schematics of the cells, the corners that miss are the two cold ones and the two hot ones. The *Compensation probe* found that the hot corners want less pair overdrive than the cold ones, so that one fixed tail current cannot serve all seven, and a tail current that holds the overdrive over the corners is the lever it points to. That lever was not tried.

The static match of the cells now sets the mismatch rows. thd_mismatch reads 0.182 % at tt (mean plus 3 sigma of 30 samples), where the nominal figure is 0.076 %, and SECDA predicts 0.171 % at tt from the dynamic THD and the static THD at 3 sigma added in quadrature. The two-cell bench of the short runs reads 0.158 % of static THD at 3 sigma at tt on its own. gain_mismatch reads +0.109 dB at 3 sigma at tt (-0.048 to +0.109 dB) against 0.1 dB, and SECDA's own figure, worst over the corners, is 0.116 dB. The 18 um2 narrow devices that THD and the 5 kOhm rows want match worse than larger ones would, which is the conflict of review FC3 (*Design review findings*). The cell's own sign-off of the signed-off design (narrow devices in two fingers), signoff run signoff/gm_cell.toml of 2026-12-25 on the extracted layout, misses thd_mismatch with 0.171 % at ss_cold and ripple with 18.5 % at ff_cold, and meets gm0 with 110.5 uS at ss_hot against at least 110 uS.

THD through 5 kOhm misses at the two cold corners, -52.9 dB at ff_cold and -56.8 dB at ss_cold, and reads -62.3 to -64.4 dB at the other five. It carries the thd row's distortion at those corners with the source's share on top.

The gain and bandwidth rows through 5 kOhm are met (-0.067 dB at ss_cold and 34.0 MHz at ss_hot). Each input lead now carries 1.045 pF at its worst corner, the cell's gates and one ``CF`` of 0.71 pF, which puts the input pole near 30 MHz through 5 kOhm. SECDA predicts the bandwidth through 5 kOhm within 2.2 MHz of the bench and the gain at 3 MHz within 0.007 dB at tt, ss_cold and ss_hot. SECDA's own input_pole target, the input pole over the bandwidth, reads 0.39 against a least of 5, because the buffer's bandwidth is 55 to 82 MHz. The rows are met regardless, and input_pole is one of the rows given up first.

The line stretch row misses through the slow loop. After the 300 mV supply step the output common mode moves by 81 to 96 mV at its peak, and the slow loop, which must move C_eff on each output, pulls it back in 1.35 to 2.16 us (2.16 us at ss_hot).

The load stretch row misses at five corners. The output common mode holds within 0.43 mV under the 100 uA step at every corner (cm_error_load). At ss_cold and ff_cold ``voutp - voutn`` comes back within 2 mV in 0.038 and 0.018 us. At tt, ss_hot, ff_hot, sf and fs it ends 2.0 to 3.2 mV from its operating point at the end of the 10 us run, so settle_us reads its lower bound of 9 us. The remaining error is the differential output's and not the common mode's, and this run did not take it apart.

The offset stretch row misses at 41.1 mV at 3 sigma over 30 samples at tt (-37.0 to +41.1 mV). It is attributed to the first-stage load halves of L 0.45 um. A current error between the halves on ``xp`` and ``xn`` must be balanced by the cells, and the small transconductance of the pairs refers it to the input as a large voltage. No run has yet split the offset by device group, and SECDA has no offset prediction for the buffer.

Two of the 175 C stretch rows miss. THD reads -55.2 dB at ss_hot, as the thd row at the hot corners, and the noise reads 306.5 to 319.9 uV, worst at ss_hot, which was not taken apart. The gain at 3 MHz (+0.068 dB), bandwidth (49.1 MHz), output common mode (0.10 mV) and supply current (1.191 mA) at 175 C stay within their rows. At 27 C the noise row holds with 287.8 uV at ss_hot, and the ``noise`` bench reads 11.6 to 15.1 uV above SECDA at tt, ss_cold and ss_hot.

The halved output stage is planted by ``tests/faults/output_stage_halved.patch``, which halves the drivers and all four sinks (``MK1``, ``MK2``, ``MF1``, ``MF2``) where the sizing emits them and keeps the compensation. SECDA expects the gain at 3 MHz, the bandwidth, the phase margin and the bandwidth through 5 kOhm to fail with it (0.207 dB, 29.3 MHz and 54.2 deg at ss_hot, 49.5 deg at ff_cold), and predicts THD of -53.0 dB at ss_hot and -50.6 dB at ff_cold. In the full sign-off run of 2026-12-25 the patch did not apply to the sources of the run, so neither fault entry ran, and they were not rerun. The patch applies to the current sources. The entry on the THD row cannot catch the fault while the thd row fails without it (-56.0 dB at ff_cold).

In the sign-off run no operating point of the ``op``, ``dc``, ``thd`` and ``ac`` benches needed the transient fallback of ngspice. ngspice used gmin stepping in 11 of the 210 mismatch runs of the ``op`` bench (7 at ss_cold, 2 at ff_cold, 1 at sf and 1 at tt). The four decks still seed ngspice with ``.nodeset`` at the DC levels of the earlier design, which were not written again for this one, and ngspice ignores the entry for ``kf`` with a warning that the node does not exist (``kf`` is a port of the core, so ngspice knows it by the net of ``padbuf``). Both need mending before the seeds fit this design.

The opening paragraph of the *Sizing record of padbuf* lists the rows that SECDA itself finds missed for the chosen design. SECDA's targets sit inside the rows, so some of these rows are met on the bench.

- thd, -53.3 dB at ff_cold against -62 dB
- startup, 4.81 us at ss_cold against 3 us
- thd_mismatch, 0.283 % at 3 sigma against 0.1 %, and gain_mismatch, 0.116 dB against 0.1 dB, both worst over the corners
- input_pole, the ratio of the input pole through 5 kOhm to the bandwidth, 0.39 against a least of 5
- cm_inner_loop, 0.574 at ss_cold against at most 0.5
- cell_ripple, 40.3 against at most 13, and cell_thd_mismatch, 0.155 % against 0.1 %, the cell's own rows at the buffer's tail current

With the benches' figures in place it also misses thd_5k (-56.84 dB at ss_cold against -60 dB) and reads THD at -55.97 dB and start-up at 4.45 us.

The inner loop is the positive feedback of the output common mode through the tails of the feedback cell. A higher output common mode raises their common source and with it their current, which pulls ``xp`` and ``xn`` down and turns the drivers further on. SECDA bounds the DC gain of this loop, with the error amplifier path cut, at 0.5, and the chosen design reaches 0.574 at ss_cold.

Rule for the parts not built yet
--------------------------------

This rule comes from the second case of the second review (SR2 in *Design review findings*) and still applies.

- The crossing study (slow transistors with best-case passives, fast ones with worst-case) must run the ``cmloop``, ``ac`` and ``startup`` benches of ``padbuf`` at every crossed case. The operating point alone cannot show a compensation zero that has moved away from the output pole. The study is not built.
