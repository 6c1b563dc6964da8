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

The buffer is a differential difference amplifier with unity feedback. The input cell ``XIN`` sees ``vinp - vinn`` and the feedback cell ``XFB`` sees ``voutp - voutn``. Both are ``gm_cell`` transconductors (described in *Transconductor study*), each with two unbalanced NMOS pairs of L 10 um and two tails biased from ``ibias``. The outputs of ``XFB`` are crossed, and the two currents subtract at the first-stage nodes ``xp`` and ``xn``. The loop drives the outputs until the feedback cell matches the input cell. The gain is therefore set by the match of the two cells, and their nonlinearities cancel to first order.

The first-stage loads come in halves. ``ML1`` and ``ML2`` feed ``xp`` and ``ML3`` and ``ML4`` feed ``xn``, and on each node one half is gated by ``xp`` and the other by ``xn``. A differential signal raises one half as much as it lowers the other, and the loads present no differential conductance. For the common mode they act as a diode and set the level of both nodes. The steered loads ``MS1`` and ``MS2`` add about 50 uA to each node, and their gate ``cmo`` is driven by ``XCM`` (``cmfb_amp``). The fixed halves carry the rest of the two tail currents, about 148 uA a node at tt.

The second stage has PMOS drivers ``MD1`` and ``MD2`` with their gates on ``xp`` and ``xn``, and NMOS sinks at about 400 uA a side. PMOS drivers suit the first-stage nodes, which sit one VSG below ``vdd``. Each output's sink is split in two. The fixed sinks ``MK1`` and ``MK2`` (L 4 um) sit on the bias ``vbs``, and the fast sinks ``MF1`` and ``MF2`` (L 2 um) sit on the node ``kf`` and carry about 281 uA of the 400 uA. A series ``RZ`` and ``CC`` runs from each first-stage node to its output (``RZ1``, ``CC1`` from ``xp`` to ``voutp``). The feedforward capacitors ``CF1`` (``vinn`` to ``xp``) and ``CF2`` (``vinp`` to ``xn``) inject the Miller current from the input. The cells need not supply it, which keeps their error at 3 MHz small.

The fast sinks form the fast common-mode path. Two rppd segments ``RF1`` and ``RF2`` feed ``kf`` from ``vbs``, so at DC the fast sinks are biased like the fixed ones. ``CK1`` runs from ``voutp`` and ``CK2`` from ``voutn`` to ``fcap``, which ``padbuf`` ties to ``kf``. The two capacitors meet at one node, so a differential signal cancels there and only the output common mode reaches the fast sinks. When both outputs rise, ``kf`` rises with them and the fast sinks pull them back down. The path holds the outputs at twice the signal frequency, where the slow loop through ``XCM`` has little gain. ``RF1`` and ``RF2`` with the two capacitors and the fast sinks' gates set a high-pass corner of 0.5 MHz at ``kf``. Below it the path no longer holds the outputs but makes each of them look like a common-mode capacitance of 2 gm_f R_f C_f, which matters at start-up (see below).

The sense string averages the outputs. Four rppd segments ``RS1`` to ``RS4`` run from ``voutp`` to ``vcm`` and ``RS5`` to ``RS8`` from ``voutn``, and ``CS1`` and ``CS2`` bridge the two sides. The start-up guard ``MG1`` to ``MG4`` pulls ``xp`` and ``xn`` down while ``vcm`` is low, and ``MG5``, on the same gate ``gs``, holds ``kf`` at ``vbs`` meanwhile. The bias legs ``MB1`` to ``MB9`` make the bias voltages from the current into ``ibias``.

The sizes below come from the same sizing as the *Sizing record of padbuf*. SECDA chose them from 16 candidates (tail current 100 uA, output current 400 uA, driver length 0.45 um, ``CF`` at 0.85 times ``CC``, a fast share of 0.7 and a fast-path corner of 0.5 MHz).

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
     - PMOS 40.5 / 0.45 um each
     - fixed first-stage loads, common mode only
   * - ``MS1``, ``MS2``
     - PMOS 137.2 / 2 um
     - steered loads, gate on ``cmo``
   * - ``MD1``, ``MD2``
     - PMOS 210.7 / 0.45 um
     - output drivers
   * - ``MK1``, ``MK2``
     - NMOS 210 / 4 um
     - fixed output sinks, gate on ``vbs``
   * - ``MF1``, ``MF2``
     - NMOS 254.8 / 2 um
     - fast output sinks, gate on ``kf``
   * - ``RZ1``, ``RZ2``
     - rppd 1 / 9.81 um, 2.60 kOhm
     - zero resistors
   * - ``CC1``, ``CC2``
     - cap_cmim 34.75 x 34.75 um, 1.84 pF
     - Miller capacitors
   * - ``CF1``, ``CF2``
     - cap_cmim 32.05 x 32.05 um, 1.56 pF
     - feedforward capacitors
   * - ``RF1``, ``RF2``
     - rppd 0.5 / 42.8 um each, 44.3 kOhm in series
     - feed of ``kf`` from ``vbs`` through ``kf_mid``
   * - ``CK1``, ``CK2``
     - cap_cmim 36.25 x 36.25 um, 2 pF
     - coupling capacitors from ``voutp`` and ``voutn`` to ``fcap``
   * - ``RS1`` to ``RS8``
     - rppd 0.5 / 401.1 um, 825 kOhm a side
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
     - the diode ``MB9``, fed 11.4 uA by ``MB8``, the gate of the fixed sinks
   * - ``kf``
     - 0.799 V
     - ``RF1`` and ``RF2`` from ``vbs``, which carry no DC current, the gate of the fast sinks
   * - ``vbc``
     - 0.799 V
     - the diode ``MB7``, fed by ``MB6``, the tail bias of ``XCM``
   * - ``tail``
     - 0.488 V
     - the common sources of the cells with their gates at 1.65 V
   * - ``xp``, ``xn``
     - 2.482 V
     - the VSG (0.818 V) at which the drivers carry the 401 uA of the sinks
   * - ``cmo``
     - 2.436 V
     - ``XCM``, which sets ``MS1`` and ``MS2`` to 50.1 uA each
   * - ``nd``
     - 2.435 V
     - the mirror diode inside ``XCM``
   * - ``amp_tail``
     - 0.771 V
     - the tail node of ``XCM`` with its inputs at 1.65 V
   * - ``gs``
     - 0.126 V
     - ``MG3`` pulling the guard gate down with ``vcm`` at 1.65 V, so ``MG1``, ``MG2`` and ``MG5`` are off
   * - ``voutp``, ``voutn``, ``vcm``
     - 1.650 V
     - the common-mode loops, which make ``vcm`` equal to ``vref``

