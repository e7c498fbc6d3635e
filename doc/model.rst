Weak-inversion model
====================

``voutrim.model`` predicts the small-signal figures of one ``ota`` unit from the equations of the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region). The input pair works in weak inversion, so its gm follows the drain current with the slope factor n of the input device, and the cascoded output stack sets the output resistance. The bench ``wi_model`` compares each prediction with ngspice at every corner, and the five model rows hold the error within ±20 %.

Equations
---------

Each function takes the corner's n and the thermal voltage VT from ``thermal_voltage`` at the corner's temperature. Frequencies are returned in Hz, so (10) and (11) are divided by 2π.

.. list-table::
   :header-rows: 1
   :widths: 10 28 62

   * - equation
     - function
     - as implemented
   * - (2)
     - ``transconductance``
     - gm = ID / (n VT)
   * - (7)
     - ``pair_current``
     - ID1 - ID2 = Itail tanh(Vid / (2 n VT)), the paper's form with the slope factor added
   * - (9)
     - ``unit_transconductance``
     - Gm = gm(Itail / 2) A_IM, which is Itail / (2 n VT) for a mirror gain A_IM of 1
   * - (10)
     - ``output_resistance``, ``dominant_pole``
     - f1 = 1 / (2π R_out C_load)
   * - (11)
     - ``unity_gain_frequency``
     - GBW = gm A_IM / (2π C_load)

R_out is the NMOS stack (cascode over the output mirror) in parallel with the PMOS stack. Each stack gives R = (1 + (gm + gmbs) ro_cas) ro_mir + ro_cas, with ro = 1 / gds of the device. gm, gmbs and gds are read from the operating point, so the body effect of the cascodes is included.

``error_pct`` gives the error figure (predicted - simulated) / simulated in %, and ``within`` says whether a figure lies inside a limit. ``unity_crossing`` and ``corner_frequency`` read the unity-gain and -3 dB frequencies from a magnitude response by interpolation in log-log. The -3 dB level is taken against the first point of the response, which must lie far below the pole.

Testbench
---------

``benches/wi_model.py`` is a command bench. signoff runs it once a corner from the project's root, with SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP set. SIGNOFF_HEADER names a file with the corner's model includes, ``.temp`` and ``.param vdd``, and SIGNOFF_NETLIST names a file with the bench's cells, extracted or from the schematic. The bench writes one deck into SIGNOFF_DIR that includes both files and runs it in one single-threaded ngspice. The script puts its own tree's ``src`` first on the import path, so that a patched copy runs its own model.

The netlist holds ``bias`` only when the bench lists both cells (``cell = ["ota", "bias"]``). With ``cell = "ota"`` the bench includes ``build/netlist/bias.spice`` from the schematic export and says so on stderr.

The deck holds, for the 1 kHz tail (IDAC 4.51 nA) and the 8 kHz tail (IDAC 36.1 nA), one ``bias`` fed by a bench current source and three circuits:

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - circuit
     - connection
     - figures
   * - held copy
     - INN at VCM (0.70 V), OUT held at VCM by a voltage source, ac 1 V on INP
     - simulated Gm, Itail for Gm, the operating point of the input finger
   * - open copy
     - 20 pF from OUT to VSS, 1e18 H from OUT to INN and 1 F from INN to VCM, ac 1 V on INP
     - simulated GBW and pole, Itail for GBW, gm, gmbs and gds of the output stack
   * - finger
     - one nfet_01v8 of the input finger's size from ``cells/sizes.toml``, body on VSS
     - n from a dc sweep of VGS

The deck runs three analyses: an operating point, a dc sweep of the finger and an ac sweep from 10 uHz to 1 MHz at 20 points a decade.

