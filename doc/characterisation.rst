Device characterisation
=======================

``voutrim characterise`` sweeps the ``nfet_01v8`` and ``pfet_01v8`` devices of the ``ota`` cell at every corner of ``signoff/ota.limits.toml`` and extracts the figures of the weak-inversion model of the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region). These are the slope factor n and the current I_do of equation (1), and the gm/ID curve that equation (2) describes at low current. n, VGS and gm/ID are also read at the current that each device carries in the cell at every tuning setting, for the sizing of the cell. Each corner sets the model section (its process, ``tt``, ``ss`` or ``ff``) and the temperature. Supply, resistor and capacitor corners play no part, so corners that differ only in those give identical figures.

Devices and bias
----------------

The devices are read from the ``[ota]`` table of ``cells/sizes.toml``. Groups of one type and size are swept once, and the device is named after its groups. The table gives the former hand sizes of the runs in section Results. The unit adopted at commit 6e4596f has input fingers of 13.85/1, loads and PMOS mirrors of 2.95/5.5, an NMOS mirror of 6.05/12 and cascodes of 3.4/1 (PMOS) and 5.1/4 (NMOS), and no figure of this document is of it.

.. list-table::
   :header-rows: 1
   :widths: 16 18 12 12

   * - device
     - groups
     - type
     - W/L (um)
   * - input
     - input (one of four fingers)
     - nfet_01v8
     - 10/2
   * - tail
     - tail
     - nfet_01v8
     - 8/8
   * - nmirror
     - nmirror
     - nfet_01v8
     - 3/12
   * - ncascode
     - ncascode
     - nfet_01v8
     - 4/1
   * - load_pmirror
     - load, pmirror
     - pfet_01v8
     - 4/18
   * - pcascode
     - pcascode
     - pfet_01v8
     - 4/1

Every device sits at \|VDS\| = 0.5 V with its body tied to its source, and \|VGS\| is swept from 0 to 1.5 V in 5 mV steps. The pfet is biased at negative voltages with its source and body at 0. One ngspice run holds every device of a corner, with the models of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``. The runs are spread over ``--jobs`` (``-j``) workers (default the lesser of 4 and the core count), each in its own folder with one ngspice thread. The drain current, gm and vth of each instance (``@m.xDEVICE.msky130_fd_pr__nfet_01v8[id]``, ``[gm]`` and ``[vth]``) are written with ``wrdata`` and read back by a parser that rejects any line that is not a row of numbers of the expected width. Currents and voltages of the pfet are reported as magnitudes.

Extraction
----------

The slope factor is taken between neighbouring points as n = ΔVGS / (VT Δln ID), with VT = kT/q at the corner temperature, and n is the steepest slope of the sweep (``voutrim.model.slope_factor``). It is reported at the midpoint in VGS and the geometric mean current of that pair.

I_do follows from equation (1) at every point, with the model's own vth of that point as V_th:

    I_do = ID exp(-(VGS - V_th) / (n VT)) / (1 - exp(-VDS / VT))

The reported I_do is the value at the point where n is taken. The weak-inversion points are the contiguous points around it whose own slope factor, 1 / (VT gm/ID), is within 5 % of n. I_do must stay within 15 % (largest over smallest) over those points, or the command stops.

gm/ID is the derivative of ln ID with respect to VGS, taken by second-order central differences. ngspice's own gm is saved beside it as ``gm_ngspice``.

Operating points
----------------

Each device is also read at its own drain current in the symmetric OTA, at the unit tail of every tuning setting at code 40. The nominal tail is used at every corner, so the DAC's own error at code 40 is not included.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - setting
     - 300
     - 1k
     - 2k
     - 8k
     - 20k
   * - unit tail (nA)
     - 1.35
     - 4.51
     - 9.02
     - 36.1
     - 90.2

The current of one device follows from its group in ``[ota]``:

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - group
     - current of one device
   * - input
     - Itail / (2 × fingers), with ``fingers`` of the input entry (4)
   * - tail
     - Itail
   * - load, pmirror, pcascode, nmirror, ncascode
     - Itail / 2

At the 1 kHz tail an input finger therefore carries 4.51 / 8 = 0.564 nA. A device that serves groups with different currents is given one row for each current.

