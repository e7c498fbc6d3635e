OTA and bias cells
==================

``ota`` is the symmetric OTA of Fig. 6 of the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region) with cascoded outputs. An NMOS input pair of four 13.85/1 fingers a side works into PMOS diode loads. Load A drives the PMOS output mirror directly, and load B drives it through the NMOS mirror, so a positive INP - INN drives current out of OUT. Each output branch carries a cascode biased from ``bias``, and the B mirror feeds the NMOS mirror through a PMOS cascode of the output cascode's size on the same VCP, so that the two PMOS mirrors work at the same drain voltage. Every filter unit is one instance of this cell.

``bias`` turns the current IDAC, which the DAC sinks, through a 1:1 PMOS mirror and makes the three gate voltages of a unit. VBN comes from a diode of the tail's size. VCN comes from an NMOS diode of the cascode's size stacked on a diode of the mirror's size, and VCP from one long PMOS diode whose W/L is close to 1/80 of the cascode's. Each branch carries one unit current, so the cascode gates track the devices over the tuning range and temperature.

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
     - 13.85/1
   * - ota
     - tail
     - nfet_01v8
     - 8/8
   * - ota
     - diode loads and PMOS mirrors
     - pfet_01v8
     - 2.95/5.5
   * - ota
     - NMOS mirror
     - nfet_01v8
     - 3.025/6
   * - ota
     - PMOS output cascode and B mirror cascode
     - pfet_01v8
     - 3.4/1
   * - ota
     - NMOS output cascode
     - nfet_01v8
     - 5.1/4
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
     - 5.1/4 on 6.05/12
   * - bias
     - VCP diode
     - pfet_01v8
     - 0.5/12

The ``ota`` sizes are those kept by ``voutrim refine``, the candidate with the least gate area that meets every design margin of the unit at every corner (Refinement, sections Margins and Results), except the NMOS mirror and the B mirror's cascode. The refinement knew no distortion margin. The filter's second harmonic at 15 mV in mismatch samples needed the B cascode and an NMOS mirror of a quarter of the refined 6.05/12 at the same W/L (Band-pass filter, section Distortion). The ``bias`` cell follows the refined sizes. Its VCN stack copies the NMOS cascode and the refined NMOS mirror, which has the W/L of the present one. Its VCP diode keeps a width of 0.5 um, and its length is the one that gives 1/80 of the PMOS cascode's W/L, rounded to the 0.5 um grid (11.76 um to 12 um). ``voutrim refine --evaluate`` at commit f77dfce gives the unit 408.7 um² of gate area, with the 3 sigma offset estimate as the binding margin (6.80 mV at ff_hot against 7 mV). The short, wide input fingers keep the pair deep in weak inversion. The loads and PMOS mirrors (W/L 0.54) need less VSG than the 4/18 loads of the former hand sizes (W/L 0.22). Their smaller gate capacitance also lowers the excess phase, and with it the Q codes.

The former hand sizes were input fingers of 10/2, loads and PMOS mirrors of 4/18, an NMOS mirror of 3/12, both cascodes 4/1, a VCN stack of 4/1 on 3/12 and a VCP diode of 0.5/10, with 592 um² of gate area in the same evaluation. Their loads had been widened from 2/18 because with 2/18 the input pair kept only 73 mV of VDS at the 8 kHz tail at ss_cold and 70 mV at ff_cold (schematic), under 4 VT (80 mV at -40 °C). Even at 4/18, the input pair of the filter's damping OTA (OTA D) at its largest tail of the 20 kHz setting kept only 2.09 VT at ff_cold, against 4.19 VT with the adopted sizes.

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

The input pair is the subcell ``ota_input_pair``, one row of 13.85/1 fingers interleaved ABBAABBA with a dummy at each end, inside a closed p-tap ring on VSS. The dummies have gate, drain and source on VSS, so LVS drops them. Mirror pairs sit side by side in the same orientation. Every net has one met3 track in the channel, reached on met2 from the NMOS row and on met4 from the PMOS row. Every port's track runs to both edges of the cell, where the filter's top cell meets it. Every port is labelled on its track in the top cell in pin order, and the inner nets TAIL, DA, DB, PC, NM, NC (``ota``) and NX (``bias``) carry labels too, so that the testbenches can probe them after extraction. Magic writes the inner names in lower case, which ngspice does not distinguish.

With the refined sizes the ``ota`` cell was 70.05 um wide and 35.39 um tall, its ``ota_input_pair`` 22.47 um by 15.84 um, and the ``bias`` cell 76.77 um by 22.54 um (bounding boxes of the GDS files of the adoption run described under Results).

