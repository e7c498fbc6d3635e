Hand-over views
===============

The filter is handed to the level above with four views: a symbol to draw it, a LEF abstract to place it, a Verilog-A model to simulate a system around it, and a datasheet. The symbol ``cells/bpf/bpf.sym`` is written by ``cells/schematic.py`` like every other cell, and xschem netlists the filter's own benches from it.

LEF
---

``make lef`` runs ``layout/lef.py``, which loads ``bpf`` from ``build/mag`` in Magic with the kit's rcfile and writes ``build/lef/bpf.lef`` with ``lef write -hide``. The committed copy is ``lef/bpf.lef``. Magic puts no date or path in the file, so a rebuild gives the same bytes.

The macro is CLASS BLOCK, 216.305 x 369.940 um, with its origin at the layout's lower-left corner (ORIGIN 0 139.7). Each of the 17 ports is a PIN on met2 that ends at the top edge of the block.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 40

   * - pin
     - direction
     - use
     - x of the met2 line (um)
   * - VSS
     - INOUT
     - GROUND
     - 70.90 to 71.20
   * - VDD
     - INOUT
     - POWER
     - 71.70 to 72.00
   * - BP, LP
     - OUTPUT
     - SIGNAL
     - 72.50 to 72.80, 73.30 to 73.60
   * - VIN, VCM
     - INPUT
     - SIGNAL
     - 74.10 to 74.40, 74.90 to 75.20
   * - IREF
     - INPUT
     - SIGNAL
     - 86.30 to 86.60
   * - F0 to F5
     - INPUT
     - SIGNAL
     - 87.10 to 91.40 at a pitch of 0.8
   * - Q0 to Q3
     - INPUT
     - SIGNAL
     - 91.90 to 94.60 at a pitch of 0.8

Every port's bus line in the channel between the two columns of cells runs up to the top edge (y = 230.24 um in the layout's coordinates), and its label with Magic's port class and use sits on the last 0.4 um. The obstructions of met3 and met4 stop 1.6 um short of the edge, so a router reaches each pin from above on met2. Everything else is one obstruction a layer from nwell to met4, with met2 cut out around the pins, because the level above must not route across the integrator nodes, the MIM capacitors or the DAC arrays. met5 is free over the whole block. VDD and VSS are single 0.3 um lines, which carry the block's 0.2 uA with no measurable drop, and a wider strap is the level above's choice.

The extension adds 12.7 um of met2 to BP and 87.6 um to LP. The extraction gives BP 269.04 fF and LP 233.89 fF of wiring, 4.1 fF and 11.0 fF more than before the extension, under 0.06 % of each 20 pF node.

signoff's ``lef`` check holds the abstract to the layout (size, each pin on its own net's metal, all metal under a PIN or an obstruction), and a ``[[rebuilt]]`` entry holds ``lef/bpf.lef`` equal to the file just built. ``tests/test_lef.py`` runs the generator against a missing cell and failing Magic runs, and reads the built abstract for the 17 pins, their direction and use, their reach to the top edge and the size against the GDS.

Verilog-A model
---------------

``models/bpf.va`` is the filter as a behavioural module with the same 17 ports. ``make model`` compiles it with OpenVAF into ``build/osdi/bpf.osdi``, which ngspice loads with ``pre_osdi``. A deck instantiates it as ``bpf`` through a short subcircuit that ``voutrim.vamodel.netlist()`` writes, so any filter bench can run the model in place of the transistor netlist.

The codes are read as logic levels against half of VDD. IREF flows into a diode law, I = is (exp(V / n VT) - 1), so the pin sits near the voltage of the reference diode (0.29 V for 3.61 nA at 27 °C with the default 1 pA). The unit tail and the damping tail follow the DAC cells:

.. code-block:: text

   I = gain x IREF x F / 32
   ID = I x (16 + qgain x Q) / 16

Each OTA is a tanh pair of its units (the tanh law (7) of the reference paper, with the transconductance of (2) at its origin) followed by one mirror pole. The pair's output current charges an inner node with the pair's own transconductance and a capacitance Cm a unit, so the pole's time constant is n VT Cm / (Itail / 2), and the node drives the output with the same transconductance.

.. code-block:: text

   iout = count x Itail x tanh(vid / (2 n VT)) / (1 + s n VT Cm / (Itail / 2))

