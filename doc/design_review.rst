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
     - rows q_1k_mc and q_8k_mc, met on the schematic with the search in each of 40 samples (Q 1.94 to 2.07, ``bpf_ac`` at commit efa9e51), and rows trim_q_1k and trim_q_8k, met on the schematic with the stored Q codes of ``bpf_trim`` (commit 6a92563)
     - covered
   * - R3
     - mirror-pole excess phase raises Q and the gain at f0
     - serious
     - separate input and damping OTAs, 20 pF capacitors
     - rows q_1k, q_8k, gain_f0_1k, gain_f0_8k, met on the schematic at nine corners (``bpf_ac`` at commit efa9e51), and the stretch rows tune_q_300 and tune_q_20k, met on the schematic by ``bpf_tune`` (commit e9b1039)
     - covered
   * - R4
     - an exhaustive code search cannot end within 60 minutes on two cores
     - serious
     - predicted search in the window 16 to 63, offline stored codes
     - CI time on a clean clone on two cores, 4 min 1 s at commit 9bdf463 with the OTA cells alone, 11 min 29 s at commit 2be53d9 with the filter's code search in 49 runs of ``bpf_ac``, 29 min 31 s at commit bba3632 with every filter bench and seven faults, and 31 min 10 s at commit e8b7f34 with the tests on both cores (Band-pass filter, section Continuous integration)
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
     - ``tests/test_search.py``, targets beyond codes 16 and 63 and beyond Q code 15, and a -3 dB point lost during the search. The search uses no ``meas``, so ``bpf_ac`` has no ``may_fail`` list
     - covered
   * - R7
     - a fault build that reruns ``voutrim trim`` hides a halved MSB
     - serious
     - fault builds never remake ``trim/codes.csv``
     - ``[[fault]]`` dac6_halved_msb on trim_1k, caught at eight corners (621 Hz at tt), whose build remakes the netlists but not ``trim/codes.csv``, and the stale-code test of ``tests/test_trim.py``
     - covered
   * - R8
     - an opened C2 can be undone by a search that goes below code 16
     - minor
     - window from code 16, second entry on trim_1k
     - ``[[fault]]`` entries c2_open on f0_1k (code 16 kept at every corner) and c2_open_trim on trim_1k (5.05 kHz at the stored code at tt)
     - covered
   * - R9
     - a square-law K' fitted to the sweep reproduces gm and passes
     - minor
     - K' from the kit's mobility and oxide thickness
     - ``[[fault]]`` on gm_model_1k (caught at every corner), and ``[[fault]]`` square_law_f0 on f0_model_1k of the filter (+6312 % to +8651 %)
     - covered
   * - R10
     - decks cannot tell ff_hot from ff_hot_slow_passives
     - serious
     - ``bpf_trim`` is a command bench that reads SIGNOFF_CORNER
     - ``bpf_trim`` reads SIGNOFF_CORNER and meets the trim rows with the stored codes, which are 41 at ff_hot and 52 at ff_hot_slow_passives at 1 kHz. The other filter benches search their own codes at every corner
     - covered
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
     - ``signoff run signoff/bpf.toml`` measures every binding row on the schematic and prints the stretch rows tune_300, tune_20k, tune_q_300, tune_q_20k, thd75_1k and thd75_8k with their figures, and ``bpf_trim`` prints the figures of the trim rows
     - covered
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
     - ``bpf_ac`` reads every figure with 0.2 pF and 10 GOhm on BP and LP and again unloaded, under the same names, and ``voutrim trim`` stores f0 and Q of each stored code loaded and unloaded in ``trim/codes.csv``, which ``bpf_trim`` reads again under the trim rows
     - covered
   * - S2
     - the LDO has no voltage reference, so an ideal source in its bench hides the reference's spread and current
     - serious
     - a transistor-level reference inside ``ldo`` with budgets for current, spread and drift, which size the 4-bit trim, and no ideal reference in the LDO benches
     - LDO rows vout_trim, vout_trim_mc and iq with the reference included
     - not built

Third review
------------