A size table with a missing or non-numeric width or length, or an unknown cell name, stops the generator before it writes any file.

``layout/check_guard_ring.py`` reads the GDS with KLayout and requires that the diffusion of ``ota_input_pair`` lies inside a closed loop of p-tap that connects through contacts and metal to the top cell's VSS label. ``make guard-ring`` runs it on ``build/gds/ota.gds`` and on the DAC arrays of ``dac6`` and ``dacq4``.

Testbenches
-----------

``benches/ota_ac.sp`` holds two copies of the cell, one at the unit tail of the 1 kHz setting (4.51 nA) and one at the 8 kHz setting (36.1 nA), each fed through its own ``bias`` from a current source on IDAC. A 1e18 H inductor from OUT to INN and 1 F from INN to VCM (0.70 V) hold OUT at VCM at DC and open the loop in the AC sweep (1 mHz to 1 MHz). The gain is read at 0.1 Hz against the differential input. The deck also prints the drain-source voltage of the pair, the tail, both output mirrors and both cascodes from the operating point.

``benches/ota_offset.sp`` is a unity-gain follower at VCM. It takes the operating point at the 1 kHz tail, changes the tail to 36.1 nA and takes the second, so both figures come from the same mismatch sample.

Results
-------

The figures below are for the extracted netlists of the refined unit, with the 6.05/12 NMOS mirror and without the B mirror's cascode, and they were not run again on the present unit. They come from the adoption run, ``signoff run signoff/ota.toml`` after ``make schematic netlist layout guard-ring`` on a copy of commit 11dfdb7 whose size table and stored codes were replaced by those of commit 6e4596f. The copy's sheets, benches and sign-off configuration are then those of commit 6e4596f. The run ended SIGNOFF PASS, with DRC, LVS and extraction clean, every row met and every planted fault caught. Every bench runs with ``gmin`` set to 1e-15 S. ngspice's default of 1 pS across every junction would add a conductance comparable with the output conductance at the 1 kHz tail and read the gain about 7 dB low (84.5 dB against 91.2 dB at tt, from ``signoff sim signoff/ota.toml ota_ac -j 2`` on the extracted netlists of a copy of commit 6e4596f with the ``gmin`` option taken out).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - corner
     - gain_1k (dB)
     - gain_8k (dB)
   * - tt
     - 91.21
     - 90.48
   * - ss_cold
     - 88.25
     - 86.37
   * - ff_hot
     - 90.48
     - 91.05
   * - ss_cold_fast_passives
     - 88.78
     - 86.77
   * - ff_hot_slow_passives
     - 90.48
     - 91.05
   * - tt_cold
     - 90.01
     - 88.21
   * - tt_hot
     - 90.97
     - 91.22
   * - ss_hot
     - 90.96
     - 90.91
   * - ff_cold
     - 90.67
     - 89.12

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
     - 309
     - 367
     - 161
     - 640
     - 285
     - 414
   * - ss_cold
     - 176
     - 264
     - 112
     - 614
     - 196
     - 503
   * - ff_hot
     - 272
     - 457
     - 171
     - 555
     - 364
     - 335
   * - ss_cold_fast_passives
     - 325
     - 265
     - 113
     - 763
     - 196
     - 503
   * - ff_hot_slow_passives
     - 272
     - 457
     - 171
     - 555
     - 364
     - 335
   * - tt_cold
     - 249
     - 277
     - 129
     - 672
     - 212
     - 488
   * - tt_hot
     - 348
     - 445
     - 174
     - 627
     - 348
     - 351
   * - ss_hot
     - 275
     - 432
     - 176
     - 550
     - 333
     - 366
   * - ff_cold
     - 173
     - 289
     - 142
     - 584
     - 227
     - 472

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
     - 249
     - 308
     - 195
     - 606
     - 198
     - 501
   * - ss_cold
     - 125
     - 217
     - 135
     - 591
     - 126
     - 573
   * - ff_hot
     - 215
     - 387
     - 220
     - 506
     - 261
     - 438
   * - ss_cold_fast_passives
     - 274
     - 218
     - 136
     - 739
     - 126
     - 573
   * - ff_hot_slow_passives
     - 215
     - 387
     - 220
     - 506
     - 261
     - 438
   * - tt_cold
     - 197
     - 230
     - 148
     - 652
     - 142
     - 558
   * - tt_hot
     - 291
     - 375
     - 225
     - 576
     - 246
     - 454
   * - ss_hot
     - 218
     - 362
     - 229
     - 497
     - 230
     - 469
   * - ff_cold
     - 121
     - 242
     - 158
     - 567
     - 157
     - 542