* n is the slope of ln ID over VGS of the finger at the finger's own operating current, Itail / 8. After the operating point the finger's source, drain and gate sources are set to VSB, VDS and VGS of a finger of the held copy, and the gate is swept ±150 mV around its operating VGS in 5 mV steps. The slope at the operating current is taken rather than the steepest one, because (2) is the derivative of (1) at the bias point, and at the 8 kHz tail the slope has begun to rise towards moderate inversion (n of 1.416 against a steepest 1.379 at tt in the run of section Results). The source sits at VSB rather than at VSS, because the pair's body effect lowers n with the 0.2 V to 0.45 V of VSB that the tail leaves.
* Gm is the short-circuit output current per input volt, the real part of the current in the holding source at 10 uHz.
* GBW is the unity crossing of the magnitude of v(OUT) / (v(INP) - v(INN)) of the open copy. The gain is taken against the differential input, so the small part of the dc loop that is left at low frequency does not count.
* The pole is the -3 dB frequency of the same response against its value at 10 uHz. At 10 uHz the 1e18 H inductor has 63 Tohm, in quadrature with the 0.46 Tohm output, so it moves the magnitude by less than 1e-4.
* Itail is @m[id] of the tail device. The tail, the output mirrors and the cascodes are found in SIGNOFF_NETLIST by their gate and their pair of drain and source nets (inner nets tail, da, pc, nm, nc, ports out, vdd, vss), in either order of drain and source, because extraction renumbers the devices. The same code finds XMTAIL and the other schematic names.

ngspice places its gmin across every device junction. With the default of 1 pS at the two cascode drains the output sees 2 pS, which is as large as the stack's own conductance at the 1 kHz tail (R_out of 0.46 Tohm). The first runs read a pole of 33.4 mHz against 17.4 mHz predicted at tt, and an open-loop gain of 83.3 dB instead of 89.0 dB. The deck therefore sets gmin to 1 fS, which leaves the figures within 0.1 % of the devices' own. The sign-off configuration sets the same gmin for every bench through its ``[spice]`` options, so ``ota_ac`` reads the devices' own gain as well.

The bench exits non-zero with its reason when a corner variable is missing, a file named by signoff is absent, a device cannot be found or is found twice, ngspice fails, or a value cannot be read.

Printed figures
---------------

Every figure is printed for both tails, with the tag 1k or 8k in place of TAG.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - name
     - unit
     - meaning
   * - gm_error_TAG_pct
     - %
     - Gm, (predicted - simulated) / simulated
   * - gbw_error_TAG_pct
     - %
     - GBW, as above
   * - pole_error_TAG_pct
     - %
     - dominant pole, as above (only the 1 kHz row is judged)
   * - gm_predicted_TAG_ns, gm_simulated_TAG_ns
     - nS
     - Gm from (9) and from the held copy
   * - gm_fingers_TAG_ns
     - nS
     - @m[gm] of one INP finger times the number of fingers
   * - gbw_predicted_TAG_hz, gbw_simulated_TAG_hz
     - Hz
     - GBW from (11) and from the open copy
   * - pole_predicted_TAG_mhz, pole_simulated_TAG_mhz
     - mHz
     - pole from (10) and from the open copy
   * - n_TAG, n_steepest_TAG
     -
     - slope factor at the finger's current, and the steepest slope of the sweep
   * - itail_TAG_na, rout_TAG_gohm, gain_TAG_db
     - nA, Gohm, dB
     - tail current, predicted R_out, open-loop gain at 10 uHz
   * - vsb_TAG_mv, vds_finger_TAG_mv
     - mV
     - operating point of the finger

Results
-------

The figures of this section and of sections Hand check and Planted fault are of the former hand sizes, with input fingers of 10/2 (four a side), loads and PMOS mirrors of 4/18, an NMOS mirror of 3/12 and both cascodes 4/1, which ``cells/sizes.toml`` held until the refined unit was adopted at commit 6e4596f (Refinement, section Adoption). They were not run again on the adopted sizes. The five rows on the adopted unit are given in OTA and bias cells, section Weak-inversion model. The figures below are for the extracted netlists of commit dd50df1, from ``signoff sim signoff/ota.toml wi_model -j 3`` with the bench entered as it now stands in ``signoff/ota.toml`` (``cell = ["ota", "bias"]``). ``signoff run signoff/ota.toml -v -j 4`` at commit d49e6ef gave the same ranges for the five rows. The same command with ``--schematic`` gives the same Gm figures and GBW and pole figures within 0.1 %.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - corner
     - gm_1k (%)
     - gm_8k (%)
     - gbw_1k (%)
     - gbw_8k (%)
     - pole_1k (%)
   * - tt
     - 2.33
     - 2.53
     - 2.47
     - 2.70
     - 0.07
   * - ss_cold
     - 3.94
     - 6.11
     - 4.11
     - 6.31
     - 0.11
   * - ff_hot
     - 1.51
     - 3.03
     - 1.63
     - 3.18
     - -0.12
   * - ss_cold_fast_passives
     - 3.01
     - 3.02
     - 3.18
     - 3.23
     - 0.11
   * - ff_hot_slow_passives
     - 1.51
     - 3.03
     - 1.63
     - 3.18
     - -0.12
   * - tt_cold
     - 2.87
     - 3.15
     - 3.03
     - 3.34
     - 0.13
   * - tt_hot
     - 1.21
     - 2.15
     - 1.33
     - 2.30
     - -0.04
   * - ss_hot
     - 1.44
     - 2.89
     - 1.57
     - 3.05
     - -0.04
   * - ff_cold
     - 3.44
     - 6.13
     - 3.59
     - 6.31
     - 0.04

