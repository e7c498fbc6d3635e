Sizing
======

``voutrim size specs/bpf.toml`` sizes the ``ota`` cell of the band-pass filter from the weak-inversion equations of the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region) and the project's characterisation, and runs no simulation. It writes a sizes table of the same form as ``cells/sizes.toml`` with the xschem sheets made from it into ``build/size/``, or writes ``cells/sizes.toml`` itself with ``--write``. It prints a report that gives each figure, the equation it came from and the row it is sized against.

Targets
-------

``specs/bpf.toml`` holds the filter's targets, each with its unit, and names the limits file whose corners it is sized over (``signoff/bpf.limits.toml``).

.. list-table::
   :header-rows: 1
   :widths: 22 22 40

   * - key
     - value
     - meaning
   * - setting
     - 300 Hz, 1 kHz, 2 kHz, 8 kHz, 20 kHz with IREF 1.08, 3.61, 7.22, 28.9, 72.2 nA
     - f0 settings, 300 Hz and 20 kHz marked stretch
   * - q
     - 2
     - Q after trim
   * - capacitor
     - 20 pF
     - C1 and C2
   * - vcm, vdd_min, vdd_max
     - 0.70 V, 1.425 V, 1.575 V
     - common mode and supply range
   * - load_capacitance, load_resistance
     - 0.2 pF, 10 GOhm
     - stated load of BP and LP
   * - idd, idd_setting
     - 0.5 uA at 2k
     - row idd_2k
   * - ota_gain, offset_3sigma, offset_samples
     - 60 dB, 10 mV, 40
     - rows gain_1k, gain_8k, offset_1k and offset_8k of the OTA
   * - thd_input, thd
     - 15 mV, 1 %
     - rows thd_1k and thd_8k

A missing key, a value without a unit or with the wrong unit, a target that the DAC window of codes 16 to 63 cannot reach at some corner, a kit that is not on this machine, a missing characterisation and a headroom short of 4 VT at a binding setting each stop the command with a message, and nothing is written.

Method
------

The unit tail at each setting follows from f0 = sqrt(GmB GmC / (C1 C2)) / (2 pi) with two B units, four C units and C2 = 2 C1, which is 2 Gu / (2 pi C1) with Gu = Itail / (2 n VT) of one unit, (2) and (9), with n of the input finger at its own current from ``build/char/operating.csv`` (see Characterisation, section Operating points). The same equation with each corner's n, VT and capacitor corner gives the f0 code that the search will need, and the command stops when it leaves the window. The input pair is the narrowest finger, at the landed length and count, that keeps the inversion coefficient IC = ID / (2 n mu Cox VT² W/L) under 0.1 at the highest tail and holds its own offset within half the budget. mu and Cox come from the kit's nfet_01v8 parameters. The diode loads and PMOS mirrors are 20 times narrower in W/L than the input side. The offset is the quadrature sum over the device pairs of each pair's threshold mismatch, from the kit's mismatch parameters, referred to the input, and it is sized to 3 sigma under the limit with a margin of two standard errors of a sigma estimated from 40 samples. The mirrors share what the input pair leaves equally, and the NMOS mirror keeps its landed W/L because the VCN stack of ``bias`` copies it. The headroom of the tail and the pair at VCM uses the input device's VGS at its current with its body effect, against 4 VT at each corner. HD3 at the THD input follows from the tanh law (7), x²/12 with x = V / (2 n VT). GBW and the dominant pole come from (10) and (11), and the excess phase at f0 from the mirror poles, each near gm / C of the mirror's gate. The tail, cascodes, ``bias``, ``dampbias``, the DACs and the capacitors are kept as in ``cells/sizes.toml``.

The characterisation covers the landed device sizes only. The sized input pair runs at up to 7.3 times the highest characterised current per square, so the command holds n and gm/ID at the nearest characterised point and says so in its report.

Sizes against the hand sizes
----------------------------

The sized cell was built from a copy of commit 6dcbbc6 after ``voutrim size specs/bpf.toml --write`` and ``make schematic netlist``. The figures of both cells are from ``signoff sim signoff/ota.toml ota_ac --schematic``, ``signoff sim signoff/ota.toml ota_offset --schematic`` and ``signoff sim signoff/bpf.toml bpf_ac --schematic`` on that copy and on commit 6dcbbc6 itself (the hand-sized filter figures are the ``bpf_ac`` run of commit efa9e51 in Band-pass filter, section Results, on the same cells).