Against 4 VT (80 mV at -40 °C, 103 mV at 27 °C, 123 mV at 85 °C) every device keeps its margin, with 5.5 VT or more. The tightest is the PMOS output mirror at the 1 kHz tail, with 171 mV at ff_hot (5.5 VT) and 112 mV at ss_cold (5.6 VT). The input pair keeps 121 mV at the 8 kHz tail at ff_cold and 125 mV at ss_cold, both at 1.425 V, where the former hand sizes kept 83 mV and 87 mV (extracted netlists of commit d49e6ef). The NMOS output mirror keeps 0.34 V to 0.57 V, far more than it needs, because VCN stacks a full mirror VGS under the cascode's. A lower VCN would give that margin to the NMOS cascode and allow a lower VCM.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 18 18

   * - row
     - samples
     - mean (mV)
     - sigma (mV)
     - mean - 3 sigma (mV)
     - mean + 3 sigma (mV)
   * - offset_1k
     - 40
     - -1.11
     - 1.67
     - -6.10
     - 3.89
   * - offset_8k
     - 40
     - -0.96
     - 1.63
     - -5.84
     - 3.92
   * - offset_1k
     - 300
     - -0.70
     - 1.90
     - -6.42
     - 5.01
   * - offset_8k
     - 300
     - -0.56
     - 1.86
     - -6.14
     - 5.01

The offset rows (±10 mV) are judged on the 40 samples at tt of the adoption run. The 300 samples come from ``signoff sim signoff/ota.toml ota_offset --samples 300 --seed 7 -j 5`` on the same copy and its extracted netlists, and they are a score that gates nothing. Their sigma is about 14 % above that of the 40 samples, and their 3 sigma at the 1 kHz tail (5.71 mV) stays under the refinement's estimate of 6.00 mV at tt (Refinement, section Results).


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
     - 2478.7
     - 156.6
   * - bias
     - 8, 6 ports
     - 1730.0
     - 145.9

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
     - gain_1k 47.90 dB to 48.08 dB at the nine corners, caught (the patch's hand value of 49.7 dB is worked for the former hand sizes)
   * - ``tests/faults/no_guard_ring.patch``
     - input pair drawn without its guard ring
     - ``make guard-ring`` fails with "no p-tap guard ring around ota_input_pair"
   * - ``tests/faults/square_law_gm.patch``
     - Gm of the weak-inversion model taken from the square law
     - gm_model_1k 9298 % to 13502 % at the nine corners, caught

The shorted PMOS output cascode (``tests/faults/ota_pcascode_short.patch``) leaves 66.94 dB to 68.57 dB at 1 kHz and 67.66 dB to 69.55 dB at 8 kHz, because the PMOS mirror alone has that gain, so the 60 dB gain rows do not catch it. The 70 dB stretch rows read it as missed at every corner, but they gate nothing. These figures come from a copy of commit 6e4596f with the patch applied, ``make netlist`` and ``signoff sim signoff/ota.toml ota_ac --schematic -j 2``. With the former hand sizes the same fault left 70.2 dB to 71.1 dB at 1 kHz (commit d49e6ef). It is a listed miss (Listed misses, section Shorted PMOS output cascode).

Continuous integration
----------------------

``.ci/run`` runs the tests and the whole ``signoff run signoff/ota.toml``. On a clean clone of commit 9bdf463, ``CI=true HOME=$(mktemp -d) bash .ci/run`` took 4 min 1 s with the run held to two of the machine's eight cores by ``taskset -c 0,1``. An earlier clean clone of commit ba10983 took 6 min 14 s on the same two cores. The limit is 60 minutes on two cores.

Weak-inversion model
--------------------

The bench ``wi_model`` holds the equations of the reference paper against the extracted cell at every corner. Its method is described in the model reference page (Weak-inversion model). The adoption run gave the following errors of the model against ngspice over the nine corners, each worst at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 20 20 16 16

   * - row
     - limit (%)
     - least (%)
     - greatest (%)
   * - gm_model_1k
     - ±20
     - 0.72
     - 3.73
   * - gm_model_8k
     - ±20
     - 1.93
     - 4.13
   * - gbw_model_1k
     - ±20
     - 0.84
     - 3.89
   * - gbw_model_8k
     - ±20
     - 2.06
     - 4.31
   * - pole_model_1k
     - ±20
     - -0.08
     - 0.17

All five model rows are met, so nothing of the ``ota`` configuration stands in ``signoff/pending``.