VGS and gm/ID are interpolated linearly in ln ID between the two sweep points around the current. n is ``slope_factor`` with ``at_current``, the slope between neighbouring points interpolated in ln ID at their geometric mean currents. gm/ID is the sweep's own gm/ID column, not 1/(n VT), although the two agree within 0.02 % at every row of a full run. A current outside the swept range stops the command, so a narrowed ``--vgs`` must still reach the largest current of every device.

The sweep holds the source on the body at \|VDS\| = 0.5 V, whereas the input fingers and the cascodes sit above their body in the cell. The body effect lowers n there. On the former hand sizes the ``wi_model`` bench read n = 1.379 at tt and the 1 kHz tail (Weak-inversion model, section Results) for an input finger at its own VSB of 356 mV and VDS of 256 mV, against 1.451 in the operating table of section Results.

Outputs
-------

``make characterise`` runs the command with its defaults. Everything is written to a temporary folder beside ``build/char`` and moved into place only when every corner has been swept and analysed.

.. list-table::
   :header-rows: 1
   :widths: 26 60

   * - file
     - contents
   * - ``build/char/CORNER.csv``
     - every point of every device (device, type, w, l, vgs, id, vth, gm_ngspice, gm_id, id_per_square)
   * - ``build/char/summary.csv``
     - one row for each corner and device (corner, process, temp, device, type, w, l, n, vgs_at_n, id_at_n, i_do, i_do_per_square, i_do_spread)
   * - ``build/char/operating.csv``
     - one row for each corner, device and setting (corner, process, temp, device, type, w, l, setting, tail_na, id_na, vgs, n, gm_id)
   * - ``build/char/gm_id_DEVICE.png``
     - gm/ID against ID/(W/L) at ``tt_cold``, ``tt`` and ``tt_hot``, with 1/(n VT) dotted
   * - ``build/char/runs/CORNER/``
     - the deck, the ngspice log and ``sweep.dat``

Currents are in A, voltages in V, gm in S and gm/ID in 1/V, except ``tail_na`` and ``id_na``, which are in nA. ``i_do_spread`` is in percent. The plots are built and never committed.

The figures of each table are read at these currents:

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - file
     - figures
     - current
   * - ``CORNER.csv``
     - every column
     - each point of the sweep
   * - ``summary.csv``
     - n, vgs_at_n, id_at_n, i_do, i_do_per_square
     - the steepest slope of the sweep, at the geometric mean current of its two points (``id_at_n``)
   * - ``summary.csv``
     - i_do_spread
     - the weak-inversion points around the steepest slope
   * - ``operating.csv``
     - vgs, n, gm_id
     - the device's own current at the setting (``id_na``)

``voutrim.characterise.read_operating`` reads ``operating.csv`` for ``voutrim size``. It raises ``CharacteriseError`` when the file is missing, when the header differs from the columns above (naming any missing column), when a row has the wrong width or when a value is not a number.

The command stops with a one-line message and exit status 1, and leaves no output, when ngspice writes no sweep file, when a sweep file or CSV file holds an unparsed line, a row of the wrong width or a value that is not a number, when a corner is missing or has no temperature, when the kit is unknown (``--kit`` overrides the kit of the limits file), when ``[ota]`` lacks a device group or the input's ``fingers``, or when the sweep does not reach the operating current of a device.

Results
-------

The figures of this section are of the former hand sizes, with input fingers of 10/2, loads and PMOS mirrors of 4/18, an NMOS mirror of 3/12 and both cascodes 4/1, which ``cells/sizes.toml`` held until the refined unit was adopted at commit 6e4596f (Refinement, section Adoption). ``make characterise`` now sweeps the adopted sizes, but it has not been run on them for this document. The tables below are the output of ``voutrim characterise --table``, which reads ``build/char/summary.csv``. They were made at commit 5272cd6 by

::

    voutrim characterise --jobs 3
    voutrim characterise --table

The plots of that run are ``build/char/gm_id_input.png``, ``gm_id_tail.png``, ``gm_id_nmirror.png``, ``gm_id_ncascode.png``, ``gm_id_load_pmirror.png`` and ``gm_id_pcascode.png`` in the same folder.