OTA A (VIN against VCM) and OTA D (VCM against BP, at the damping tail) drive BP, the two B units integrate BP onto LP, and the two C units feed LP back to BP. C1 and C2 are ideal capacitors of value c. VT follows the circuit temperature. The block draws (14 I + 4 ID) from VDD, as the supply-current sum of the filter gives (Band-pass filter, section Supply current), and IREF comes from its own source.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - parameter
     - default
     - meaning
   * - n
     - 1.356
     - slope factor of the input finger (the adopted finger at its own source-bulk voltage, 1 kHz tail, tt)
   * - c1
     - 20 pF
     - C1 on BP
   * - c2
     - 40 pF
     - C2 on LP, twice C1 in the filter
   * - cm
     - 1 pF
     - mirror capacitance of a unit
   * - gain
     - 1
     - code gain of the f0 DAC and the loop transconductance together
   * - qgain
     - 1
     - Q steps of the damping DAC in sixteenths of a unit tail
   * - is
     - 1 pA
     - saturation current of the IREF diode
   * - gfloor
     - 1 fS
     - floor of each pole node's conductance, so that a tail of zero leaves no floating node

With the excess phase of one pole in each integrator, ω0 τ = 2 Cm / C at f0, whatever the tail, and 1/Q falls from GmD/Gm by about that amount. A pole at Cm = 0.55 pF and C = 20 pF therefore raises Q at Q code 0 from 2.0 to about 2.5, which is what the extracted filter reads at tt.

Fit
~~~

``make fit-model`` extracts the filter with ``signoff extract`` and runs ``voutrim fit-model``, which writes ``models/bpf_fit.csv`` with a first line that names the command and the hash of the extracted netlist. At each corner of the filter's limits file, with that corner's nominal models, the extracted filter runs at the stored f0 codes of the 1 kHz and 8 kHz settings with the stated load, once at Q code 0 and once at Q code 15. n stays at its default, c1 takes the capacitor corner's value (20.00 pF, 22.44 pF high, 17.69 pF low) and c2 twice that. The fit file's column c holds c1. At Q code 0 the code gain and Cm are solved so that the model's response, read as the benches read it (f0 as the geometric mean of the -3 dB points, and Q), gives the filter's f0 and Q within 0.01 %. At Q code 15 the Q step gain is solved the same way with gain and Cm held. The model's response in this fit is its small-signal transfer function in ``voutrim.vamodel``, which ``tests/test_vamodel.py`` holds to the compiled model: from responses that ngspice computed with the OSDI file at a code gain of 1.05, Cm of 0.7 pF and a Q step gain of 0.85, the fit returns 1.04990, 0.69984 pF and 0.85011.

The plan fitted only Cm and the code gain at Q code 0. With those two the model read Q at the stored codes up to 8.5 % low (ss_cold_fast_passives at 8 kHz), and Q was outside 3 % at six corners and settings, because the narrow sixteenths of ``dacq4`` carry 0.81 to 1.05 of a nominal sixteenth over the corners (Band-pass filter, section DAC design). The Q step gain is therefore fitted too, at the top of the Q window, and the comparison runs at the stored Q codes of 2 to 7, between the two fitted points.

In the committed fit (the stored codes searched on the extraction, commit fcdf2a5) the code gain runs from 0.83 (ss_cold, 8 kHz) to 1.02 (tt_hot, 1 kHz). It lumps the DAC's gain (0.97 to 1.04 at code 40) with the loop's departure from (2) at the fixed n and the mirrors' current loss, so it is lowest where VT is smallest. Cm runs from 0.48 pF to 0.91 pF, larger at 8 kHz and at cold corners, where the mirrors move toward moderate inversion, and the Q step gain from 0.76 to 1.00.

The fitted Q step gain lies 4 % to 5 % under the damping DAC's own Q step that ``dacq4_dc`` reads at DC (0.921 against 0.957 at tt and 1 kHz, 0.795 against 0.836 at ss_cold, 0.998 against 1.050 at ff_hot), because OTA D's transconductance grows a little less than its tail. The two are independent simulations of the same current ratio, and at these three corners they order alike.

Comparison with the extracted filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bpf_va`` is a command bench of the filter's configuration. At each corner it runs the extracted filter and the model at the stored codes of the 1 kHz and 8 kHz settings, each in its own decks: an AC sweep over the band of the code search, read loaded and then unloaded as ``bpf_trim`` reads it, and a transient of 15 mV peak at the filter's own loaded f0 (rounded to 1 Hz), seven periods to settle and eight recorded at 128 points a period, the timing of ``bpf_thd``. HD2 and HD3 are the second and third harmonics against the fundamental of BP. The differences are rows of the configuration with the tolerances below, and each holds at every corner. The figures are from ``signoff run signoff/bpf.toml -j 6`` on a clean clone of commit f7eaa2f, the run of the datasheet, with the stored codes searched on the extraction and the model fitted to them.

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - model against extracted filter
     - tolerance
     - 1 kHz, nine corners
     - 8 kHz, nine corners
   * - f0
     - ±3 %
     - -0.03 % to +0.01 %
     - -0.04 % to +0.00 %
   * - Q
     - ±3 %
     - +0.14 % to +0.44 %
     - +0.19 % to +0.56 %
   * - gain at f0
     - ±0.5 dB
     - +0.05 dB to +0.10 dB
     - +0.07 dB to +0.10 dB
   * - HD3 at 15 mV
     - ±30 %
     - -6.0 % to +16.6 %
     - +8.9 % to +25.7 %