SECDA predicts 1.292 mA from ``vdd`` including the 20 uA reference at tt (*Sizing record of padbuf*). The ``op`` bench measures 1.295 mA at tt in signoff run signoff/padbuf.toml of 2026-12-24 with signoff 1.6c, on the schematic, and reads within 5 uA of SECDA at every corner.

Differential loop
-----------------

SECDA's figures in this section and the next come from the *Sizing record of padbuf*, and the bench figures from the same sign-off run. The loop is a two-stage Miller amplifier. The feedback cell drives the first-stage capacitance ``C1`` and the drivers drive the load with ``CC`` splitting the poles. The driver width comes from the tables at the VSG of the loads, and ``C1`` counts the gate capacitance of the driver as the tables give it, together with the drains of the cells and the loads, the gates of the loads, the guard switch and ``CF``. SECDA predicts a crossover of 14.7 MHz at tt, between 10.6 MHz at ss_hot and 18.9 MHz at ff_cold, and the ``loop`` bench measures 14.9 MHz at tt.

``CC`` is the least value for which the phase margin reaches 61 deg at every corner, found by bisection, which gives 1.84 pF. The target sits 1 deg above the 60 deg stretch row to leave room for the model against the ``loop`` bench. For each ``CC``, ``RZ`` is tried at 0.2 to 1.0 times the value that puts the zero on the output pole at ff_cold, where the poles are closest, and the factor with the largest least margin is kept. A larger ``RZ`` would raise the crossover into the lag of the cells. The factor 0.7 was kept, which makes ``RZ`` 2.60 kOhm. ``CF`` is 0.85 times ``CC``, or 1.56 pF.

Near the crossover the cells cannot be treated as pure transconductances. Their pair devices are 10 um long, and at tt their transadmittance lags by 4.2 deg at 10 MHz and 18.4 deg at 30 MHz. The tables hold no transcapacitances, so SECDA runs an ngspice AC analysis of the sized ``gm_cell`` at each corner with its drains held at the level of ``xp``, and the loop model takes the transadmittance and the input admittance from it. With that model SECDA predicts its least phase margin, 61.0 deg, at ff_hot, and the ``loop`` bench measures 60.8 deg there, the least of the seven corners. The page *Pad buffer: predictions against the benches* lists SECDA's figures beside the bench figures at tt, ss_cold and ss_hot. Phase margin agrees within 0.5 deg, bandwidth within 0.5 MHz and the gain at 3 MHz within 0.006 dB.

Common-mode loops
-----------------

Two loops hold the output common mode. The slow loop through ``XCM`` sets the level at DC, and the fast path through ``CK1`` and ``CK2`` holds it in a band around twice the signal frequency.

``XCM`` compares ``vcm`` with ``vref`` and drives the gates of the steered loads. If ``vcm`` rises, ``cmo`` falls, the steered loads supply more current, ``xp`` and ``xn`` rise and the drivers pull the outputs back down. The slow loop passes through the error amplifier, the first stage and the output stage, and ``CC`` splits its poles as it does in the differential loop. The error amplifier has a lag network at its output, a series rppd and cap_cmim to ``vss`` (14.2 kOhm and 11.2 pF in the *Sizing record of cmfb_amp*). Above the 1 MHz zero of that network the amplifier has a proportional gain of 2, and below it the gain rises to the DC gain of the amplifier, which corrects any imbalance between the tails and the loads at DC.

The sense resistors must load the outputs lightly. Each side is 825 kOhm, which keeps its conductance below 5 % of the least output conductance over the corners. Such a resistor would form a pole inside the loop with the gates of the error amplifier and the guard sensor on ``vcm``. ``CS1`` and ``CS2`` (0.3 pF each) make the divider capacitive above about 640 kHz, and SECDA includes the whole sense network in its common-mode model.

