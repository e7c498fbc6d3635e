Refinement
==========

``voutrim refine specs/bpf.toml`` moves the sizes of the unit OTA with ngspice in the loop until every corner of the filter's specification holds the unit's figures with margin, and keeps the candidate with the least gate area among those that do. It is the second step of size, refine and trim. ``voutrim size`` computes the start from the weak-inversion equations, and ``voutrim trim`` stores the codes of an adopted design.

The hand sizes and the sizes of ``voutrim size`` pull the unit in opposite directions (Sizing, section Sizes against the hand sizes). The hand sizes keep 4.2 mV of 3 sigma offset but leave OTA D's input pair at 44 mV of VDS at ff_cold and the 20 kHz setting. The weak-inversion sizes keep nearly twice the headroom but spend 8.1 mV of offset and push the Q codes to the bottom of their window. Offset, headroom and excess phase move with the same widths and lengths, so no single equation picks the middle.

Command
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - option
     - meaning
   * - ``--start size``
     - the first candidate is the result of ``voutrim size`` on the same target table, with the landed cascodes, snapped to the grid (default). It needs ``build/char/operating.csv``, so ``make characterise`` must have run.
   * - ``--start random``
     - the first candidate is a uniform random point of the box, drawn with the seed
   * - ``--seed N``
     - seed of the TPE sampler and of the random start (default 1)
   * - ``--budget N``
     - ngspice runs to spend (default 2000). The budget is a count of runs and never a time.
   * - ``--batch N``
     - candidates asked for and told together (default 6, or ``batch`` of the ``[refine]`` table)
   * - ``-j N``
     - ngspice runs at once, each on one thread
   * - ``--out FOLDER``
     - output folder (default ``build/refine``)
   * - ``--evaluate SIZES``
     - runs no optimiser, and prints every margin figure of the unit in the size table SIZES at every corner, with the same runs as a candidate

``make refine`` runs it with ``JOBS``, ``BUDGET`` and ``SEED`` taken from the make command line. Neither the command nor the target runs in CI.

The ``[refine]`` table of ``specs/bpf.toml`` gives the box, the grid and the first corners.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - group
     - W range (um)
     - L range (um)
   * - input finger (four a side)
     - 1 to 20
     - 1 to 4
   * - diode loads and PMOS mirrors
     - 0.5 to 8
     - 2 to 20
   * - NMOS mirror
     - 0.5 to 8
     - 2 to 20
   * - PMOS cascode
     - 2 to 8
     - 0.5 to 1
   * - NMOS cascode
     - 0.5 to 8
     - 0.5 to 4

W moves in steps of 0.05 um and L in steps of 0.5 um. The PMOS mirrors take the load's size. The ``bias`` cell follows the unit: its VCN stack copies the NMOS mirror and the NMOS cascode, and its VCP diode keeps the landed width of 0.5 um with a length that sets its W/L to 1/80 of the PMOS cascode's. The PMOS cascode therefore keeps a W/L of 2 or more, so that the VCP diode stays inside the kit's longest bin of 20 um. The tail, ``dampbias``, the DACs and the capacitors keep their landed sizes.

Method
------

The optimiser is Optuna's TPE sampler with a fixed seed. It asks for a batch of candidates, every candidate of the batch is simulated, and the results are told to the sampler in candidate order once the whole batch is done. The same seed, batch and budget therefore give the same candidates on any number of cores. The start is enqueued as the first trial. Each margin's normalised shortfall is given to the sampler as a constraint, and the objective is the gate area of the unit (both input sides, the loads, the PMOS and NMOS mirrors, both cascodes and the tail).

Each candidate's sheets are written by ``cells/schematic.py`` from a size table in which its groups replace the landed ones, and xschem exports the filter's netlist from them, as ``make schematic netlist`` does for the landed cells. One evaluation is one single-threaded ngspice run of one candidate at one corner, in a folder of its own, with the corner's models, temperature and supply as ``voutrim trim`` writes them (nominal, no mismatch). It holds:

