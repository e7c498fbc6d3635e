Studies
=======

Two studies repeat on the kit's devices and on the project's own ``ota`` cell what the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region) shows in Fig. 7 and Fig. 8. The drain-current spread of equally sized devices sets the area of the mirrors and of the input pair, and the large-signal transfer of the OTA sets the distortion at a given input level. Both read the characterised slope factor from ``build/char/summary.csv``, so ``make characterise`` must have run first. Both are run by ``make study`` and write into ``build/study/``. They do not run in CI, but their tests do (``tests/test_spread.py`` and ``tests/test_tanh.py``).

Every figure on this page comes from one ``make study`` at commit 060c6e7, run on the characterisation table of ``make characterise`` at commit 7bca4cc. A clean clone of commit ba10983 gave the same figures with ``make characterise`` followed by ``make study``. At those commits ``cells/sizes.toml`` held the former hand sizes of the ``ota`` cell, with input fingers of 10/2, loads and PMOS mirrors of 4/18, an NMOS mirror of 3/12 and both cascodes 4/1, and a VCN stack of 4/1 on 3/12 and a VCP diode of 0.5/10 in ``bias``. Neither study nor ``make characterise`` has been run again on the sizes adopted at commit 6e4596f (Refinement, section Adoption), so no figure on this page is of the adopted unit. The plots ``doc/spread.png`` and ``doc/tanh.png`` are generated files, copied from ``build/study/spread/spread.png`` and ``build/study/tanh/tanh.png``.

Drain-current spread
--------------------

``voutrim study spread`` places 24 ``nfet_01v8`` of the size of one input finger and 24 ``pfet_01v8`` of the load size, read from the ``[ota]`` table of ``cells/sizes.toml`` (W/L 10/2 um and 4/18 um in the run of this page), in one netlist under the kit's ``tt_mm`` section, which draws a threshold offset for every device. The 48 devices are simulated in six ngspice runs of four devices of each type. Each run has its own fixed seed (1 to 6, set by ``.option seed`` ahead of the library), so every invocation draws the same samples and the split does not depend on ``--jobs``. VGS is swept from 0.1 V to 1.0 V in 10 mV steps at \|VDS\| = 0.5 V and 27 °C. For each type the mean, the sample standard deviation and σ/mean of ID are written at every point to ``spread.csv``, and every device's ID and ``vth`` to ``devices.csv``. The study stops when two devices of a type give the same curve, because mismatch is then not active.

.. image:: spread.png
   :width: 520

.. list-table:: Spread of ID over 24 devices, tt, 27 °C
   :header-rows: 1

   * - VGS (V)
     - nfet mean ID (A)
     - nfet σ/mean (%)
     - pfet mean ID (A)
     - pfet σ/mean (%)
   * - 0.1
     - 1.01e-11
     - 2.21
     - 1.03e-18
     - 2.56
   * - 0.2
     - 1.48e-10
     - 2.20
     - 2.20e-17
     - 2.56
   * - 0.3
     - 2.13e-09
     - 2.16
     - 4.69e-16
     - 2.56
   * - 0.4
     - 2.83e-08
     - 2.07
     - 9.94e-15
     - 2.55
   * - 0.5
     - 3.22e-07
     - 1.92
     - 2.06e-13
     - 2.52
   * - 0.7
     - 1.45e-05
     - 1.04
     - 5.54e-11
     - 2.02
   * - 1.0
     - 1.18e-04
     - 0.35
     - 1.53e-08
     - 1.44

The ratio of σ/mean at 0.1 V to that at 1.0 V is 6.38 for the nfet and 1.79 for the pfet. The pfet's threshold is near 1.04 V, so it never leaves weak and moderate inversion in this sweep and its ratio stays small.

In weak inversion ID depends exponentially on VGS − Vth, so σ(ID)/ID must equal σ(Vth)/(n VT) when the threshold is the only parameter that varies. Every run checks this between VGS 0.20 V and 0.25 V, with σ(Vth) taken from the same devices' ``vth`` and n from the characterisation table. The window must lie at least a decade of current below the weak-inversion limit, which is the first point above it whose own slope factor on the mean curve exceeds 1.05 n. The study stops with no output when the two figures differ by more than 30 % at any point of the window.