The fast path is a loop of its own, from the outputs through ``CK1`` and ``CK2`` to ``kf``, the fast sinks and back to the outputs. Its loop gain is band-pass. The coupling capacitors block it at DC, so it rises through 1 above the 0.5 MHz corner at ``kf`` and falls through 1 again at 17 to 26 MHz. The ``fastloop`` bench breaks it between ``fcap`` and ``kf`` with the slow loop closed and reads the margin at both crossings. The fast_phase_margin row (at least 45 deg, a row of the project's own) takes the lesser of the two, which is the margin at the falling crossing at every corner of the run. SECDA models both loops together and gives the fast path a peak loop gain of about 4 at tt. At 6 MHz it puts the output common mode at 0.37 of what it would be without the path, for the same common-mode current from the cells (cm_hold_6mhz at tt).

The two loops hand over near the slow loop's crossover. On the benches the fast path's gain rises through 1 close to the slow loop's crossover at every corner (1.05 to 2.10 MHz against 1.05 to 2.33 MHz). The ``cmloop`` bench measures the slow loop with the fast path closed, and the table compares SECDA with the benches at tt, ss_cold and ss_hot.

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
     - 1.57
     - 1.59
     - 1.67
     - 1.64
     - 1.05
     - 1.05
   * - slow loop phase margin (deg)
     - 108.2
     - 107.9
     - 116.5
     - 115.7
     - 103.3
     - 102.7
   * - fast path, rising crossing (MHz)
     - 1.66
     - 1.53
     - 1.82
     - 1.59
     - 1.10
     - 1.05
   * - fast path, falling crossing (MHz)
     - 23.2
     - 21.9
     - 27.8
     - 26.0
     - 19.2
     - 18.1
   * - fast path phase margin (deg)
     - 108.6
     - 103.5
     - 109.9
     - 105.5
     - 110.3
     - 105.5
   * - output common mode under the load step (mV)
     - -0.21
     - -0.25
     - -0.13
     - -0.37
     - -0.28
     - -0.33

SECDA places the slow loop's crossover within 0.03 MHz of the bench at tt, ss_cold and ss_hot and its margin within 0.8 deg. The fast path's rising crossing reads 5 to 14 % high, its falling crossing 6 to 7 % high and its margin 4.4 to 5.1 deg high. The least margins of the run are both at ff_hot, 96.2 deg for the slow loop (SECDA 96.1 deg) and 101.1 deg for the fast path (SECDA 106.5 deg), against 45 deg.

An earlier model put both low crossings 1.5 to 1.9 times higher than the benches. Five parts it lacked pull them down, and the model now carries each of them. ``vbs`` is a node of its own (the diode ``MB9`` with the fixed sinks' gates), so that ``RF1`` and ``RF2`` feed the fast path's current into it and not into a ground. The sense string's rppd has a substrate capacitance of about half the sense capacitors' value, which an ngspice AC run of one segment at each corner gives and the model spreads along the string. In common mode the feedback cell's sources follow the outputs, and the cell draws current from ``xp`` and ``xn`` through its source capacitance. A second AC run of the sized ``gm_cell`` with both gates driven gives that draw over frequency. The sinks' gate-drain capacitance bridges each output to ``kf`` and ``vbs``, and an AC run of the drawn many-finger sinks reads it about half as high again as the single-finger tables. The fast path's loop gain is taken by double injection (Tian's method) between the capacitors' node and the fast sinks' gates, as the ``fastloop`` bench reads it, because a break that leaves out the gates' load reads another gain. ``tests/loop.test`` checks the double injection against gm / (yo + yg) on a two-node network with the probe both ways round, the rppd string against the closed form of an RC line, and the feedback cell's measured common-mode draw against the scalar model it replaces.

Below its corner the fast path turns into a capacitance. A slow change of the output common mode drives a current of 2 C_f dv/dt through ``CK1`` and ``CK2`` into ``RF1`` and ``RF2``, and the voltage it makes at ``kf`` turns the fast sinks further on. Each output then shows a common-mode capacitance of C_eff = 2 gm_f R_f C_f, which the slow loop must move. With gm_f 2.33 mS, R_f 44.3 kOhm and C_f 2 pF, C_eff is 412 pF at tt, between 285 pF at ff_hot and 546 pF at ss_cold, or about 80 times the 5 pF load.

The steered loads must have the range for two things. A load step takes common-mode current from the outputs, which the steered loads have to give up (load_needed in the *Sizing record of padbuf*, 18.7 uA a side at tt for the 100 uA step). And a current error in the tails, the bias legs, the sinks, the drivers or the fixed loads shifts the balance at ``xp`` and ``xn``, and only the steered current can restore it. SECDA sums the Pelgrom terms of those devices (the shared bias devices whole, those of one side by half) and divides the steered current by the load step's part plus 3 sigma of the fixed load current (steer_range in the record). Below 1 the loop runs out of steered current. With 50 uA a side, against 15 uA before the fast path, the least range is 1.67, at ss_cold, where the steered current falls to 41.8 uA. With this range the ``op`` bench finds the output common mode within 3.70 mV of ``vref`` at 3 sigma over 30 mismatch samples, worst at ss_cold, against the 20 mV row. Under the load step the ``load`` bench finds it 0.18 to 0.37 mV below ``vref`` at every corner (cm_error_load, a row of the project's own with the same limits), and SECDA predicts 0.13 to 0.30 mV below.

