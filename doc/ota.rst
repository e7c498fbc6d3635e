OTA and bias cells
==================

``ota`` is the symmetric OTA of Fig. 6 of the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region) with cascoded outputs. An NMOS input pair of four 10/2 fingers a side works into PMOS diode loads. Load A drives the PMOS output mirror directly, and load B drives it through the NMOS mirror, so a positive INP - INN drives current out of OUT. Each output branch carries a cascode biased from ``bias``. Every filter unit is one instance of this cell.

``bias`` turns the current IDAC, which the DAC sinks, through a 1:1 PMOS mirror and makes the three gate voltages of a unit. VBN comes from a diode of the tail's size. VCN comes from an NMOS diode of the cascode's size stacked on a diode of the mirror's size, and VCP from one long PMOS diode of W/L 1/80 of the cascode. Each branch carries one unit current, so the cascode gates track the devices over the tuning range and temperature.

The schematics are drawn in xschem with the kit's ``nfet_01v8`` and ``pfet_01v8`` symbols. ``cells/schematic.py`` writes them from ``cells/sizes.toml``, and ``make netlist`` exports the SPICE netlists in batch mode. ``make layout`` writes the layout from the same size table.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - cell
     - pin
     - meaning
   * - ota
     - VDD, VSS
     - supply, 1.5 V nominal
   * - ota
     - INP
     - non-inverting input, its load diode feeds the PMOS output mirror
   * - ota
     - INN
     - inverting input, its load diode feeds the NMOS mirror
   * - ota
     - OUT
     - current output
   * - ota
     - VBN
     - tail gate, from ``bias``
   * - ota
     - VCN, VCP
     - NMOS and PMOS cascode gates, from ``bias``
   * - bias
     - VDD, VSS
     - supply
   * - bias
     - IDAC
     - unit tail current, sunk by the DAC or the testbench
   * - bias
     - VBN, VCN, VCP
     - gate voltages for every unit fed from this current

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 14 30 16 12

   * - cell
     - devices
     - type
     - W/L (um)
   * - ota
     - input pair, 4 fingers a side
     - nfet_01v8
     - 10/2
   * - ota
     - tail
     - nfet_01v8
     - 8/8
   * - ota
     - diode loads and PMOS mirrors
     - pfet_01v8
     - 4/18
   * - ota
     - NMOS mirror
     - nfet_01v8
     - 3/12
   * - ota
     - output cascodes
     - nfet_01v8, pfet_01v8
     - 4/1
   * - bias
     - turnaround and its two mirrors
     - pfet_01v8
     - 2/18
   * - bias
     - VBN diode, VCP sink
     - nfet_01v8
     - 8/8
   * - bias
     - VCN stack
     - nfet_01v8
     - 4/1 on 3/12
   * - bias
     - VCP diode
     - pfet_01v8
     - 0.5/10

The loads and PMOS mirrors are 4/18 rather than the starting 2/18. With 2/18 the input pair kept only 73 mV of VDS at the 8 kHz tail at ss_cold and 70 mV at ff_cold (schematic), under 4 VT (80 mV at -40 °C). Doubling the width lowers the loads' VSG and gives 87 mV and 83 mV. Lowering VCM to 0.65 V instead raised the pair to 113 mV but left the NMOS cascode about 50 mV at ss_cold, where gain_8k fell to 69.4 dB. The wider loads also lower the offset, at the cost of more mirror capacitance, which moves Q before trim and is restored by the Q code.

Layout
------

Each cell is two rows with a routing channel between them, the NMOS row at the bottom and the PMOS row on top under one n-well. Every device is drawn by the kit's Magic device procedure in a cell of its own. Devices outside the input pair carry the procedure's own guard ring, p-tap on VSS for NMOS and n-tap on VDD for PMOS, so the cell has one substrate ground.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - cell
     - NMOS row, left to right
     - PMOS row, left to right
   * - ota
     - MNMIRD, MNMIRO, MNCAS, ota_input_pair, MTAIL
     - MPCAS, MPMIRA, MLOADA, MLOADB, MPMIRB
   * - bias
     - MVCNC, MVCNM, MVBN, MVCPS
     - MVCP, MTURN, MPMIRN, MPMIRC