.. list-table:: Weak-inversion check of the spread
   :header-rows: 1

   * - device
     - worst VGS (V)
     - σ(ID)/ID (%)
     - σ(Vth) (mV)
     - n
     - σ(Vth)/(n VT) (%)
     - difference (%)
   * - nfet 10/2
     - 0.25
     - 2.185
     - 0.816
     - 1.435
     - 2.199
     - +0.6
   * - pfet 4/18
     - 0.20
     - 2.562
     - 0.833
     - 1.263
     - 2.550
     - −0.5

The mean current was compared once with the plain ``tt`` device in a separate ngspice run at VGS 0.25 V. The study's means are 0.19 % (nfet) and 0.35 % (pfet) above it, which is within the standard error of a 24-sample mean.

Large-signal transfer
---------------------

``voutrim study tanh`` measures the DC transfer of the ``ota`` cell, exported by xschem, at tt and 27 °C. In the run of this page the cell had the former hand sizes. OUT is held at VCM = 0.70 V by a voltage source whose current is Iout, positive when OUT drives current out. The inputs are driven symmetrically (INP = VCM + Vid/2, INN = VCM − Vid/2) while Vid is swept from −200 mV to +200 mV in 1 mV steps. The unit tail is set through ``bias`` to 1.35, 4.51 and 36.1 nA, the currents of the 300 Hz, 1 kHz and 8 kHz settings, and Itail is read from the operating point at Vid = 0. The three sweeps and operating points are one ngspice run.

Each curve is fitted to Iout = Itail tanh(Vid / (2 n VT)) + Ioff with Itail held and n and Ioff free. The offset term is needed because the cell has a systematic output offset near 1 % of Itail. The fitted n is compared with the input device's characterised n at tt, and the command exits 1 when any setting differs by more than 10 %.

.. image:: tanh.png
   :width: 100%

.. list-table:: tanh fit at tt, 27 °C, characterised input n 1.435
   :header-rows: 1

   * - setting
     - Itail (nA)
     - fitted n
     - difference from characterised n (%)
     - Ioff (% of Itail)
     - largest residual (% of Itail)
     - at Vid (mV)
   * - 300 Hz
     - 1.365
     - 1.401
     - −2.39
     - −1.04
     - −0.137
     - +148
   * - 1 kHz
     - 4.511
     - 1.412
     - −1.62
     - −0.88
     - +0.063
     - −146
   * - 8 kHz
     - 35.49
     - 1.449
     - +0.97
     - −0.71
     - +0.085
     - −23

The slope of Iout at Vid = 0, taken from the ±1 mV points of ``tanh.csv``, is 18.89, 61.79 and 472.3 nS. Equation (9) with the fitted n gives 18.84, 61.77 and 473.4 nS, within 0.22 %.

The offset comes from the PMOS output mirror. Its source-drain voltage is 0.135 V at the 300 Hz tail and 0.186 V at the 8 kHz tail (about 5 VT at the lower current), while its diode sits near 0.82 V, so the path from INP through that mirror has a gain of 0.986 to 0.991 against 1.004 to 1.007 through the NMOS mirror. The output current at +200 mV saturates at 0.981 of Itail at 300 Hz. Referred to the input the offset is about −0.76, −0.64 and −0.54 mV (Ioff divided by the slope). The remaining S-shaped residual comes from the tail node, which rises by about 60 mV at ±200 mV, and from n changing along the sweep. The fitted n is lower at the low currents than the characterised one because the pair's source sits about 0.39 V above the body, whereas the characterisation sweeps each device with its source at VSS. At 8 kHz the pair moves towards moderate inversion and n rises.

Differences from the paper
--------------------------

The paper's figures come from its own fabricated devices, and the copy of the paper held by the project has the figure captions only. The paper's process, supply and device sizes are not the kit's, so only trends are compared here, never values. The kit's models are 1.8 V SKY130 devices at a 1.5 V supply with the former hand sizes of the runs on this page (input 10/2 um in four fingers a side, PMOS load 4/18 um).

The spread rises as VGS falls, as in Fig. 7, but in the kit it levels off at σ(Vth)/(n VT) below about 0.4 V for the nfet and 0.5 V for the pfet instead of growing further. The kit's mismatch models vary the threshold only, so they have no current-factor or slope mismatch, and the strong-inversion spread falls to 0.35 % at 1.0 V. The pfet's currents below 0.3 V are under 1e-15 A, well below the leakage that any measurement could resolve.

The transfer follows the tanh law at all three currents, as in Fig. 8, with a residual under 0.14 % of Itail once the offset term is included. The paper's curves carry no offset term, and the cell's systematic offset of about 1 % of Itail is a property of the project's bias of the PMOS output mirror.