The model reads HD3 high, by most at 8 kHz and the cold corners. HD3 of a tanh pair goes as 1/n², and the model holds n at 1.356, while the input finger's n reaches 1.411 at the 8 kHz tail at ss_cold (Band-pass filter, section Model), which alone puts the model 8 % high there. A single unit's HD3 at 15 mV reads 2 % under the law (Band-pass filter, section Distortion).

The tanh pair is odd, so a model with no load has no even harmonic at all. With the stated 10 GOhm load on BP and LP, each integrator node draws about 70 pA, which OTA D and the C units supply with an input offset near 1 mV, and that offset gives the model an HD2 of 0.004 % to 0.104 %. The filter's HD2 comes mostly from the asymmetry of the real OTA, and it is larger.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - HD2 filter 1k (%)
     - HD2 model 1k (%)
     - HD2 filter 8k (%)
     - HD2 model 8k (%)
   * - tt
     - 0.119
     - 0.057
     - 0.085
     - 0.007
   * - ss_cold
     - 0.144
     - 0.084
     - 0.082
     - 0.010
   * - ff_hot
     - 0.110
     - 0.044
     - 0.077
     - 0.006
   * - ss_cold_fast_passives
     - 0.174
     - 0.104
     - 0.120
     - 0.013
   * - ff_hot_slow_passives
     - 0.094
     - 0.034
     - 0.065
     - 0.004
   * - tt_cold
     - 0.162
     - 0.092
     - 0.112
     - 0.012
   * - tt_hot
     - 0.101
     - 0.039
     - 0.075
     - 0.005
   * - ss_hot
     - 0.098
     - 0.039
     - 0.070
     - 0.005
   * - ff_cold
     - 0.159
     - 0.092
     - 0.092
     - 0.012

A system simulation with the model therefore understates HD2 at 15 mV by at most 0.11 % of the fundamental (ss_cold_fast_passives, 8 kHz), and its THD by about as much, because HD2 dominates the filter's THD at this level. The model's HD2 is never above the filter's.

The bench prints the wall time of each ngspice run, start-up and netlist reading included. In the same run, on two cores, the extracted filter took 1.3 s to 1.7 s for the AC sweeps of one setting and 4.0 s to 4.7 s for the transient, and the model 0.015 s to 0.021 s and 0.026 s to 0.028 s, so the model is about 90 times faster for the AC sweep and 160 times for the transient. Most of the model's time is ngspice's own start-up.

Datasheet
---------

``make datasheet`` runs ``voutrim datasheet``, which writes ``doc/datasheet.rst`` and its Bode plot ``doc/datasheet_bode.png`` from the folder of one finished ``signoff run signoff/bpf.toml`` (``build/signoff/bpf`` unless ``RUN`` names another). It reads the run's specification table and values, its ``report.json`` (verdict, checks and the cell areas), ``trim/codes.csv`` and the ``bode.csv`` that ``bpf_va`` leaves in the folders of tt, ss_cold and ff_hot. It gives the pins, the code tables, the stored codes, every row of the specification with its worst, least and greatest figure, the supply current and area, the Bode plot of the extracted filter and the model at the 1 kHz and 8 kHz settings, the run's checks and verdict, and the commit at which it was written. It also checks that every file whose hash the run recorded is unchanged in the tree, and says so. A missing or garbled input stops it with a message before anything is written.

The committed datasheet is from ``signoff run signoff/bpf.toml -j 6`` on a clean clone of commit f7eaa2f, after ``make install netlist layout lef model extract guard-ring``, which ended SIGNOFF PASS for ``bpf``. The clone lay outside the project's folder, where the lock check has no copy of the locked files to compare and reports N/A. The datasheet counts 17 of the run's 28 input files as changed since, because the exported netlists carry the path of the tree in their comment lines, and because ``bpf_model`` and the configuration's ``bpf_ac`` entry were changed afterwards to run faster, with the same figures (Band-pass filter, sections Model and Testbenches). Earlier datasheets came from the clean-clone CI run of commit aa99463 and from a run of commit 9f65fd7.