.. list-table::
   :header-rows: 1
   :widths: 34 20 20

   * - figure
     - ``voutrim size``
     - hand sizes
   * - input pair a side (W/L um)
     - 4 x 2/2
     - 4 x 10/2
   * - diode loads and PMOS mirrors (W/L um)
     - 1.8/9
     - 4/18
   * - NMOS mirror (W/L um)
     - 1.875/7.5
     - 3/12
   * - input IC at 1 kHz and 20 kHz, tt (report)
     - 0.0013, 0.025
     - 0.0003, 0.005
   * - offset 3 sigma, 1 kHz and 8 kHz (40 samples)
     - 8.12 mV, 7.98 mV
     - 4.15 mV, 3.98 mV
   * - gain at ss_cold, 1 kHz and 8 kHz
     - 85.4 dB, 80.6 dB
     - 86.3 dB, 81.7 dB
   * - input pair VDS at 8 kHz, ss_cold and ff_cold (``ota_ac``)
     - 151 mV, 144 mV
     - 87 mV, 83 mV
   * - OTA D input pair VDS at 8 kHz, ss_cold and ff_cold (``bpf_ac``)
     - 147 mV, 144 mV
     - 78 mV, 76 mV
   * - Q codes kept over the corners, 1 kHz and 8 kHz
     - 1 to 2, 2 to 3
     - 4 to 8, 6 to 11
   * - Q codes kept in 40 samples, 1 kHz and 8 kHz
     - 0 to 3, 1 to 4
     - 4 to 7, 7 to 10
   * - f0, Q and gain rows of ``bpf_ac``
     - met
     - met

The report predicts its own design well. It gave a Q code of 1.7 to 1.8 for the sized cell, and the search kept 1 to 3, and it gave 7.2 at 1 kHz for the hand sizes, where the search kept 6 at tt. It gave a pair VDS of 119 mV at ss_cold and 8 kHz for the sized cell against 151 mV simulated, and 85 mV for the hand sizes against 87 mV.

The two designs trade the same quantities in opposite directions. The smaller mirrors of the sized cell carry less gate capacitance, so the excess phase falls from about 0.2 to 0.05 and the Q code drops to the bottom of its window. The narrower input pair runs at a higher VGS, so the pair keeps nearly twice the VDS at the cold corners and removes the headroom concern of the damping OTA (Design review, R20). The price is offset, 8.1 mV of the 10 mV limit against 4.2 mV.

The sized cell was not adopted, and the hand sizes stayed the signed-off design until the refined sizes of ``voutrim refine`` replaced them (Refinement, section Adoption). The sized cell meets every row that was run, but it leaves two standard errors of margin on the offset row and no room below Q code 0, so a sample or corner that needs less damping than the fixed branch of ``dacq4`` gives cannot be trimmed (one sample already kept code 0). Its headroom gain is real, and a damping DAC with a smaller fixed branch would let the sized mirrors be used. Neither the sized cell's layout nor its extraction has been run.

Square law
----------

The square law (4) gives gm = sqrt(2 mu Cox (W/L) ID). For the same gm as (2), ID / (n VT), it needs W/L = ID / (2 mu Cox (n VT)²) a side. With mu Cox = 249 uA/V² of the 10/2 bin, that is W/L = 0.0032 at the 1 kHz tail (2.26 nA a side, n = 1.4505) and 0.060 at the 20 kHz tail (45 nA a side, n = 1.5007), against 20 for the hand sizes. At those W/L the device sits at IC near 1, where gm/ID is well below its weak-inversion value of 1/(n VT) and where neither law holds, so a square-law sizing would put the pair out of weak inversion at every setting. The command has no square-law option.

Tests
-----

``tests/test_size.py`` runs every bad input of the list above, compares the unit tail for 1 kHz and 20 pF with 2 pi f0 C n VT, runs target tables 2 mV either side of the cold-corner headroom limit, checks that the report gives the input IC at every setting, and rebuilds the sheets from the written sizes.

The input IC, the supply sum, the Q code from the excess phase and HD3 are each held within 1e-3 of a hand value worked from the stand-in characterisation and the kit's parameters. The window is judged on the unrounded code, and target tables that need codes 15.6 and 63.4 stop the command while 16.4 and 62.6 pass. Supply ranges 0.5 mV outside and inside the corners, a characterisation whose cold corner is at -39.9 °C, and cases in which a narrower finger first reaches IC = 0.1 or the pair falls short of headroom at two settings (in both orders) test each limit and each worst-corner pick.