After the load bench's step the output common mode dips and recovers. SECDA estimates the dip as the step's 50 uA a side times the peak of the outputs' common-mode impedance with both loops closed (load_dip in the *Sizing record of padbuf*), and the recovery as the amplifier's slew of its lag capacitor over the steered current's change plus the slow loop's settling from the dip into 2 mV at its crossover (load_recover). With ``signoff sim signoff/padbuf.toml load --schematic`` of 2026-12-24 on this design the bench reads a dip of -28.4 mV at tt and -24.6 mV at ss_cold, against SECDA's -30.1 and -26.2 mV, and a recovery of 0.59 and 0.70 us, against SECDA's 0.30 and 0.27 us. The recovery still reads 2.0 to 2.6 times short. With the slow loop's crossover now within 2 % of the bench, that crossover no longer explains it, and the missing part of the recovery is not located yet.

Start-up
--------

With both outputs at ``vss`` the feedback cell is off and the error amplifier turns the steered loads off. If the fixed loads can out-source the input cell, ``xp`` and ``xn`` then stay at ``vdd`` with the drivers off, which is a second stable state. The guard breaks it. ``MG4`` pulls the gate ``gs`` up with 1 uA and the sensor ``MG3`` pulls it down once ``vcm`` is high, so ``MG1`` and ``MG2`` are on while ``vcm`` is low and off in normal operation. SECDA checks at each corner that the switches sink twice the fixed load current with ``vcm`` at 1.0 V and leak less than 100 nA with ``vcm`` at 1.4 V.

``MG5`` is on while the guard is on and holds ``kf`` at ``vbs``. Without it the rising outputs would lift ``kf`` through ``CK1`` and ``CK2``, and the fast sinks would pull against the rise from the start. Once ``vcm`` passes the guard's trip level of 1.2 V, ``MG5`` opens and the slow loop lifts the outputs the rest of the way to ``vref`` through C_eff. SECDA's start-up estimate adds three parts. The first is the 2 us by which the late copy of the ``startup`` bench gets its inputs. The second is the lift from 1.2 V to 1.65 V. The steered load of each side turns off, and the mirror of fixed loads and driver passes that current on to the output, scaled up (I_push, 134 uA at tt), where it charges C_eff, ``CC`` and the output node. The third is the slow loop's settling into the 20 mV band at its crossover.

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
     - 1.41
     - 3.72
     - 4.54
     - 1.22
   * - ss_cold
     - 2.25
     - 4.55
     - 4.93
     - 1.08
   * - ss_hot
     - 1.39
     - 3.86
     - 4.46
     - 1.16
   * - ff_cold
     - 1.29
     - 3.51
     - 4.67
     - 1.33
   * - ff_hot
     - 0.84
     - 3.20
     - 4.36
     - 1.36
   * - sf
     - 1.40
     - 3.71
     - 4.35
     - 1.17
   * - fs
     - 1.41
     - 3.73
     - 4.73
     - 1.27

The bench takes 0.4 to 1.2 us longer than the estimate, and ``tests/padbuf.test`` holds the ratio at tt within 1.5. The worst figure of the run is 4.93 us at ss_cold, 0.07 us inside the 5 us row. SECDA's own target for the start-up time is 3 us, and the *Sizing record of padbuf* lists it as missed (4.55 us at ss_cold).

Results
-------