* a unit with its own ``bias`` at the 1 kHz and 8 kHz unit tails (IREF x 40 / 32), output held at VCM by a 1e18 H loop, for the open-loop gain at 0.1 Hz and the unit's gm/ID,
* a unit at the 20 kHz unit tail of code 40, for the input finger's current,
* a unit standing for OTA D at its largest tail of the 20 kHz setting, biased as in the filter through ``dacq4`` at Q code 15 and ``dampbias`` from the 20 kHz unit's VBN, with the cascode biases of that unit, for the headroom,
* the band-pass filter at the 1 kHz and 8 kHz settings with the stated load on BP and LP, at f0 code 40, read at Q code 0 and again at Q code 15 with the reading of ``bpf_ac``.

Up to commit 9f65fd7 the unit standing for OTA D ran from an ideal tail of 31/16 of the unit tail. At tt the sixteenths of ``dacq4`` carry 0.92 of their nominal current, so that ideal tail was 6.6 % above the filter's, and the pair's VDS read 2.65 mV below the filter's own OTA D (``tests/test_refine_second.py`` at tt). Biased through the filter's own damping path, it reads within 1 mV of it. The evaluations and runs quoted below were made with the ideal tail.

1/Q is linear in the Q code, so the Q code for Q = 2 is interpolated from the two readings. f0 at code 40 is interpolated to that Q code, and the f0 code follows from f0 proportional to the code, as the bench search predicts it. The 3 sigma offset is computed as ``voutrim size`` computes it, from the kit's threshold mismatch and the device areas, with the gm/ID of the input finger, the load and the NMOS mirror read from the corner's operating point at the 1 kHz tail. The inversion coefficient is ID / (2 n mu Cox VT² W/L) of one finger at the 20 kHz tail, with n from the finger's gm/ID at the 1 kHz tail (deep in weak inversion, where gm = ID / (n VT) holds) and mu and Cox from the kit. It is scaled to the 8 kHz f0 code, which the 20 kHz setting shares because its IREF keeps the same ratio to f0.

Margins
-------

Each margin is a design margin inside a row of the specification, and every one must hold at every corner.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - figure
     - margin
     - row it protects
   * - open-loop gain at the 1 kHz and 8 kHz tails
     - 70 dB or more
     - gain_1k and gain_8k (60 dB)
   * - 3 sigma offset
     - 7 mV or less
     - offset_1k and offset_8k (10 mV)
   * - OTA D's input-pair VDS, tail VDS and the VSD or VDS of both PMOS mirrors and the NMOS mirror
     - 4 VT of the corner or more
     - the Q rows at the 20 kHz stretch setting, and every row after extraction
   * - Q code for Q = 2, both settings
     - 2 to 13
     - q_1k, q_8k and their Monte Carlo rows
   * - f0 code, both settings
     - 20 to 58
     - f0_1k, f0_8k and the trim rows
   * - input pair's IC at the 20 kHz tail
     - under 0.1
     - peak gm/ID over the tuning range

A candidate first runs at the first corners (ss_cold, ff_cold and ff_hot_slow_passives at the start). Only a candidate that meets every margin there runs at the other six. A corner where a candidate misses a margin joins the first corners when its batch is told. Every kept candidate has run at all nine corners. A run that fails (no convergence, a lost -3 dB point, a missing or garbled figure) counts its runs, and its candidate is refused and told to the sampler as failed, never scored as zero. When the budget cannot carry a candidate that met the first corners through the other six, the candidate is left unfinished and is not kept.

The kept candidate has the least gate area among those that meet every margin at every corner, the earlier one on a tie. With none, the candidate with the least sum of normalised shortfalls is kept and reported as not meeting them. Either way only a candidate that ran at every corner without a failed run can be kept, because a corner that was never run adds no shortfall. When no candidate did, the command says so and writes no ``sizes.toml``, and removes one left by an earlier run.

The binding margin of a design, which the report and the start study print, is the margin with the largest normalised shortfall at its worst corner, or with the least room when every margin is met.

A target table without the ``[refine]`` table, a box outside the kit's device bins, a kit that is not on this machine, a first corner that the limits file does not have and a budget too small for one candidate at the first corners each stop the command with a message before any run, and nothing is written.