The third review read the filter's plan against probe simulations of the landed cells. R21 was found by a later probe of a plain ``dac6``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R14
     - OTA A's excess phase puts the zero phase of BP 2.1 % (tt, 1 kHz) to 2.85 % (ss cold, 8 kHz) below the centre, so a search on the phase misses the ±3 % window
     - serious
     - f0 from the -3 dB points, Q from their difference, the phase as a diagnostic only
     - ``tests/test_bandpass.py`` with a known centre and an input phase offset, ``bpf_ac`` at nine corners
     - covered
   * - R15
     - the stated load moves f0 by 1 %, which with the rounding at codes 28 to 30 nearly fills the window
     - minor
     - the f0 search keeps the code whose worse reading, loaded or unloaded, is nearest the target
     - ``tests/test_search.py`` with the loaded reading the worse in one case and the unloaded in the other, and ``bpf_ac`` printing both readings under the same names
     - covered
   * - R16
     - each OTA draws twice its tail, so the supply budget was low by about half
     - minor
     - budget table counts both branches, damping unit up to 1.94 tails
     - ``bpf_idd`` at nine corners, 139 nA to 247 nA (commit e9b1039), and the hand sum of the branch currents within 5 % at tt in ``tests/test_filter_benches.py``
     - covered
   * - R17
     - the square-law and opened-C2 faults carried hand values of the earlier 10 pF plan
     - minor
     - 4.7 uS against 63 nS, 2.07 kHz at code 16 and 4.9 kHz near code 41, an entry on f0_model_1k
     - the ``[[fault]]`` entries c2_open (2.09 kHz at code 16 at tt) and square_law_f0 (+7459 % at tt) of ``signoff/bpf.toml``, each with its hand value in the patch and the entry's comment
     - covered
   * - R18
     - the CI budget left out the unloaded re-measure and the layout faults
     - minor
     - both counted, the whole run stays near 30 minutes on two cores
     - CI time of a clean clone after each filter issue (Band-pass filter, section Continuous integration)
     - covered
   * - R19
     - 95 DAC units in separate guard rings would not fit the area row
     - minor
     - one common-centroid array in one guard ring, units of one size (2/16)
     - the ``dac6`` array of 95 units and 52 dummies in 120.3 x 74.9 um, the whole cell 11,141 um² (Band-pass filter, section DAC layout); the ``area`` row waits for the filter layout
     - not built
   * - R20
     - OTA D at up to 1.94 tails keeps about 9 mV less input VDS than a unit, near 4 VT at ss cold and 8 kHz
     - minor
     - ``bpf_thd`` (1 kHz and 8 kHz) and ``bpf_tune`` (300 Hz and 20 kHz) print OTA D's input VDS at every corner, and the refined unit adopted at commit 6e4596f keeps 4 VT there by a margin of ``voutrim refine``
     - ``bpf_ac`` with the hand sizes at commit b5215d2: 81 mV at ss_cold and 75 mV at ff_cold, at or under 4 VT. With the adopted unit (Refinement, section Adoption): 120 mV at both corners at 8 kHz and 98 mV and 97 mV at 20 kHz (``bpf_tune``), against 80 mV
     - covered
   * - R21
     - the reference diode's low VDS reads the DAC high by 3 % to 10 %, differently at each corner
     - minor
     - units of 2/16 with less barrier lowering, the plain reference kept, and a code-40 band of 0.95 to 1.08 from the barrier lowering of the unit
     - rows dac_gain_1k and dac_gain_8k of ``dac6_dc`` at nine corners (0.968 to 1.040 at commit b5215d2), and the hand comparison in ``tests/test_dac_bench.py``
     - covered

Fourth review
-------------