.. table:: Slope factor n

   =====================  ======  ==========  ========  =================  ============  ============  ============
   corner                 T (°C)  input 10/2  tail 8/8  load_pmirror 4/18  nmirror 3/12  pcascode 4/1  ncascode 4/1
   =====================  ======  ==========  ========  =================  ============  ============  ============
   tt                     27      1.435       1.416     1.263              1.429         1.260         1.395
   ss_cold                -40     1.434       1.415     1.264              1.428         1.258         1.395
   ff_hot                 85      1.438       1.420     1.263              1.433         1.262         1.397
   ss_cold_fast_passives  -40     1.434       1.415     1.264              1.428         1.258         1.395
   ff_hot_slow_passives   85      1.438       1.420     1.263              1.433         1.262         1.397
   tt_cold                -40     1.434       1.415     1.263              1.428         1.260         1.395
   tt_hot                 85      1.438       1.419     1.263              1.432         1.260         1.397
   ss_hot                 85      1.437       1.418     1.264              1.431         1.258         1.396
   ff_cold                -40     1.435       1.415     1.263              1.428         1.262         1.395
   =====================  ======  ==========  ========  =================  ============  ============  ============

.. table:: I_do/(W/L) (µA)

   =====================  ======  ==========  ========  =================  ============  ============  ============
   corner                 T (°C)  input 10/2  tail 8/8  load_pmirror 4/18  nmirror 3/12  pcascode 4/1  ncascode 4/1
   =====================  ======  ==========  ========  =================  ============  ============  ============
   tt                     27      0.359       0.396     15.731             0.364         11.300        0.744
   ss_cold                -40     0.751       0.879     108.306            0.793         72.676        1.770
   ff_hot                 85      0.233       0.247     5.580              0.230         4.120         0.463
   ss_cold_fast_passives  -40     0.751       0.879     108.306            0.793         72.676        1.770
   ff_hot_slow_passives   85      0.233       0.247     5.580              0.230         4.120         0.463
   tt_cold                -40     0.759       0.887     110.252            0.807         71.948        1.828
   tt_hot                 85      0.232       0.247     5.488              0.228         4.121         0.450
   ss_hot                 85      0.231       0.246     5.396              0.225         4.119         0.437
   ff_cold                -40     0.767       0.894     112.215            0.821         71.145        1.887
   =====================  ======  ==========  ========  =================  ============  ============  ============

.. table:: Spread of I_do over the weak-inversion points (%)

   =====================  ======  ==========  ========  =================  ============  ============  ============
   corner                 T (°C)  input 10/2  tail 8/8  load_pmirror 4/18  nmirror 3/12  pcascode 4/1  ncascode 4/1
   =====================  ======  ==========  ========  =================  ============  ============  ============
   tt                     27      10.5        10.3      10.3               10.0          9.9           10.2
   ss_cold                -40     10.2        10.1      10.4               10.3          9.6           10.2
   ff_hot                 85      9.2         8.9       10.0               9.3           9.8           9.4
   ss_cold_fast_passives  -40     10.2        10.1      10.4               10.3          9.6           10.2
   ff_hot_slow_passives   85      9.2         8.9       10.0               9.3           9.8           9.4
   tt_cold                -40     10.2        10.0      10.3               10.4          9.7           10.5
   tt_hot                 85      9.5         9.2       10.0               9.0           10.3          9.5
   ss_hot                 85      9.8         9.5       10.1               9.2           10.3          9.6
   ff_cold                -40     10.2        10.0      10.3               10.5          9.8           9.9
   =====================  ======  ==========  ========  =================  ============  ============  ============

n lies between 1.395 and 1.438 for the nfet sizes and between 1.258 and 1.264 for the pfet sizes, and it barely moves with process or temperature. The steepest slope is found within 30 mV of VGS = 0 at every corner. The kit's ``[id]`` holds no junction leakage, so ln ID stays straight down to the bottom of the sweep, and n rises slowly with current. It is therefore higher at every operating current than in the summary.

The operating table of the input device comes from ``voutrim characterise -j 2`` at commit 9268c68 with the table added, which reproduced the summary tables above. Its file is committed as ``tests/cases/size/operating.csv`` and is of the former hand sizes as well. ``voutrim size`` and ``voutrim refine --start size`` read ``build/char/operating.csv``, so in a tree whose last ``make characterise`` ran before commit 6e4596f they start from the former unit. At tt and the 1 kHz tail the input finger has n = 1.451 (1.45051 in the file), against 1.435 at the steepest slope.