Output
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - ``build/refine/sizes.toml``
     - the kept sizes in the form of ``cells/sizes.toml``, its first line naming the command, start, seed, batch and budget. It is not written when no candidate is kept.
   * - ``build/refine/trials.csv``
     - every candidate with its batch, status, runs, area, sizes, the worst-corner figure of every margin, the sum of shortfalls and the corners it ran
   * - ``build/refine/refine.png``
     - the least area meeting every margin against the runs spent
   * - ``build/refine/runs/``
     - a folder for each candidate with its sheets, netlist and one run folder for each corner

Results
-------

``voutrim refine specs/bpf.toml --budget 2000 -j 6`` ran at commit ec6ed8c from the weak-inversion start with seed 1 and batches of 6. It spent 1998 of the 2000 runs on 305 candidates in 51 batches. No run failed. 157 candidates met every margin at every corner, 145 missed a margin and 3 were left unfinished by the budget. The first candidates to meet every margin came in the second batch, after 48 runs, with 674 um². The kept candidate 229 came in batch 39, after 1519 runs.

.. image:: refine.png

The start, the sizes of ``voutrim size`` with the landed cascodes, misses the offset margin (8.1 mV) and the low end of the Q code window (0.55 at ff_hot_slow_passives).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - group (W/L um)
     - hand
     - ``voutrim size``
     - refined
   * - input finger, four a side
     - 10/2
     - 2/2
     - 13.85/1
   * - diode loads and PMOS mirrors
     - 4/18
     - 1.8/9
     - 2.95/5.5
   * - NMOS mirror
     - 3/12
     - 1.875/7.5
     - 6.05/12
   * - PMOS cascode
     - 4/1
     - 4/1
     - 3.4/1
   * - NMOS cascode
     - 4/1
     - 4/1
     - 5.1/4
   * - VCP diode of ``bias``
     - 0.5/10
     - 0.5/10
     - 0.5/12
   * - gate area of the unit
     - 592 um²
     - 196.9 um²
     - 408.7 um²
   * - binding margin
     - OTA D's pair VDS, 2.09 VT at ff_cold
     - offset, 8.10 mV at ff_hot
     - offset, 6.80 mV at ff_hot

The refined input finger is short and wide, so the pair stays deep in weak inversion (IC 0.0026 at most, at ss_cold, and 0.0021 at tt in the evaluation at commit f77dfce below). The loads and PMOS mirrors are wider and shorter than the hand sizes (W/L 0.54 against 0.22), so their VSG falls and OTA D's pair keeps 4.19 VT at ff_cold, against 2.09 VT with the hand sizes. Their smaller gate capacitance also lowers the excess phase, and the Q codes fall from about 4 to 12 (hand) to about 2 to 7. The smaller load area (16 um² against 72 um²) costs offset, 6.8 mV against the margin of 7 mV, and that margin binds.

Each table below gives every margin figure of one design at every corner, from ``voutrim refine specs/bpf.toml --evaluate SIZES -j 2`` at commit f77dfce with the size table of each design (``cells/sizes.toml``, ``build/size/sizes.toml`` of ``voutrim size specs/bpf.toml`` and ``build/refine/sizes.toml`` of the run above). The headroom is that of OTA D at its largest tail of the 20 kHz setting.