The fourth review read the plan's refinement, filter layout, hand-over views and CI budget after layout against the landed project, the locked limits and the kit's Magic and KLayout files.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix
     - shown by
     - status
   * - R22
     - under a layout fault only nets labelled in the top cell can be probed, and ``bpf_model`` reads devices by their schematic names, which the flat extracted netlist renumbers
     - serious
     - benches named by a fault probe no nets inside the units, the headroom prints move to ``bpf_thd``, which no fault names, and ``bpf_model`` finds its finger and tails by their nets, telling the unnamed twin units by their inputs
     - the five filter faults caught on the extracted filter and the ``bpf_model`` rows met after extraction in ``signoff run signoff/bpf.toml`` at commit 7c88411 (Band-pass filter, sections Filter layout and Planted faults)
     - covered
   * - R23
     - a Verilog-A loop of ideal tanh transconductors gives Q = 1.45 and -2.8 dB at f0 where the filter gives 1.94 and 0.98 V/V
     - serious
     - one mirror pole in each OTA, Cm and the code gain fitted once from the extracted filter at Q code 0, the Q step gain of the damping DAC fitted at Q code 15, compared at the stored codes against written tolerances
     - the eight ``va_*`` rows of ``bpf_va`` met at nine corners in ``signoff run signoff/bpf.toml`` on a clean clone of commit 9f65fd7, Q within 0.44 % and HD3 within 16 % (Hand-over views, section Verilog-A model)
     - covered
   * - R24
     - margins on headroom alone favour a narrow input pair that leaves peak gm/ID, and ff_hot_slow_passives would find no f0 code after extraction
     - serious
     - f0 code from 20 to 58 at both settings and the input IC under 0.1 at the 20 kHz tail are margins of ``voutrim refine`` at every corner
     - ``tests/test_refine.py`` with each margin just inside and just past its limit, and the kept candidate of the refinement run at commit ec6ed8c, whose f0 codes run from 29.6 to 54.3 and IC stays under 0.0026 over the nine corners (Refinement, section Results)
     - covered
   * - R25
     - 30 x 30 um MIM units at the generator's pitch, with full dummy plates, take 60,000 um² or more, and a plate over 40 um is flagged by one of the kit's KLayout decks
     - minor
     - narrow edge dummies, units of 30 x 30 um or smaller, the area restated
     - the ``area`` figure after the filter layout: 80,020 um² at commit 7c88411 against 50,000 um² in the stretch row and the restated 60,000 to 65,000 um², with the capacitor field below both columns (Band-pass filter, section Filter layout)
     - open
   * - R26
     - batches told as they arrive give different candidates on six and on eight cores
     - minor
     - a fixed batch size written into the trials file, results told in candidate order once the batch is done
     - ``tests/test_refine.py``, a stand-in refinement with one and four workers writing the same trials file byte for byte
     - covered
   * - R27
     - ``bpf_ac`` reads the filter 784 times over nine corners and 40 samples, about 33 s a reading on signoff's full RC netlist with KLU, some 430 CPU minutes
     - serious
     - the project's own extraction with ``extresist ignore`` on VDD and VSS (1,210 resistors against 35,155), named through the ``extracted`` key and remade by every fault build, compared with signoff's full RC netlist on ``bpf_trim``
     - the own extraction is still about 2.4 times slower than the capacitance extraction on ``bpf_ac``, so CI keeps the capacitance extraction; the whole ``signoff run signoff/bpf.toml -D netlist=build/extracted_own/bpf.spice`` on a clean clone of commit ed3017b ended SIGNOFF PASS in 50 min 51 s on six cores, outside CI (Band-pass filter, section Wire resistance)
     - open
   * - R28
     - a stored code searched on the schematic at -2.2 % falls to about -3.4 % after the wiring of BP and LP, where one step is 3.4 % (code 29)
     - serious
     - ``voutrim trim`` searches on Magic's extraction, names it and its hash in the codes file, and prints each code's room
     - ``tests/test_trim.py``, a stand-in read at -2.2 % reports 0.8 % of room, and the same stand-in with 1.1 % more capacitance keeps the next code; the trim rows met at nine corners in the clean-clone CI run of commit aa99463, with 2.31 % of room in trim_1k at tt and 1.09 % at the least (ss_cold_fast_passives)
     - covered
   * - R34
     - THD at 15 mV reached 1.84 % in mismatch samples (ss_cold_fast_passives, schematic), from mirror errors that the feedback pairs absorb
     - serious
     - B mirror cascode, 3.025/6 NMOS mirror, four OTA C units, 40 pF C2
     - rows thd_1k_mc, thd_8k_mc
     - covered
