Design review
=============

Each finding of the design review of the plan is listed with the failing case, its severity, the change that closes it and the bench, fault or test that shows it closed. Status is one of covered (the named check runs in CI and holds), open (the check runs and the row is not met yet) or not built (the part that will carry the check does not exist yet, and its row stands in ``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R1
     - PMOS loads of 1/2 um give a 3 sigma offset of 15.6 mV against the 10 mV row
     - serious
     - PMOS loads and mirrors 2/18 (drawn 4/18 for the input pair's headroom), NMOS mirror 3/12
     - ``ota_offset``, 40 samples, rows offset_1k and offset_8k
     - covered
   * - R2
     - Q spread of about 4 % sigma puts some of 40 samples outside ±10 %
     - serious
     - 4-bit Q code on the damping OTA, searched per corner and sample
     - rows q_1k_mc, q_8k_mc (``bpf_ac``), trim_q_1k, trim_q_8k (``bpf_trim``)
     - not built
   * - R3
     - mirror-pole excess phase raises Q and the gain at f0
     - serious
     - separate input and damping OTAs, 20 pF capacitors
     - rows q_1k, q_8k, gain_f0_1k, gain_f0_8k, tune_q_300, tune_q_20k
     - not built
   * - R4
     - an exhaustive code search cannot end within 60 minutes on two cores
     - serious
     - predicted search in the window 16 to 63, offline stored codes
     - CI time on a clean clone, 4 min 1 s on two cores at commit 9bdf463 with the OTA cells, model bench and study tests (OTA and bias cells, section Continuous integration); the filter's search is not built yet and will be timed again with it
     - covered
   * - R5
     - a shorted PMOS output cascode still gives about 67 dB and passes gain_1k
     - serious
     - the fault shorts the NMOS output cascode instead, the PMOS short is a listed miss
     - ``[[fault]]`` on gain_1k, PMOS patch measured with ``signoff sim`` and listed in ``tests/misses.md``
     - covered
   * - R6
     - the code search can reach code 0 or find no code, and a crash is no catch
     - serious
     - search window, ``may_fail`` measures, ``no_code = 1``
     - a test of the search with no fitting code
     - not built
   * - R7
     - a fault build that reruns ``voutrim trim`` hides a halved MSB
     - serious
     - fault builds never remake ``trim/codes.csv``
     - ``[[fault]]`` on trim_1k
     - not built
   * - R8
     - an opened C2 can be undone by a search that goes below code 16
     - minor
     - window from code 16, second entry on trim_1k
     - two ``[[fault]]`` entries, on f0_1k and trim_1k
     - not built
   * - R9
     - a square-law K' fitted to the sweep reproduces gm and passes
     - minor
     - K' from the kit's mobility and oxide thickness
     - ``[[fault]]`` on gm_model_1k (caught at every corner); the entry on f0_model_1k comes with the filter's model bench
     - covered
   * - R10
     - decks cannot tell ff_hot from ff_hot_slow_passives
     - serious
     - ``bpf_trim`` is a command bench that reads SIGNOFF_CORNER
     - ``bpf_trim`` codes at those two corners
     - not built
   * - R11
     - the DAC sinks IDAC while the tail diode must be fed
     - minor
     - 1:1 PMOS turnaround in ``bias``
     - ``bias`` LVS, OTA benches fed through it, the single operating point test
     - covered
   * - R12
     - figure names missing from the filter benches
     - minor
     - locked rows name ``bpf_tune``, ``bpf_thd`` prints four figures
     - ``signoff run`` with no row lacking its figure
     - not built
   * - R13
     - a fixed cascode bias starves the NMOS mirror at ss and -40 °C (65.6 dB and 55.1 dB)
     - serious
     - VCN from stacked NMOS diodes, VCP from one PMOS diode of W/L 1/80 of the cascode
     - rows gain_1k and gain_8k at nine corners, mirror VDS printed by ``ota_ac``
     - covered

Second review
-------------

Two further cases were found by reading the plan and the specification. Both hold for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - S1
     - BP and LP are bare 20 pF integrator nodes with no stated load, so 2 pF at BP moves f0 at 1 kHz to 953 Hz and a 10 MOhm probe ruins Q, while the unloaded benches pass
     - serious
     - state the largest load of BP and LP in the filter's pin table, run the filter benches and the stored-code generation with that load and unloaded, buffer any output that must drive more
     - filter benches with the stated load
     - not built
   * - S2
     - the LDO has no voltage reference, so an ideal source in its bench hides the reference's spread and current
     - serious
     - a transistor-level reference inside ``ldo`` with budgets for current, spread and drift, which size the 4-bit trim, and no ideal reference in the LDO benches
     - LDO rows vout_trim, vout_trim_mc and iq with the reference included
     - not built