Hand sizes
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - gain 1k (dB)
     - gain 8k (dB)
     - offset 3σ (mV)
     - pair VDS (VT)
     - tail VDS (VT)
     - PMOS A VSD (VT)
     - PMOS B VSD (VT)
     - NMOS VDS (VT)
     - Q code 1k
     - Q code 8k
     - f0 code 1k
     - f0 code 8k
     - IC 20k
   * - tt
     - 89.0
     - 87.3
     - 3.73
     - 5.57
     - 9.53
     - 7.37
     - 36.50
     - 21.53
     - 5.48
     - 8.09
     - 40.73
     - 43.61
     - 0.0052
   * - ss_cold
     - 86.3
     - 81.7
     - 3.65
     - 2.27
     - 8.11
     - 6.85
     - 40.06
     - 30.65
     - 7.28
     - 10.30
     - 39.04
     - 42.62
     - 0.0052
   * - ff_hot
     - 88.5
     - 88.3
     - 3.91
     - 3.12
     - 10.24
     - 6.99
     - 29.96
     - 16.26
     - 4.83
     - 7.66
     - 41.24
     - 44.88
     - 0.0052
   * - ss_cold_fast_passives
     - 86.7
     - 82.2
     - 3.65
     - 9.56
     - 8.29
     - 6.95
     - 47.52
     - 30.89
     - 8.57
     - 11.87
     - 30.24
     - 32.37
     - 0.0040
   * - ff_hot_slow_passives
     - 88.5
     - 88.3
     - 3.91
     - 3.12
     - 10.24
     - 6.99
     - 29.96
     - 16.26
     - 3.71
     - 6.04
     - 51.74
     - 56.20
     - 0.0065
   * - tt_cold
     - 87.9
     - 84.3
     - 3.65
     - 5.76
     - 8.87
     - 7.28
     - 44.60
     - 30.08
     - 7.19
     - 9.99
     - 33.93
     - 36.38
     - 0.0045
   * - tt_hot
     - 88.9
     - 88.3
     - 3.91
     - 5.56
     - 9.88
     - 7.21
     - 31.85
     - 16.79
     - 4.37
     - 7.00
     - 46.23
     - 49.93
     - 0.0058
   * - ss_hot
     - 88.8
     - 87.7
     - 3.92
     - 3.23
     - 9.43
     - 7.42
     - 28.88
     - 17.32
     - 4.82
     - 7.60
     - 46.98
     - 50.99
     - 0.0059
   * - ff_cold
     - 88.5
     - 85.5
     - 3.65
     - 2.09
     - 9.33
     - 7.56
     - 41.67
     - 29.26
     - 6.86
     - 9.86
     - 34.15
     - 37.54
     - 0.0046
The hand sizes (592 um² of gate area) miss the margin on OTA D's input-pair VDS at ss_cold, ff_hot, ff_hot_slow_passives, ss_hot and ff_cold.

Sizes of voutrim size
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - gain 1k (dB)
     - gain 8k (dB)
     - offset 3σ (mV)
     - pair VDS (VT)
     - tail VDS (VT)
     - PMOS A VSD (VT)
     - PMOS B VSD (VT)
     - NMOS VDS (VT)
     - Q code 1k
     - Q code 8k
     - f0 code 1k
     - f0 code 8k
     - IC 20k
   * - tt
     - 88.0
     - 85.9
     - 7.71
     - 8.63
     - 7.32
     - 7.38
     - 36.32
     - 21.73
     - 1.09
     - 2.14
     - 41.35
     - 45.02
     - 0.0272
   * - ss_cold
     - 85.3
     - 80.0
     - 7.59
     - 5.39
     - 5.81
     - 6.88
     - 39.83
     - 30.88
     - 2.10
     - 3.18
     - 39.79
     - 43.78
     - 0.0299
   * - ff_hot
     - 87.7
     - 87.1
     - 8.10
     - 6.03
     - 8.18
     - 7.00
     - 29.83
     - 16.41
     - 0.85
     - 1.88
     - 41.88
     - 45.75
     - 0.0252
   * - ss_cold_fast_passives
     - 85.7
     - 80.2
     - 7.59
     - 12.79
     - 5.88
     - 6.98
     - 47.29
     - 31.15
     - 2.10
     - 3.34
     - 30.81
     - 33.80
     - 0.0231
   * - ff_hot_slow_passives
     - 87.7
     - 87.1
     - 8.10
     - 6.03
     - 8.18
     - 7.00
     - 29.83
     - 16.41
     - 0.55
     - 1.45
     - 52.73
     - 57.61
     - 0.0318
   * - tt_cold
     - 86.9
     - 82.8
     - 7.58
     - 8.94
     - 6.55
     - 7.30
     - 44.42
     - 30.29
     - 1.86
     - 2.91
     - 34.61
     - 37.99
     - 0.0261
   * - tt_hot
     - 88.0
     - 86.9
     - 8.10
     - 8.54
     - 7.73
     - 7.23
     - 31.68
     - 16.98
     - 0.66
     - 1.67
     - 47.14
     - 51.44
     - 0.0283
   * - ss_hot
     - 87.8
     - 86.2
     - 8.10
     - 6.23
     - 7.24
     - 7.44
     - 28.66
     - 17.56
     - 0.88
     - 1.95
     - 47.87
     - 52.26
     - 0.0286
   * - ff_cold
     - 87.7
     - 84.5
     - 7.57
     - 5.11
     - 7.22
     - 7.58
     - 41.56
     - 29.40
     - 1.88
     - 2.87
     - 34.64
     - 38.11
     - 0.0263