The figures below come from signoff run signoff/padbuf.toml of 2026-12-24 with signoff 1.6c, on the schematic. It ran on the schematic netlist at the seven locked corners, with 30 mismatch samples at tt for the thd_mismatch, gain_mismatch and offset rows and at every corner for cm_error. The binding rows are judged on the extracted layout, so a row met here is still open, and each open row stands in ``signoff/pending`` with its schematic figure. The run ended with the verdict FAIL, because the two new rows fast_phase_margin and cm_error_load had no pending row when it ran. Both are in ``signoff/pending`` now. The benches run with ``rshunt`` of 1 TOhm on each node, because the DC solution failed at one ss_cold mismatch sample without it. The run notes that at least one operating point of the ``op`` bench converged only through the transient fallback of ngspice (see the last section).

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
     - +0.092 dB
     - ff_hot
     - met
   * - bandwidth
     - at least 30 MHz
     - 38.0 MHz
     - ff_hot
     - met
   * - thd
     - at most -60 dB
     - -47.5 dB
     - ff_cold
     - missed
   * - noise
     - at most 300 uV
     - 272.9 uV
     - ss_hot
     - met
   * - cm_error
     - -20 to 20 mV, 3 sigma
     - -3.70 mV
     - ss_cold
     - met
   * - supply_current
     - at most 1.5 mA
     - 1.310 mA
     - ff_cold
     - met
   * - cm_phase_margin
     - at least 45 deg
     - 96.2 deg
     - ff_hot
     - met
   * - fast_phase_margin
     - at least 45 deg
     - 101.1 deg
     - ff_hot
     - met
   * - cm_error_load
     - -20 to 20 mV
     - -0.37 mV
     - ss_cold
     - met
   * - startup
     - at most 5 us
     - 4.93 us
     - ss_cold
     - met
   * - gain_3mhz_5k
     - -0.1 to 0.1 dB
     - -0.568 dB
     - ss_cold
     - missed
   * - bandwidth_5k
     - at least 30 MHz
     - 8.16 MHz
     - ss_cold
     - missed
   * - thd_5k
     - at most -60 dB
     - -46.3 dB
     - ff_cold
     - missed
   * - thd_mismatch
     - at most 0.1 %, mean plus 3 sigma
     - 0.357 %
     - tt
     - missed
   * - gain_mismatch
     - -0.1 to 0.1 dB, 3 sigma
     - +0.080 dB
     - tt
     - met
   * - phase_margin (stretch)
     - at least 60 deg
     - 60.8 deg
     - ff_hot
     - met
   * - offset (stretch)
     - -5 to 5 mV, 3 sigma
     - +40.4 mV
     - tt
     - missed
   * - area (stretch)
     - at most 40000 um2
     -
     -
     - not measured, no layout
   * - gain_3mhz_175c (stretch)
     - -0.1 to 0.1 dB
     - +0.115 dB
     - ff_hot at 175 C
     - missed
   * - bandwidth_175c (stretch)
     - at least 30 MHz
     - 33.6 MHz
     - ff_hot at 175 C
     - met
   * - cm_error_175c (stretch)
     - -20 to 20 mV
     - 0.10 mV, without mismatch
     - ff_hot at 175 C
     - met
   * - supply_current_175c (stretch)
     - at most 1.5 mA
     - 1.286 mA
     - ff_hot at 175 C
     - met
   * - thd_175c (stretch)
     - at most -60 dB
     - -47.0 dB
     - ss_hot at 175 C
     - missed
   * - noise_175c (stretch)
     - at most 300 uV
     - 301.1 uV
     - ss_hot at 175 C
     - missed
   * - dc_slope (stretch)
     - at least 0.99
     - 0.9970
     - ff_cold
     - met
   * - line_step (stretch)
     - at most 1 us
     - 2.09 us
     - ss_hot
     - missed
   * - load_step (stretch)
     - at most 1 us
     - 9 us or more, the run's lower bound
     - ss_hot, ff_hot
     - missed

The next table gives the figures of the run at every locked corner. For cm_error it gives the lower and upper 3 sigma bounds over the 30 samples. A load_step of 9 us or more means that the differential output was still outside its band at the end of the run.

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
     - +0.034
     - -0.013
     - +0.042
     - +0.033
     - +0.092
     - +0.030
     - +0.038
   * - bandwidth (MHz)
     - 49.9
     - 59.1
     - 39.7
     - 57.4
     - 38.0
     - 50.4
     - 49.3
   * - thd (dB)
     - -51.2
     - -50.3
     - -48.3
     - -47.5
     - -48.9
     - -51.4
     - -50.9
   * - noise (uV)
     - 216.3
     - 186.1
     - 272.9
     - 179.6
     - 264.8
     - 219.0
     - 213.6
   * - cm_error (mV, 3 sigma)
     - -3.58, +3.32
     - -3.70, +3.26
     - -3.61, +3.37
     - -3.61, +3.36
     - -3.52, +3.43
     - -3.61, +3.34
     - -3.55, +3.30
   * - supply_current (mA)
     - 1.295
     - 1.304
     - 1.283
     - 1.310
     - 1.288
     - 1.295
     - 1.295
   * - phase_margin (deg)
     - 66.3
     - 71.4
     - 70.3
     - 61.1
     - 60.8
     - 67.2
     - 65.4
   * - cm_phase_margin (deg)
     - 107.9
     - 115.7
     - 102.7
     - 109.0
     - 96.2
     - 107.6
     - 108.3
   * - fast_phase_margin (deg)
     - 103.5
     - 105.5
     - 105.5
     - 101.4
     - 101.1
     - 103.5
     - 103.6
   * - cm_error_load (mV)
     - -0.25
     - -0.37
     - -0.33
     - -0.20
     - -0.18
     - -0.26
     - -0.25
   * - startup (us)
     - 4.54
     - 4.93
     - 4.46
     - 4.67
     - 4.36
     - 4.35
     - 4.73
   * - gain_3mhz_5k (dB)
     - -0.488
     - -0.568
     - -0.534
     - -0.448
     - -0.401
     - -0.487
     - -0.490
   * - bandwidth_5k (MHz)
     - 9.02
     - 8.16
     - 8.64
     - 9.44
     - 10.44
     - 9.02
     - 9.02
   * - thd_5k (dB)
     - -52.5
     - -49.5
     - -52.9
     - -46.3
     - -52.2
     - -53.0
     - -52.0
   * - dc_slope
     - 0.9989
     - 0.9981
     - 0.9992
     - 0.9970
     - 0.9992
     - 0.9990
     - 0.9989
   * - line_step (us)
     - 1.64
     - 1.83
     - 2.09
     - 1.29
     - 1.48
     - 1.65
     - 1.64
   * - load_step (us)
     - 0.053
     - 0.050
     - 9 or more
     - 0.044
     - 9 or more
     - 0.054
     - 0.053