At tt the bench gives:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - predicted, 1 kHz
     - simulated, 1 kHz
     - predicted, 8 kHz
     - simulated, 8 kHz
   * - Gm (nS)
     - 63.24
     - 61.79
     - 484.3
     - 472.4
   * - GBW (Hz)
     - 503.2
     - 491.1
     - 3854
     - 3753
   * - pole (mHz)
     - 17.41
     - 17.40
     - 162.5
     - 162.2

n is 1.379 at the 1 kHz tail and 1.416 at the 8 kHz tail, and Itail is 4.511 nA and 35.49 nA.

Every prediction of Gm is high by 1.2 % to 6.1 %, and GBW follows it, because the model takes A_IM = 1. The gm of the four INP fingers read from the operating point equals the prediction within 0.9 % at every corner, so the difference lies after the pair. The current that the pair delivers is shared with the pair's own drain conductance, and the two mirrors lose a little more. The loss grows as the pair's VDS falls towards 4 VT. At the 8 kHz tail ss_cold (VDS of 87 mV) gives 6.1 %, and ss_cold_fast_passives, at the same process and temperature but at 1.575 V (VDS of 236 mV), gives 3.0 %. The pole agrees within 0.15 %, because the stack formula uses the devices' own gm, gmbs and gds, and the extracted wiring at OUT adds only 8.5 fF to the 20 pF load.

Hand check
----------

``tests/test_wi_model.py::test_bench_gm_against_dc_slope`` runs the bench at tt on the schematic netlists and compares its simulated Gm at the 1 kHz tail with the slope of the output current between two operating points at ±1 mV of differential input, taken in a separate dc deck with OUT held at VCM. At commit 1dc44a2, on the former hand sizes, ``python3 -m pytest -q tests/test_wi_model.py -k dc_slope`` gave 61.79 nS from the bench and 61.82 nS from the slope, 0.04 % apart, and the test requires 1 %. The gm of the four fingers (63.24 nS) is 2.3 % above both, which is the mirror loss described above.

Planted fault
-------------

``tests/faults/square_law_gm.patch`` replaces (2) by the square law (4), gm = 2 sqrt(K' ID). K' = (mu Cox / 2)(W/L) is taken from u0, its binning terms, toxe and epsrox of the nfet_01v8 bin that covers one 10/2 finger in the kit's continuous models, and W/L is that of one side (4 x 10/2 = 20). It is never fitted to a sweep, because a K' fitted at the 1 kHz bias point would reproduce gm there.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - quantity at the 1 kHz tail, tt
     - hand value
   * - u0 of bin nshort_model.3 at L = 2 um
     - 0.02990 m²/Vs
   * - Cox
     - 8.325 mF/m²
   * - K' of one side
     - 2.489 mA/V²
   * - gm from (4) at 2.255 nA
     - 4.74 uS
   * - gm from (2) at 2.255 nA, n = 1.39
     - 62.7 nS

The hand values are those of the former hand sizes, for which the patch was written. The patch takes the finger's size from ``cells/sizes.toml`` at run time, and on the adopted unit it reads 9298 % to 13502 % (OTA and bias cells, section Planted faults). The kit keeps u0 and toxe of nfet_01v8 at every process, so K' does not change with the corner. At commit 1dc44a2, on the former hand sizes, the fault was caught in ``signoff run signoff/ota.toml --only faults,spec -v`` by gm_model_1k with +6055 % to +6146 % at -40 °C, +7568 % at tt and +8798 % to +8848 % at 85 °C, where (2) gives less. With the W/L of one finger (5) in place of the side's, (4) would give 2.37 uS, still far outside the limit.