The sizes of ``voutrim size`` (196.9 um²) miss the offset margin at every corner and the low end of the Q code window at most corners.

Refined sizes
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - gain 1k (dB)
     - gain 8k (dB)
     - offset 3σ (mV)
     - pair VDS (VT)
     - tail VDS (VT)
     - PMOS A VSD (VT)
     - PMOS B VSD (VT)
     - NMOS VDS (VT)
     - Q code 1k
     - Q code 8k
     - f0 code 1k
     - f0 code 8k
     - IC 20k
   * - tt
     - 91.2
     - 90.5
     - 6.00
     - 7.80
     - 10.09
     - 7.89
     - 38.00
     - 20.09
     - 3.07
     - 4.67
     - 39.90
     - 42.34
     - 0.0021
   * - ss_cold
     - 88.2
     - 86.4
     - 5.53
     - 4.35
     - 8.92
     - 7.45
     - 41.75
     - 29.19
     - 4.34
     - 5.92
     - 38.21
     - 40.68
     - 0.0026
   * - ff_hot
     - 90.5
     - 91.0
     - 6.80
     - 5.30
     - 10.76
     - 7.47
     - 31.35
     - 14.91
     - 2.75
     - 4.40
     - 40.21
     - 43.25
     - 0.0019
   * - ss_cold_fast_passives
     - 88.8
     - 86.8
     - 5.53
     - 11.74
     - 9.00
     - 7.57
     - 49.21
     - 29.31
     - 4.90
     - 6.77
     - 29.62
     - 31.36
     - 0.0020
   * - ff_hot_slow_passives
     - 90.5
     - 91.0
     - 6.80
     - 5.30
     - 10.76
     - 7.47
     - 31.35
     - 14.91
     - 2.06
     - 3.46
     - 50.50
     - 54.29
     - 0.0023
   * - tt_cold
     - 90.0
     - 88.2
     - 5.52
     - 7.95
     - 9.60
     - 7.89
     - 46.24
     - 28.54
     - 4.15
     - 5.78
     - 33.26
     - 35.29
     - 0.0023
   * - tt_hot
     - 91.0
     - 91.2
     - 6.80
     - 7.75
     - 10.37
     - 7.73
     - 33.28
     - 15.41
     - 2.44
     - 4.03
     - 45.16
     - 48.45
     - 0.0021
   * - ss_hot
     - 91.0
     - 90.9
     - 6.80
     - 5.39
     - 9.94
     - 7.97
     - 30.36
     - 15.90
     - 2.79
     - 4.43
     - 45.86
     - 49.27
     - 0.0021
   * - ff_cold
     - 90.7
     - 89.1
     - 5.51
     - 4.18
     - 10.18
     - 8.17
     - 43.27
     - 27.76
     - 3.99
     - 5.56
     - 33.36
     - 35.66
     - 0.0023
The refined sizes (408.7 um²) meet every margin at every corner.


Offset against 40 samples
~~~~~~~~~~~~~~~~~~~~~~~~~

The kept sizes were copied into ``cells/sizes.toml`` of a copy of commit f77dfce, and ``make schematic netlist`` and ``signoff sim signoff/ota.toml ota_offset --schematic -j 6`` were run on it. The 40 samples at tt gave sigma 1.81 mV at the 1 kHz tail and 1.77 mV at the 8 kHz tail, and the rows read 3 sigma about the mean from -6.21 mV to 4.67 mV and from -5.94 mV to 4.68 mV, which is 5.44 mV and 5.31 mV. The refinement's estimate at tt is 6.00 mV, 10 % above the sampled figure at the 1 kHz tail. ``tests/test_refine.py`` holds the estimate from the recorded tt run within 30 % of the recorded 40-sample figure. The kept sizes were then adopted (section Adoption).

Adoption
--------