The input pair is the subcell ``ota_input_pair``, one row of 10/2 fingers interleaved ABBAABBA with a dummy at each end, inside a closed p-tap ring on VSS. The dummies have gate, drain and source on VSS, so LVS drops them. Mirror pairs sit side by side in the same orientation. Every net has one met3 track in the channel, reached on met2 from the NMOS row and on met4 from the PMOS row. Every port is labelled on its track in the top cell in pin order, and the inner nets TAIL, DA, DB, PC, NM, NC (``ota``) and NX (``bias``) carry labels too, so that the testbenches can probe them after extraction. Magic writes the inner names in lower case, which ngspice does not distinguish.

A size table with a missing or non-numeric width or length, or an unknown cell name, stops the generator before it writes any file.

``layout/check_guard_ring.py`` reads the GDS with KLayout and requires that the diffusion of ``ota_input_pair`` lies inside a closed loop of p-tap that connects through contacts and metal to the top cell's VSS label. ``make guard-ring`` runs it on ``build/gds/ota.gds``.

Testbenches
-----------

``benches/ota_ac.sp`` holds two copies of the cell, one at the unit tail of the 1 kHz setting (4.51 nA) and one at the 8 kHz setting (36.1 nA), each fed through its own ``bias`` from a current source on IDAC. A 1e18 H inductor from OUT to INN and 1 F from INN to VCM (0.70 V) hold OUT at VCM at DC and open the loop in the AC sweep (1 mHz to 1 MHz). The gain is read at 0.1 Hz against the differential input. The deck also prints the drain-source voltage of the pair, the tail, both output mirrors and both cascodes from the operating point.

``benches/ota_offset.sp`` is a unity-gain follower at VCM. It takes the operating point at the 1 kHz tail, changes the tail to 36.1 nA and takes the second, so both figures come from the same mismatch sample.

Results
-------

The figures below are for the extracted netlists of commit d49e6ef. The gain and operating-point tables come from ``signoff sim signoff/ota.toml ota_ac -j 4``, the offset from ``signoff sim signoff/ota.toml ota_offset -j 4`` (40 samples at tt), and ``signoff run signoff/ota.toml -v -j 4`` on the same tree gave the same row figures and ended SIGNOFF PASS. Every bench runs with ``gmin`` set to 1e-15 S. ngspice's default of 1 pS across every junction would add a conductance comparable with the output conductance at the 1 kHz tail and read the gain about 6 dB low (83.3 dB against 89.0 dB at tt).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - corner
     - gain_1k (dB)
     - gain_8k (dB)
   * - tt
     - 89.01
     - 87.28
   * - ss_cold
     - 86.28
     - 81.74
   * - ff_hot
     - 88.50
     - 88.28
   * - ss_cold_fast_passives
     - 86.74
     - 82.21
   * - ff_hot_slow_passives
     - 88.50
     - 88.28
   * - tt_cold
     - 87.90
     - 84.33
   * - tt_hot
     - 88.87
     - 88.27
   * - ss_hot
     - 88.78
     - 87.72
   * - ff_cold
     - 88.53
     - 85.53

ff_hot and ff_hot_slow_passives differ only in the passives, which the cell does not contain, so their figures are equal.

Drain-source voltages in mV (source-drain for PMOS) at the 1 kHz tail:

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 12 12 12 12

   * - corner
     - pair
     - tail
     - PMOS mirror
     - PMOS cascode
     - NMOS cascode
     - NMOS mirror
   * - tt
     - 256
     - 355
     - 152
     - 649
     - 252
     - 447
   * - ss_cold
     - 135
     - 252
     - 110
     - 616
     - 169
     - 530
   * - ff_hot
     - 215
     - 445
     - 160
     - 565
     - 326
     - 373
   * - ss_cold_fast_passives
     - 284
     - 253
     - 111
     - 765
     - 169
     - 530
   * - ff_hot_slow_passives
     - 215
     - 445
     - 160
     - 565
     - 326
     - 373
   * - tt_cold
     - 207
     - 265
     - 126
     - 675
     - 185
     - 514
   * - tt_hot
     - 292
     - 433
     - 163
     - 638
     - 310
     - 389
   * - ss_hot
     - 220
     - 420
     - 165
     - 561
     - 294
     - 406
   * - ff_cold
     - 130
     - 276
     - 138
     - 588
     - 201
     - 498

