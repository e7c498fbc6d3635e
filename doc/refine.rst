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
* a unit standing for OTA D at its largest tail of the 20 kHz setting (31/16 of the unit tail), with the cascode biases of a unit, for the headroom,
* the band-pass filter at the 1 kHz and 8 kHz settings with the stated load on BP and LP, at f0 code 40, read at Q code 0 and again at Q code 15 with the reading of ``bpf_ac``.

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

The kept candidate has the least gate area among those that meet every margin at every corner, the earlier one on a tie. With none, the candidate with the least sum of normalised shortfalls is kept and reported as not meeting them.

A target table without the ``[refine]`` table, a box outside the kit's device bins, a kit that is not on this machine, a first corner that the limits file does not have and a budget too small for one candidate at the first corners each stop the command with a message before any run, and nothing is written.

Output
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - ``build/refine/sizes.toml``
     - the kept sizes in the form of ``cells/sizes.toml``, its first line naming the command, start, seed, batch and budget
   * - ``build/refine/trials.csv``
     - every candidate with its batch, status, runs, area, sizes, the worst-corner figure of every margin, the sum of shortfalls and the corners it ran
   * - ``build/refine/refine.png``
     - the least area meeting every margin against the runs spent
   * - ``build/refine/runs/``
     - a folder for each candidate with its sheets, netlist and one run folder for each corner