The kept candidate was adopted into ``cells/sizes.toml`` at commit 6e4596f. The rule is that every binding row of both configurations keeps at least the room to its limit that the hand sizes leave at their worst corner, or that the candidate gains room where the hand sizes are tight (OTA D's headroom at 8 kHz and 20 kHz at the cold corners, the Q codes) without giving up more than half of any other row's room. The candidate was judged on a copy of commit 11dfdb7 with the kept sizes in ``cells/sizes.toml``, after ``make schematic netlist layout guard-ring`` and ``make trim JOBS=1``, by ``signoff run signoff/ota.toml`` (SIGNOFF PASS, on the extracted ``ota`` and ``bias``) and ``signoff run signoff/bpf.toml`` (every binding filter row met on the schematic). The hand sizes were judged by the same two runs in the clean-clone CI run of commit ca5f557. The copy's size table and stored codes are those that commit 6e4596f holds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - row (room to the nearer limit at the worst corner or sample)
     - hand sizes
     - refined sizes
     - change
   * - gain_1k, gain_8k
     - 26.3 dB, 21.7 dB
     - 28.2 dB, 26.4 dB
     - gained
   * - offset_1k, offset_8k (40 samples)
     - 5.33 mV, 5.51 mV
     - 3.90 mV, 4.17 mV
     - 27 % and 24 % given up
   * - model rows of ``wi_model``
     - 13.7 % to 19.9 %
     - 15.7 % to 19.8 %
     - kept within 1 %
   * - f0_8k, f0_8k_mc, trim_8k
     - 114.9 Hz, 114.5 Hz, 114.9 Hz
     - 112.2 Hz, 110.1 Hz, 112.2 Hz
     - 2 % to 4 % given up
   * - every other f0, Q, gain at f0 and trim row
     - met
     - the same room or more, or at most 1 % less
     - kept
   * - idd_2k
     - 253 nA
     - 263 nA
     - gained
   * - thd_1k, thd_8k
     - 0.286 %, 0.494 %
     - 0.179 %, 0.346 %
     - 37 % and 30 % given up
   * - f0_model_1k, f0_model_8k
     - 15.1 %, 12.5 %
     - 15.5 %, 15.0 %
     - gained
   * - DAC rows
     - unchanged cells
     - unchanged cells
     - kept

No row gives up half of its room. The candidate gains where the hand sizes are tight. OTA D's input pair keeps 120 mV at 8 kHz at ss_cold and ff_cold (78 mV and 76 mV with the hand sizes, ``bpf_ac``) and 98 mV and 97 mV at 20 kHz (47 mV and 44 mV, ``bpf_tune``), above 4 VT (80 mV at -40 °C). The stored Q code at ss_cold and 20 kHz falls from 15, the top of the window, to 7. The candidate therefore qualifies. The distortion row gives up the most room because the Q codes are lower, and it is still met at 0.82 % at ss_cold_fast_passives. The copy's ``signoff run signoff/ota.toml`` also ran the ``ota`` faults, which were caught.

The three designs side by side, from the runs named above (hand and refined) and from ``voutrim refine --evaluate`` and Sizing, section Sizes against the hand sizes (the sizes of ``voutrim size``, which were never laid out):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - hand
     - ``voutrim size``
     - refined (adopted)
   * - gain at the worst corner, 1 kHz and 8 kHz tails
     - 86.3 dB, 81.7 dB (extracted)
     - 85.4 dB, 80.6 dB (schematic)
     - 88.2 dB, 86.4 dB (extracted)
   * - offset 3 sigma, 1 kHz tail, 40 samples
     - 3.74 mV (extracted)
     - 8.12 mV (schematic)
     - 5.00 mV (extracted)
   * - OTA D's input-pair VDS, ss_cold and ff_cold, 20 kHz setting
     - 47 mV, 44 mV
     - 5.1 VT to 12.8 VT over the corners (evaluation, section Results)
     - 98 mV, 97 mV
   * - stored Q codes over the corners, 1 kHz, 8 kHz and 20 kHz
     - 4 to 8, 6 to 11, 9 to 15
     - 1 to 2 and 2 to 3 kept by ``bpf_ac`` at 1 kHz and 8 kHz
     - 2 to 5, 4 to 6, 4 to 7
   * - stored f0 codes over the corners, 1 kHz, 8 kHz and 20 kHz
     - 30 to 52, 32 to 57, 33 to 60
     - not stored
     - 29 to 51, 31 to 55, 32 to 57
   * - supply at 2 kHz, worst corner
     - 247 nA
     - not run
     - 237 nA
   * - gate area of the unit
     - 592 um²
     - 196.9 um²
     - 408.7 um²
   * - ``ota`` layout area
     - 2777 um²
     - not laid out
     - 2479 um²

``signoff sim signoff/ota.toml ota_offset --samples 300 --seed 7 -j 5`` on the copy's extracted netlists gave sigma 1.90 mV at the 1 kHz tail and 1.86 mV at the 8 kHz tail, and 3 sigma about the mean from -6.42 mV to 5.01 mV and from -6.14 mV to 5.01 mV (5.71 mV and 5.58 mV). This is a score that gates nothing. The 40-sample row of the same copy read 5.00 mV and 4.88 mV, against the limit of 10 mV.

Start study
-----------

``voutrim study refine-start specs/bpf.toml -j 5`` (``make study-refine``) ran ``voutrim refine`` from the weak-inversion start and from a uniform random point of the box, each with seeds 1, 2 and 3, a budget of 400 runs and batches of 6, at commit 11dfdb7. For each run it reads the trials file and counts the runs spent by the end of the batch that brought the first candidate meeting every margin at every corner. A run that finds none counts as its whole budget and is marked. The figure of the study is the median of those counts from the random start over the median from the weak-inversion start.

.. list-table::
   :header-rows: 1
   :widths: 15 10 25 20 30

   * - start
     - seed
     - runs to the first candidate
     - best area at 400 runs
     - binding margin at the end
   * - weak-inversion
     - 1
     - 48
     - 413.6 um²
     - Q code at 1 kHz, 2.09 at ff_hot_slow_passives
   * - weak-inversion
     - 2
     - 24
     - 587.0 um²
     - f0 code at 8 kHz, 55.5 at ff_hot_slow_passives
   * - weak-inversion
     - 3
     - 30
     - 388.7 um²
     - f0 code at 8 kHz, 57.8 at ff_hot_slow_passives
   * - random
     - 1
     - 48
     - 403.0 um²
     - f0 code at 8 kHz, 54.8 at ff_hot_slow_passives
   * - random
     - 2
     - 24
     - 545.1 um²
     - f0 code at 8 kHz, 54.7 at ff_hot_slow_passives
   * - random
     - 3
     - 30
     - 440.4 um²
     - f0 code at 8 kHz, 57.5 at ff_hot_slow_passives

The median is 30 runs from both starts, with a spread of 24 to 48 runs over the seeds from each, so the ratio is 1.00. The study does not show that the weak-inversion start reaches a candidate sooner. The reason is in the trials files. The start is only the first candidate, and it misses two margins itself (offset 8.1 mV and the Q code at 0.55). The next candidates come from the TPE sampler's random start-up draws, which depend only on the seed, so candidates 2 to 10 are the same for both starts with the same seed, and in every seed the first candidate that met every margin was one of them. The best areas differ once the sampler models the results (medians 413.6 um² from the weak-inversion start and 440.4 um² from the random start), but three seeds cannot separate those spreads. A start that shapes the draws that follow it, for example start-up draws around the start point, would be needed to measure the claim, and is not built.

.. image:: refine_start.png

Tests
-----

``tests/test_refine.py`` runs the refinement on a stand-in evaluation whose least-area point meeting every margin is known by hand (reached within 600 runs), checks that one and four workers write the same trials file, judges every margin just inside and just past its limit, picks the worst corner, the kept candidate and the binding margin from unequal values in both orders, refuses a failed run and a garbled figure while counting their runs, stops on every bad input before any run, and runs a real refinement of two runs at tt. It also checks that a candidate with a failed run or one short of a corner is never kept, that the budget leaves candidates unfinished when it cannot carry them through the other corners, and that no sizes are written when none finished, and it holds the inversion coefficient of the kept candidate's recorded tt run to a hand value within 0.1 %. CI runs these tests and never runs the refinement itself. ``tests/test_startstudy.py`` reads committed trials files with a known first batch and least area, one of which finds nothing within its budget, takes the ratio with the seeds in both orders and refuses a missing, unnamed, garbled or unordered trials file.