At the 8 kHz tail:

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 12 12 12 12

   * - corner
     - pair
     - tail
     - PMOS mirror
     - PMOS cascode
     - NMOS cascode
     - NMOS mirror
   * - tt
     - 196
     - 295
     - 186
     - 615
     - 164
     - 535
   * - ss_cold
     - 87
     - 203
     - 129
     - 597
     - 97
     - 602
   * - ff_hot
     - 154
     - 373
     - 208
     - 517
     - 222
     - 477
   * - ss_cold_fast_passives
     - 236
     - 205
     - 131
     - 745
     - 97
     - 603
   * - ff_hot_slow_passives
     - 154
     - 373
     - 208
     - 517
     - 222
     - 477
   * - tt_cold
     - 159
     - 216
     - 142
     - 659
     - 113
     - 587
   * - tt_hot
     - 230
     - 361
     - 213
     - 588
     - 206
     - 494
   * - ss_hot
     - 158
     - 348
     - 216
     - 509
     - 190
     - 510
   * - ff_cold
     - 83
     - 228
     - 151
     - 574
     - 129
     - 570

Against 4 VT (80 mV at -40 °C, 103 mV at 27 °C, 123 mV at 85 °C) every device keeps its margin. The tightest are the input pair at the 8 kHz tail at ff_cold (83 mV) and ss_cold (87 mV), both at 1.425 V. The NMOS output mirror keeps 0.37 V to 0.60 V, far more than it needs, because VCN stacks a full mirror VGS under the cascode's. A lower VCN would give that margin to the NMOS cascode and allow a lower VCM.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 18

   * - row
     - mean (mV)
     - sigma (mV)
     - mean - 3 sigma (mV)
     - mean + 3 sigma (mV)
   * - offset_1k
     - -0.92
     - 1.25
     - -4.67
     - 2.82
   * - offset_8k
     - -0.78
     - 1.24
     - -4.49
     - 2.93


DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction are clean for both cells.

.. list-table::
   :header-rows: 1
   :widths: 12 20 16 16

   * - cell
     - devices matched
     - area (um²)
     - wiring (fF)
   * - ota
     - 17, 8 ports
     - 2777.4
     - 233.9
   * - bias
     - 8, 6 ports
     - 1684.9
     - 140.5

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - patch
     - change
     - result in ``signoff run``
   * - ``tests/faults/ota_ncascode_short.patch``
     - NMOS output cascode shorted, drain to source, in the schematic and the layout generator
     - gain_1k 49.70 dB to 49.99 dB at the nine corners, caught (hand value 49.7 dB)
   * - ``tests/faults/no_guard_ring.patch``
     - input pair drawn without its guard ring
     - ``make guard-ring`` fails with "no p-tap guard ring around ota_input_pair"

The shorted PMOS output cascode (``tests/faults/ota_pcascode_short.patch``) leaves 70.2 dB to 71.1 dB at 1 kHz, because the long PMOS mirror alone has that gain, so the gain rows do not catch it. It is a listed miss, with its figures, in ``tests/misses.md``.

Continuous integration
----------------------

``.ci/run`` runs the tests and the whole ``signoff run signoff/ota.toml``. On a clean clone of commit 9bdf463, ``CI=true HOME=$(mktemp -d) bash .ci/run`` took 4 min 1 s with the run held to two of the machine's eight cores by ``taskset -c 0,1``. An earlier clean clone of commit ba10983 took 6 min 14 s on the same two cores. The limit is 60 minutes on two cores.

Weak-inversion model
--------------------

The bench ``wi_model`` holds the equations of the reference paper against the extracted cell at every corner. It is described, with its figures, in the model reference page (Weak-inversion model, section Results). All five model rows are met, so nothing of the ``ota`` configuration stands in ``signoff/pending``.