The gain_3mhz_5k, bandwidth_5k and thd_5k rows are added by the project. They repeat the ``ac`` and ``thd`` benches with 5 kOhm in each input lead. The thd_mismatch and gain_mismatch rows are the project's too, with the specification's limits. THD is judged there as a linear figure in percent, because THD in dB is skewed over mismatch. The fast_phase_margin and cm_error_load rows are also the project's. ``make mc SAMPLES=N CORNER=C`` runs the ``thd`` and ``ac`` benches over N samples at any locked corner.

Short runs on the best candidates
---------------------------------

The model alone does not pick the design, because its THD still reads several dB better than the bench. After the search, SECDA sets the sizes of its three best candidates (A, B and C, in the search's order) into the schematic's netlist of ``padbuf_core`` and runs the short bench decks on each. These are ``thd`` at ff_cold, ss_cold and ss_hot, ``startup`` at all seven corners, ``ac_rs`` at ss_cold, ``thd_rs`` at ss_cold through 0, 1, 2 and 5 kOhm a lead, and the two-cell deck of ``gm_cell`` over 30 mismatch samples at tt. Each two-cell deck sets its own seed (``.options seed=1`` to ``30``), so the draws repeat from run to run. A seed set in ``.spiceinit`` would leave them free. The benches' figures then take the model's place in the rows where they ran, THD through 5 kOhm becomes a row of its own, and the pick runs over the rows again. The *Sizing record of padbuf* says which candidate each step (THD, start-up, 5 kOhm, static mismatch) would choose and why, and which one the pick takes.

Every run goes to ngspice on one thread, as many at once as ``JOBS``, and prints its figures as ``name = value`` lines. A run that prints an ngspice error, lacks a figure or prints one that is not a number fails the sizing. Each transient is stopped after 100000 accepted time points with ngspice's ``stop after``, which the parse takes as a failure, so a run that would not finish ends as an error and never as a pass. The ``thd`` deck needs about 17,300 points and the ``startup`` deck about 1,000 (counted once on candidate A at ff_cold and ss_cold). The figures are committed with the sources, one line a run, under the SHA-256 of the deck and the netlist it includes, and a sizing runs only the decks whose hash is not there. A clean clone with unchanged sizes therefore runs none. A fresh clone of this design in another folder, with its tables built again, read all 75 figures and ran no deck. ``make short`` drops the committed figures and runs them all. The three candidates need 75 distinct runs, because they have the same tails and so share the two-cell decks, and all 75 took 166 s with two at once on this machine.

The table gives the trade of the three candidates in the sizing of this design, as the procedure prints it. A is the chosen design. The three differ only in the feedforward ratio and the fast-path corner.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - A
     - B
     - C
   * - worst nominal THD, model at every corner (dB)
     - -53.58 (ff_cold)
     - -53.58 (ff_cold)
     - -61.25 (ss_hot)
   * - worst nominal THD, thd deck at its corners (dB)
     - -47.50 (ff_cold)
     - -47.39 (ff_cold)
     - -48.39 (ff_cold)
   * - static THD at 3 sigma at tt, solver (%)
     - 0.084
     - 0.084
     - 0.084
   * - static THD at 3 sigma at tt, two-cell bench (%)
     - 0.115
     - 0.115
     - 0.115
   * - static gain error at 3 sigma at tt, solver (dB)
     - 0.0378
     - 0.0378
     - 0.0378
   * - static gain error at 3 sigma at tt, two-cell bench (dB)
     - 0.0374
     - 0.0374
     - 0.0374
   * - input capacitance a lead, Cff and the cell's gates, worst corner (pF)
     - 3.257
     - 3.257
     - 3.648
   * - gain at 3 MHz through 5 kOhm, model (dB)
     - -0.580
     - -0.580
     - -0.647
   * - gain at 3 MHz through 5 kOhm, bench (dB)
     - -0.568
     - -0.568
     - -0.634
   * - bandwidth through 5 kOhm, model (MHz)
     - 8.1
     - 8.1
     - 7.7
   * - bandwidth through 5 kOhm, bench (MHz)
     - 8.2
     - 8.2
     - 7.8
   * - THD through 5 kOhm, bench (dB)
     - -49.53
     - -49.50
     - -49.64
   * - noise at ss_hot, model (uV)
     - 275.4
     - 275.4
     - 275.4
   * - worst start-up, model (us)
     - 4.55 (ss_cold)
     - 3.43 (ss_cold)
     - 4.55 (ss_cold)
   * - worst start-up, bench (us)
     - 4.93 (ss_cold)
     - 4.6 (fs)
     - 4.95 (ss_cold)
   * - worst supply current, model (mA)
     - 1.306
     - 1.306
     - 1.306
   * - rows missed, model
     - 9
     - 9
     - 9
   * - rows missed, with the benches' figures
     - 10
     - 10
     - 10

The model and the benches disagree most on THD. The model puts C 7.7 dB ahead of A, and the ``thd`` deck puts it 0.9 dB ahead, with all three 11.6 dB or more short of the row. On start-up the model puts B 1.1 us ahead, and the deck 0.3 us. On the decks' figures the THD step chooses C and the start-up step B. The static mismatch step also chooses C, but on the model's dynamic THD, which the thd_mismatch row adds to the static THD in quadrature, because the three share their cells and so read the same on the two-cell bench. None of the three meets every row, and each misses 10 with the benches' figures. The pick takes A, which has the largest least relative margin. That margin is on the 5 kOhm gain, the row furthest from its limit, where A and B read the same and C is 0.07 dB worse. The short runs therefore confirm the model's choice here. The static THD of the two-cell bench at 3 sigma reads 0.115 % against the solver's 0.084 %, so the static part of the thd_mismatch row is 37 % worse on the bench than in the model. The static gain error agrees to about 1 %. A's figures on the benches match those of signoff run signoff/padbuf.toml of 2026-12-24 on the same design (THD -47.5 dB at ff_cold, start-up 4.93 us at ss_cold, 5 kOhm gain -0.568 dB and bandwidth 8.16 MHz at ss_cold).

Source resistance
~~~~~~~~~~~~~~~~~

As a datasheet figure we give the largest source resistance a lead at which THD holds -60 dB at ss_cold. It is found by running ``thd_rs`` at 0, 1, 2 and 5 kOhm on the chosen design and taking the largest resistance up to which every run holds the limit. In the short runs of the sizing of this design (``secda size padbuf``, candidate A) no resistance holds it, because THD misses -60 dB already from an ideal source.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Source resistance a lead
     - THD at ss_cold
   * - 0
     - -50.31 dB
   * - 1 kOhm
     - -49.02 dB
   * - 2 kOhm
     - -48.40 dB
   * - 5 kOhm
     - -49.53 dB

The run at 0 ohm repeats the ``thd`` deck at ss_cold with a source of its own, and the sizing requires the two to agree within 0.1 dB (here both read -50.31 dB). THD does not fall steadily with the resistance. It is worst at 2 kOhm and is 1.1 dB better at 5 kOhm. No run has split the two sources of distortion yet, so why it turns is not known. The figure stays open until THD meets its row from an ideal source.

Misses and open work
--------------------

The layout of ``padbuf`` is not built. DRC, LVS, extraction and the area row wait for it, and ``padbuf_core`` will need its own layout entry in the sign-off configuration. The open sense resistor, the second planted fault, is not built.

THD misses at every corner, by 8.6 to 12.5 dB (-51.2 dB at tt, -47.5 dB at ff_cold), against -43.9 to -50.8 dB before the fast path. From the cells' loop error alone SECDA predicted -61.5 dB at tt and -53.6 dB at ff_cold, which misses most of the cause. With the common-mode path in its model it predicts -52.1 and -49.1 dB, within 1.6 dB of the bench at every corner (*Transconductor study*, What the model carries). The DC transfer is flat (dc_slope above), so the distortion is dynamic. Before the fast path the output common mode carried a 6 MHz ripple of about 136 mV peak to peak at tt. The cells' source nodes swing at the signal peaks, and their tails and source capacitance turn that swing into common-mode current at twice the signal frequency, which the slow loop could not hold. The feedback cell saw the ripple on its gates and the input cell did not, so the two cells' currents stopped cancelling. The fast path now holds the outputs at 6 MHz, and the ripple at tt is 33 mV peak to peak. ``tclsh blocks/padbuf/thd_study.tcl CORNER`` reruns the ``thd`` deck of a corner as built and with one cause taken away at a time, and the *Transconductor study* (Third attempt: the mechanism after the fast common-mode path) gives its tables at tt and ff_cold. The table below keeps the three variants that the study ran before the fast path as well, with the figures before it from the same script on the design of commit d75bfa1 (2026-12-24, on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Variant at tt
     - THD
     - Output CM ripple
     - THD before the fast path
     - Ripple before
   * - as built
     - -51.2 dB
     - 33 mVpp
     - -48.8 dB
     - 136 mVpp
   * - ideal tails
     - -52.8 dB
     - 25 mVpp
     - -59.2 dB
     - 83 mVpp
   * - output CM on both inputs
     - -52.2 dB
     - 35 mVpp
     - -57.9 dB
     - 121 mVpp

Ideal tails and a shared common mode now gain only 1.6 and 1.0 dB, where before the fast path they gained 10.4 and 9.1 dB. With both cells made linear THD falls to -79 dB at tt, so the cells are still the only source, and the output stage adds nothing of its own. The study's runs split what is left in three. The cells' common-mode current at 6 MHz ripples ``xp`` and ``xn`` by about 14 mV peak to peak, and holding that ripple gains 4.5 dB at tt and 4.9 dB at ff_cold. The feedback cell's gate current on the outputs is worth another 2 to 4 dB. What remains with both removed (-59.4 dB at tt, -56.8 dB at ff_cold) follows the loop error (-61.5 and -53.6 dB in thd_error of the *Sizing record of padbuf*). The parts add as phasors, so removing one alone can make THD worse. SECDA's THD model now carries the first two terms as well, and the next step re-sizes the cells and the compensation with it. Over mismatch THD reads 0.357 % at tt (mean plus 3 sigma), where the nominal figure is already 0.275 % and SECDA predicts 0.261 %.

Both 5 kOhm rows miss because of the input pole ``Rs (Cff + Cin)``. Each input lead carries the gates of the input cell (1.56 pF at tt in the *Sizing record of padbuf*, with pair devices of L 10 um) and one ``CF`` of 1.56 pF, which puts the pole near 10 MHz. The gate area comes from the sizing of ``gm_cell``, and a smaller ``CF`` would leave more of the Miller current to the cells, which costs THD. SECDA predicted both misses (8.08 MHz and -0.58 dB at ss_cold), and the bench reads 8.16 MHz and -0.568 dB there. At tt, ss_cold and ss_hot the two agree within 0.12 MHz and 0.014 dB. THD through 5 kOhm misses as the thd row does, at -46.3 to -53.0 dB.

The line stretch row misses through the slow loop. After the 300 mV supply step the output common mode moves by 121 to 131 mV, and the slow loop, which must move C_eff on each output, pulls it back in 1.29 to 2.09 us (2.09 us at ss_hot). Before the fast path it took 1.08 to 1.60 us.

The load stretch row misses at two corners. The 100 uA step out of ``voutp`` no longer runs the steered loads out of range, and the output common mode holds within 0.4 mV under the step at every corner (cm_error_load). At five corners ``voutp - voutn`` comes back within 2 mV in 0.044 to 0.054 us. At ss_hot and ff_hot it ends 2.53 and 2.71 mV from its operating point at the end of the 10 us run, so settle_us reads its lower bound of 9 us. The remaining error is the differential output's at the two hot corners, not the common mode's.

The offset stretch row misses at 40.4 mV at 3 sigma over 30 samples at tt (-36.7 to +40.4 mV). It is attributed to the first-stage load halves of L 0.45 um. A current error between the halves on ``xp`` and ``xn`` must be balanced by the cells, and the small transconductance of the long pairs refers it to the input as a large voltage. No run has yet split the offset by device group, and SECDA has no offset prediction for the buffer.

Two of the 175 C stretch rows now miss besides THD (-47.0 dB worst, at ss_hot). The gain at 3 MHz reaches +0.115 dB at ff_hot, and the noise reaches 301.1 uV at ss_hot, against 300.0 uV before the fast path. The bandwidth (33.6 MHz), output common mode (0.10 mV) and supply current (1.286 mA) at 175 C stay within their rows.

The halved output stage is planted by ``tests/faults/output_stage_halved.patch``, which halves the drivers and all four sinks (``MK1``, ``MK2``, ``MF1``, ``MF2``) where the sizing emits them and keeps the compensation. SECDA expects the bandwidth and the phase margin to fail with it (19.7 MHz and 54.4 deg at ss_hot, 47.1 deg at ff_cold) and predicts a gain at 3 MHz of 0.416 dB at ss_hot. It does not count the gain row among the rows that the fault breaks, because the chosen design already misses SECDA's own 0.08 dB target for it. The fault entry on the gain row catches the fault. With it the ``ac`` bench reads 0.416 dB at ss_hot, and every corner lies outside the row, at 0.187 to 0.416 dB. The entry on the THD row catches nothing, because the thd row fails without the fault too (-47.5 dB at ff_cold). For the halved design SECDA predicts -44.0 dB at ss_hot and -44.6 dB at ff_cold.

In that run 23 operating points of the ``op`` bench converged only through the transient fallback of ngspice, all of them mismatch samples (13 at ff_cold, 4 at ff_hot, 2 at ss_cold and 4 at ss_hot), and such a solution need not be settled. The ``op``, ``dc``, ``thd`` and ``ac`` decks now seed ngspice with ``.nodeset`` at the DC levels above, with each PMOS-set level written as vdd less its VSG and ``kf`` at ``vbs``. In ``signoff run signoff/padbuf.toml --only spec`` of 2026-12-24 on the same design every operating point of the four benches converged by Newton's method alone, at the seven corners and in every mismatch sample, and against the earlier run the row figures moved by at most 0.029 mV (cm_error at 3 sigma), 0.006 MHz (bandwidth) and 0.0003 mV (offset), and the rest by less. Gmin stepping still settles the start of the ``op`` transient, with both outputs held at 0 V, in 12 of its 210 samples.

The opening paragraph of the *Sizing record of padbuf* lists the rows that SECDA itself finds missed for the chosen design. SECDA's targets sit inside the rows, so some of these rows are met on the bench.

- gain_3mhz, 0.092 dB at ff_hot against a target of 0.08 dB
- thd, -53.6 dB at ff_cold against -62 dB
- startup, 4.55 us at ss_cold against 3 us
- bandwidth_rs and gain_3mhz_rs, its predictions of the two 5 kOhm rows above
- thd_mismatch, 0.248 % at 3 sigma against 0.1 %, and gain_mismatch, 0.124 dB against 0.1 dB, both worst over the corners
- input_pole, the ratio of the input pole through 5 kOhm to the bandwidth, 0.17 against a least of 5
- cm_inner_loop, 0.578 at ss_cold against at most 0.5

The inner loop is the positive feedback of the output common mode through the tails of the feedback cell. A higher output common mode raises their common source and with it their current, which pulls ``xp`` and ``xn`` down and turns the drivers further on. SECDA bounds the DC gain of this loop, with the error amplifier path cut, at 0.5, and the chosen design reaches 0.578 at ss_cold.

Rule for the parts not built yet
--------------------------------

This rule comes from the second case of the second review (SR2 in *Design review findings*) and still applies.

- The crossing study (slow transistors with best-case passives, fast ones with worst-case) must run the ``cmloop``, ``ac`` and ``startup`` benches of ``padbuf`` at every crossed case. The operating point alone cannot show a compensation zero that has moved away from the output pole. The study is not built.