.. table:: Input device 10/2 at its operating current

   =======  =======  ===========  =====  =========  ========
   setting  ID (nA)  VGS, tt (V)  n, tt  n, -40 °C  n, 85 °C
   =======  =======  ===========  =====  =========  ========
   300      0.169    0.205        1.443  1.445      1.443
   1k       0.564    0.250        1.451  1.453      1.450
   2k       1.128    0.276        1.457  1.461      1.456
   8k       4.51     0.329        1.478  1.486      1.476
   20k      11.28    0.364        1.501  1.514      1.498
   =======  =======  ===========  =====  =========  ========

The -40 °C and 85 °C columns are ``tt_cold`` and ``tt_hot``. The other process corners lie within 0.001 of the column at their temperature. For the pfet 4/18 the table gives n of 1.78 to 2.61, which is the local slope in moderate inversion rather than a weak-inversion slope factor, and at -40 °C it falls from the 300 Hz to the 2 kHz setting before it rises again.

At the lowest current gm/ID equals 1/(n VT) at every corner and device. Over the weak-inversion points the numeric derivative agrees with ngspice's gm/ID within 0.01 %, within 2 % up to VGS = 1.0 V and within 5 % up to 1.5 V, where the 5 mV step meets the curvature of strong inversion. For the input device the plateau is 34.7 /V at -40 °C, 26.9 /V at 27 °C and 22.5 /V at 85 °C. The nfet curves stay within 5 % of the plateau up to about 3 nA/(W/L) and fall to 80 % of it near 0.2 µA/(W/L). The pfet curves leave the plateau more than two decades lower in current (95 % of it near 10 pA/(W/L) at tt).

The pfet model's vth is 0.95 V to 1.15 V for 4/18. The loads and mirrors of the ``ota`` cell carry about 2.3 nA at the 1 kHz tail and 18 nA at the 8 kHz tail. At tt the 1 kHz load current needs \|VGS\| = 0.89 V, where gm/ID is 17 /V against a plateau of 30.6 /V. At ``tt_cold`` the two currents need 1.035 V and 1.13 V, where gm/ID is 21 /V against 39.4 /V, so the loads work in moderate inversion.

The model's vth does not move I_do within a sweep. It changes by less than 0.1 µV over the weak-inversion points and by under 3.3 mV up to VGS = 1.5 V. The spread of 9 % to 10.5 % comes from n rising with VGS. Between process corners at one temperature vth follows the shift of the device, so I_do of every size stays within 7 % from ss to ff. Between temperatures I_do falls from -40 °C to 85 °C by a factor of 3.3 to 4.1 for the nfet sizes and 17 to 20 for the pfet sizes. The subthreshold current of the BSIM4 model is referred to vth plus the offset voff, not to vth alone, so I_do of equation (1) carries a factor exp(-voff/(n VT)) that grows as VT falls. I_do must therefore be taken from the corner at hand and never scaled from tt.

Checks
------

``tests/test_characterise.py`` runs in CI with one short ngspice run of the input device at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - check
     - limit
   * - n of the committed sweep ``tests/cases/char/tt.csv`` against (VGS2 - VGS1) / (VT ln(ID2/ID1)) from its points at 0.15 V and 0.20 V
     - 2 %
   * - gm/ID at VGS = 0.25 V against ngspice's gm/ID of the same point
     - 2 %
   * - the fresh tt sweep against the committed one
     - 1e-6 of ID
   * - steepest slope, its point, the weak-inversion points and the spread, with the extreme first and last
     - exact
   * - every failure of the command, with its message and no output left
     - exact
   * - current of an input finger at the 1 kHz tail against 4.51 / 8 nA, and of every other group against Itail or Itail / 2
     - exact
   * - n of the committed sweep at 0.564 nA against (VGS2 - VGS1) / (VT ln(ID2/ID1)) from its points at 0.245 V and 0.255 V
     - 0.2 %
   * - gm/ID at 0.564 nA against 1/(n VT) and against ngspice's gm/ID at 0.250 V
     - 0.1 % and 0.2 %
   * - operating table of a fresh tt run of the input device (``--vgs 0.15 0.4 0.005``) against ``tests/cases/characterise/operating.csv``
     - 1e-5
   * - a current outside the sweep, a size table without ``fingers``, and the reader on a missing file, a missing column and an unparsed value
     - exact
