Band-pass filter
================

``bpf`` is the second-order OTA-C band-pass of the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region), built as a two-integrator loop of ``ota`` units and two grounded MIM capacitors, C1 of 20 pF on BP and C2 of 40 pF on LP. The integrator OTA B has two units and the feedback OTA C four, so with Gu the transconductance of one unit, GmB = 2 Gu and GmC = 4 Gu, and

.. code-block:: text

   H(s) = (GmA/C1) s / (s^2 + (GmD/C1) s + GmB GmC / (C1 C2))
   f0 = sqrt(GmB GmC / (C1 C2)) / (2 pi) = 2 Gu / (2 pi C1)
   Q = 2 Gu / GmD,  |H(f0)| = GmA / GmD

f0, Q and the gain at f0 are those of a loop of two units a side with C1 = C2 = 20 pF, while LP swings at f0 by GmB / (2 pi f0 C2), half of BP's swing. The scaling is there for the second harmonic. Every unit's mirrors carry a DC current error, and the feedback units must take up the errors of OTA A, OTA D and their own by running their pair off balance. A tanh pair off balance makes second harmonic in proportion to its input swing, so OTA C, with twice the tail and half the swing, makes about a quarter of what two units at full swing would.

The input OTA A and the damping OTA D are separate units. The mirror poles of every unit add excess phase, which raises Q, and with one OTA for input and damping the gain at f0 would follow Q. With a separate damping OTA the Q code restores Q and the gain follows, because |H(f0)| = Q GmA/Gm.

IREF sets the band and two codes trim it. ``dac6`` sinks IDAC = IREF x code / 32 from the units' ``bias``, whose turnaround feeds the tail diode, and every unit tail mirrors IDAC 1:1. ``dacq4`` sinks a fixed unit tail plus q sixteenths of a unit tail from the damping bias ``dampbias``, so OTA D's tail is IDAC x (16 + q) / 16. OTA D shares the units' VCN and VCP.

The schematics are written by ``cells/schematic.py`` from ``cells/sizes.toml`` as xschem sheets and symbols, and ``make netlist`` exports the netlists hierarchically. ``build/netlist/bpf.spice`` holds ``bpf`` and every subcircuit below it. 
Instances
---------

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 30

   * - instance
     - INP
     - INN
     - OUT
     - tail gate
     - role
   * - xa (OTA A)
     - VIN
     - VCM
     - BP
     - VBN
     - input
   * - xd (OTA D)
     - VCM
     - BP
     - BP
     - VBND
     - damping, tail scaled by the Q code
   * - xb1, xb2 (OTA B)
     - BP
     - VCM
     - LP
     - VBN
     - integrator, two units
   * - xc1 to xc4 (OTA C)
     - VCM
     - LP
     - BP
     - VBN
     - feedback, four units
   * - C1_1 to C1_11
     - BP
     - 
     - 
     - 
     - C1, bottom plate on VSS
   * - C2_1 to C2_22
     - LP
     - 
     - 
     - 
     - C2, bottom plate on VSS

The other instances are ``xbias`` (``bias``, IDAC to VBN, VCN and VCP), ``xdamp`` (``dampbias``, IDAMP to VBND), ``xdac`` (``dac6``, IREF to IDAC) and ``xdacq`` (``dacq4``, VBN to IDAMP). Parallel units are separate instances, because ngspice can drop ``m=`` on a subcircuit.

C1 is eleven ``cap_mim_m3_1`` of 30 x 30 um, the largest unit that the kit's Magic generator draws, and C2 is twenty-two. The kit's model gives 2 fF/um² on the drawn size grown by 0.15 um at the nominal corner, so C1 is 11 x 2 fF x 30.15² = 20.00 pF and C2 40.00 pF. The sizing takes 2.23 and 1.78 fF/um² for the high and low capacitor corners, and ngspice values C1 at 22.44 pF and 17.69 pF there (section Model).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - pin
     - direction
     - meaning
   * - VDD, VSS
     - supply
     - 1.5 V nominal, 1.425 V to 1.575 V
   * - VIN
     - input
     - signal around VCM. THD at 15 mV holds with VIN's DC level at VCM, and each millivolt between them adds about 0.09 % of second harmonic at -40 °C (section Distortion)
   * - VCM
     - input
     - common-mode reference, 0.70 V
   * - BP
     - output
     - band-pass output, load at most 0.2 pF to VSS and at least 10 GOhm
   * - LP
     - output
     - low-pass output, same load limit as BP
   * - IREF
     - input
     - reference current sunk by the block, drawn from VDD by its source
   * - F0 to F5
     - input
     - f0 code, 1.5 V logic, F5 is the MSB
   * - Q0 to Q3
     - input
     - Q code, 1.5 V logic, Q3 is the MSB

BP and LP are the integrator nodes themselves. The stated load adds 1 % to C1 and 0.5 % to C2, so a heavier load needs a buffer outside the block.

Sizes
-----

Every OTA of the filter is an ``ota`` unit (OTA and bias cells, section Sizes). The input pair has four 13.85/1 fingers a side, the loads and PMOS mirrors are 2.95/5.5, the NMOS mirror is 3.025/6 and the cascodes are 3.4/1 (PMOS) and 5.1/4 (NMOS). Each PMOS mirror drives its own PMOS cascode on VCP, MPCAS into OUT and MPCASB into the NMOS mirror's diode, so both mirrors work at the same drain voltage and share one drain-induced error, which would otherwise leave the unit with a current error of about 3 % at ss_cold_fast_passives. The NMOS mirror of a quarter of the refined gate area lowers the pole that the B half alone passes through, whose current-dependent time constant adds second harmonic. The VCN stack of ``bias`` is 5.1/4 on 6.05/12, of the NMOS mirror's W/L, and its VCP diode is 0.5/12. ``voutrim refine`` kept the sizes of the loads, the pair, the cascodes and the tail as the least gate area that meets every design margin at every corner, and they were adopted at commit 6e4596f (Refinement, section Adoption). The refinement knew no distortion margin, and its NMOS mirror of 6.05/12 and the unit without MPCASB are the former design of the figures that name runs before the distortion repair. The former hand sizes had input fingers of 10/2, loads and PMOS mirrors of 4/18, an NMOS mirror of 3/12 and both cascodes 4/1.

The filter figures of this manual are from the adoption run of these sizes where they name no other run, and a figure of the former hand sizes is marked as such. The adoption run is ``signoff run signoff/bpf.toml`` on the schematic of a copy of commit 11dfdb7 whose ``cells/sizes.toml`` and ``trim/codes.csv`` equal those of commit 6e4596f, after ``make schematic netlist layout guard-ring`` and ``make trim JOBS=1``. Its capacitors were four units of 50 x 50 um a node (20.12 pF), which the kit's Magic generator cannot draw, and its figures are of those units. The figures of the present units of 30 x 30 um name their own runs. The adoption run ended SIGNOFF OPEN with every binding filter row met on the schematic, because the filter has no layout yet. Its fault part caught all four filter faults on the schematic: ``square_law_f0`` read +9791 % to +13330 % on f0_model_1k, ``c2_open`` 2130 Hz to 3768 Hz on f0_1k, ``c2_open_trim`` 5300 Hz to 7999 Hz on trim_1k, and ``dac6_halved_msb`` 520 Hz to 998 Hz on trim_1k, with 16 of its 18 readings outside the row (ss_cold_fast_passives, whose stored code leaves the MSB off, holds).

The table gives the sizes of the filter's own cells, which the adoption did not change.

.. list-table::
   :header-rows: 1
   :widths: 12 36 12 12

   * - cell
     - devices
     - type
     - W/L (um)
   * - dac6
     - unit, 32 in the reference diode and 1, 2, 4, 8, 16 and 32 in the branches
     - nfet_01v8
     - 2/16
   * - dac6
     - series switch, one a branch
     - nfet_01v8
     - 0.42/8
   * - dacq4
     - fixed branch, a copy of the unit tail
     - nfet_01v8
     - 8/8
   * - dacq4
     - sixteenth, two in series (1, 2, 4 and 8 sixteenths in the branches)
     - nfet_01v8
     - 2/16
   * - dacq4
     - series switch, one a switched branch
     - nfet_01v8
     - 0.42/8
   * - dampbias
     - turnaround diode and mirror
     - pfet_01v8
     - 2/18
   * - dampbias
     - damping tail diode
     - nfet_01v8
     - 8/8
   * - bpf
     - capacitor unit, eleven on BP and twenty-two on LP
     - cap_mim_m3_1
     - 30/30

DAC design
----------

The unit of ``dac6`` is 2/16 um. With the kit's mismatch parameter for ``nfet_01v8`` (3.356 mV um) and its geometry factors, one unit has a threshold sigma of 0.643 mV. In weak inversion at nVT = 37.5 mV that is a current sigma of 1.71 %, under the 3 % target. Code 40 against the 32-unit reference then has a sigma of 0.41 %. The 95 units have 3040 um² of gate area, and they are drawn as one common-centroid array inside one guard ring (section DAC layout).

The reference is a plain diode of 32 units. The DAC output sits at the node of the bias turnaround, between 0.24 V and 0.67 V over the corners at code 40, while the reference diode sits at its own VGS, between 0.21 V and 0.49 V. The difference in VDS, at most about -0.25 V to +0.6 V, times the drain-induced barrier lowering of the unit (10 % to 13 % a volt) moves IDAC by -3 % to +8 %. This sets the band of the code-40 rows, 0.95 to 1.08. The error is nearly the same fraction at every code, so the code search absorbs it. The 2/16 unit was chosen over 4/8 because its longer channel has less barrier lowering, and its lower W/L keeps the reference VGS at 0.16 V rather than 0.09 V at ff, 85 °C and the 300 Hz setting. A cascode on the reference and the branches would remove most of the error, but the output sits at only 0.24 V at ss_cold and the 8 kHz setting, which leaves no room for it.

The switches are 0.42/8. The off leakage of all six branches stays at 0.171 LSB at ff_hot and the 300 Hz setting (IREF 1.08 nA, LSB 34 pA), under a quarter LSB.

``dacq4`` mirrors the units' VBN. Its fixed branch is an 8/8 copy of the unit tail. Each sixteenth is two 2/16 devices in series, W/L 1/16 of the tail, drawn from the same unit as ``dac6``. The narrow devices carry 0.81 to 1.05 of a nominal sixteenth over the corners, so a Q step lies between 5.1 % and 6.6 % of a unit tail.

The damping bias is a cell of its own rather than a variant of ``bias``. OTA D's tail never exceeds twice a unit, so it can share the units' VCN and VCP, and ``dampbias`` needs only a PMOS turnaround and the tail diode. The VCN and VCP branches of a second ``bias`` would draw two more currents for nothing, and the ``bias`` cell and its layout stay as they are.

DAC layout
----------

The three cells are drawn by ``voutrim.layout`` like ``ota`` and ``bias`` (OTA and bias cells, section Layout): a bottom row, a channel of met3 tracks and a top row. In ``dac6`` and ``dacq4`` the bottom row is a unit array and the top row holds the 0.42/8 switches, each with the kit's own p-tap ring. In ``dampbias`` the NMOS 8/8 diode with its own ring is at the bottom, and the PMOS turnaround and mirror sit side by side in the same orientation in one n-tap ring on top, so that each of the two sees the ring on one side and its partner on the other.

.. image:: dac6_layout.png
   :width: 100%

.. image:: dacq4_layout.png
   :width: 100%

.. image:: dampbias_layout.png
   :width: 100%

The plots are drawn from the GDS by ``make plots`` (``layout/plot.py`` in KLayout).

The ``dac6`` array holds the 95 units in 19 rows of 5, inside a ring of 52 dummy units with gate, drain and source on VSS, which LVS drops. Every unit has the same orientation. The placement is point-symmetric. The LSB takes the centre slot, and every other unit has a unit of its own group at its mirror through the centre, so a linear gradient moves every branch and the reference alike. The mirrored pairs are dealt to the groups along the lower half of the array in serpentine order, each slot going to the group furthest behind its share, so every group is spread over the array. The placement, top row first, is::

   REF  D5   D4   REF  D5
   D3   D5   REF  D4   D2
   D4   REF  D5   REF  D5
   D5   REF  D3   D5   REF
   D5   D1   REF  D5   D4
   REF  D4   D5   REF  D3
   REF  D5   D4   REF  D5
   D2   D5   REF  D4   D5
   D4   REF  D5   D3   REF
   D5   REF  D0   REF  D5
   REF  D3   D5   REF  D4
   D5   D4   REF  D5   D2
   D5   REF  D4   D5   REF
   D3   REF  D5   D4   REF
   D4   D5   REF  D1   D5
   REF  D5   D3   REF  D5
   D5   REF  D5   REF  D4
   D2   D4   REF  D5   D3
   D5   REF  D4   D5   REF

The ``dacq4`` array holds the fifteen sixteenths as pairs stacked in a column, the lower device on VSS and the upper on the switch, in 5 pair rows of 3. The pairs are placed by the same rule: the single pair of Q0 in the centre and the others mirrored through it. A ring of 30 dummy units surrounds them. The 8/8 fixed branch stands in a column of its own right of the dummies, inside the same guard ring.

Each array has one p-tap ring on VSS, and p-tap rows cross it between unit rows: two in ``dac6`` (after the 7th and 14th of its 21 rows) and one in ``dacq4``. Without them Magic's rule LU.2 fails, because it needs every n-diffusion within 15 um of a p-tap. The rows are placed symmetrically about the centre, so the placement stays point-symmetric. Each column of units carries one met3 track for every net in it, over the 16 um channels, and each unit reaches its tracks by met2 stubs from its drain, source and gate. The tracks leave the array above the ring and join the channel tracks, so each branch's drains have a track of their own, the sources form a VSS grid with the tap rows, and every gate and the reference's drains meet on IREF.

The generator checks the placement as drawn before it writes a script. It refuses a group whose centroid lies one pitch or more off the array's centre (17.08 um across, 3.38 um up), a unit whose mirror holds another group, and a count that differs from the schematic's. Moving one MSB unit from a corner to the dummy ring moves the MSB's centroid by only 2.7 um and 2.0 um, inside one pitch, so the symmetry test is what refuses it. In the adopted placement every centroid lies on the centre to the 5 nm grid. The placer refuses a second odd count, a grid with an even side, and more units than slots.

The table gives the bounding boxes of the GDS files at commit 6b4dcf7. The plan estimated about 8,000 um² for ``dac6`` and 3,000 um² for ``dacq4``. The ring of dummy units and the channel take the difference, because a dummy unit is as large as an active one.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - cell
     - bounding box (um)
     - area (um²)
     - array inside the guard ring (um)
   * - ``dac6``
     - 120.80 x 92.23
     - 11,141
     - 120.33 x 74.86
   * - ``dacq4``
     - 95.72 x 60.61
     - 5,802
     - 95.25 x 43.24
   * - ``dampbias``
     - 39.55 x 20.13
     - 796
     - 39.14 x 4.19 (the PMOS pair)

``make guard-ring`` runs ``layout/check_guard_ring.py`` on the ``dac6`` and ``dacq4`` arrays as well as on the OTA's input pair. The tap rows split the ring's opening into bands, so the check takes the openings of a ring together and requires that they hold all of the array's diffusion.

The DAC rows are judged on the cells extracted by Magic with wire resistance (``parasitics = "rc"``), each sinking from an extracted ``bias`` or ``dampbias``. The benches are DC, so wire resistance and capacitance do not enter, and only the drawn junctions differ from the schematic's estimate.

With every bit off the bias cells of ``dac6_dc`` carry no current, and on the extracted cells the operating point at the cold corners converged only by ngspice's transient fallback in some extractions, and then read thousands of LSB. The deck therefore sets ``rshunt`` to 1e14 Ohm, which gives every node a path to ground of at most 15 fA at 1.5 V and reads the leakage at most about 0.005 LSB high (0.0037 LSB against 0.0002 LSB at ss_cold, 0.176 against 0.171 at ff_hot, in ``signoff sim signoff/bpf.toml dac6_dc`` on a clone of commit af1be8f with the option added). The figures of the table below are from before that option. The DAC rows hold at every corner after extraction. The table gives the extracted figure with the schematic's in parentheses, from ``signoff sim signoff/bpf.toml dac6_dc -j 2`` and ``dacq4_dc``, with and without ``--schematic``, at commit 6b4dcf7. No figure moves by more than 0.00005 (the Q step at 8 kHz, ff_cold), and the leakage at 300 Hz by at most 0.00004 LSB.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 14 12 12

   * - corner
     - step 1k (LSB)
     - step 8k (LSB)
     - code 40, 1k
     - code 40, 8k
     - leak 300 Hz (LSB)
     - Q step 1k
     - Q step 8k
   * - tt
     - 1.016 (1.016)
     - 0.986 (0.986)
     - 1.025 (1.025)
     - 1.003 (1.003)
     - 0.004 (0.004)
     - 0.957 (0.957)
     - 0.920 (0.920)
   * - ss_cold
     - 0.980 (0.980)
     - 0.951 (0.951)
     - 0.989 (0.989)
     - 0.968 (0.968)
     - 0.000 (0.000)
     - 0.836 (0.836)
     - 0.813 (0.813)
   * - ff_hot
     - 1.024 (1.024)
     - 0.995 (0.995)
     - 1.036 (1.036)
     - 1.012 (1.012)
     - 0.171 (0.171)
     - 1.050 (1.050)
     - 1.001 (1.001)
   * - ss_cold_fast_passives
     - 1.000 (1.000)
     - 0.971 (0.971)
     - 1.008 (1.008)
     - 0.987 (0.987)
     - 0.000 (0.000)
     - 0.846 (0.846)
     - 0.824 (0.824)
   * - ff_hot_slow_passives
     - 1.024 (1.024)
     - 0.995 (0.995)
     - 1.036 (1.036)
     - 1.012 (1.012)
     - 0.171 (0.171)
     - 1.050 (1.050)
     - 1.001 (1.001)
   * - tt_cold
     - 0.994 (0.994)
     - 0.967 (0.967)
     - 1.002 (1.002)
     - 0.981 (0.981)
     - 0.000 (0.000)
     - 0.896 (0.896)
     - 0.870 (0.870)
   * - tt_hot
     - 1.030 (1.030)
     - 0.995 (0.995)
     - 1.040 (1.040)
     - 1.016 (1.016)
     - 0.126 (0.126)
     - 1.004 (1.004)
     - 0.958 (0.958)
   * - ss_hot
     - 1.020 (1.020)
     - 0.984 (0.984)
     - 1.030 (1.030)
     - 1.007 (1.007)
     - 0.099 (0.099)
     - 0.951 (0.951)
     - 0.908 (0.908)
   * - ff_cold
     - 0.988 (0.988)
     - 0.962 (0.962)
     - 0.996 (0.996)
     - 0.975 (0.975)
     - 0.000 (0.000)
     - 0.948 (0.948)
     - 0.916 (0.916)

Filter layout
-------------

.. image:: bpf_layout.png
   :width: 100%

``bpf`` places its twelve cells in two columns either side of a channel of met2 lines, one line a net. The eight OTAs are stacked on the left (xc4 at the top, then xc3, xc2, xc1, xb2, xb1, xd and xa), and ``dac6``, ``dacq4``, ``dampbias`` and ``bias`` on the right. The capacitor array lies below both columns on a field of its own. Each cell's port tracks run on met3 to both of its edges, and a met3 stub carries each port across the channel to its net's line, so the lines of the left column's nets and those of the right column's never share a stub. A net used by both columns has a line on each side, joined by a met3 track below the columns, and the capacitor array's pins rise on met4 to the tracks of BP, LP and VSS. Every port of ``bpf`` and the inner nets VBN, VCN, VCP, VBND, IDAC and IDAMP are labelled on their lines in the top cell. The instances keep the schematic's names, so a net inside a unit is named ``xa_tail`` and so on in the flat extraction. LVS cannot tell the twin units xb1 and xb2 (or xc1 and xc2) apart, so their inner nets come out unnamed, and no bench probes them. The block has one substrate ground.

The capacitor array holds the 33 units of 30 x 30 um, 11 of C1 and 22 of C2, in 4 rows of 9. Each column holds one node, C1 on three columns and C2 on six, and three full-size dummy units fill the slots left over. The generator searches the columns and the dummies' places so that both nodes' centroids lie exactly on one point, so a linear gradient in either direction moves C1 and C2 alike. A ring of narrow dummy plates 2 um wide surrounds the units. Every dummy has both plates on VSS and is dropped by LVS. The bottom plates (met3) are joined on VSS by met3 bars between the columns. Each column's top plates (met4) join in one met4 strip, which runs up to the BP collector above the array for C1 and down to the LP collector below it for C2, and LP rises to the top edge on a spine beside the array. Nothing is drawn below met3 under the plates and no via2 lies near a plate, so no plate straddles nwell, diffusion, tap, poly, li1 or met1 (capm.10 of the kit's periphery rules, which neither DRC deck checks). The top plates are drawn with a contact coverage of 2 %. At full coverage Magic counts 79 fF of met4 over met3 at each unit, which would add 4.3 % to each node.

The wiring capacitance in signoff's extraction of the present layout is about 304 fF on BP and 382 fF on LP (sum of the capacitor cards on each node of ``build/extracted/bpf.spice``), 1.5 % of C1 and 1.0 % of C2, and the whole block has 3,862 fF of wiring (``signoff run signoff/bpf.toml --only drawn``). The stored codes are searched on this extraction (section Stored codes). The block is 308.56 x 451.22 um, 139,228 um², against 50,000 um² in the stretch row area. The capacitor field, 308.6 x 137.7 um, is now wider than the column of eight OTAs above it, and the floorplan was not reworked for it. The former layout of six OTAs and 22 units was 80,020 um².

Every binding row of the filter holds on the extraction at the nine corners and in the 40 samples. The table gives each row's lowest and highest figure from ``signoff run signoff/bpf.toml -j 6`` on a clean clone of commit f7eaa2f, after ``make install netlist layout lef model extract guard-ring`` (Magic's capacitance extraction, nine corners, and the samples of the rows marked mc, 40 at tt and for thd_1k_mc and thd_8k_mc 40 more at ss_cold_fast_passives). Its spec check passed all 37 items in 1330 s on six cores of a machine that ran other work. The schematic was not run again for this table. The model rows read about 5 % to 8 % high because ``bpf_model`` counts only the MIM units of each node and not the wiring, and its n is that of one finger. The DAC rows are in section DAC layout.

.. list-table::
   :header-rows: 1
   :widths: 30 12 40

   * - row
     - unit
     - extracted, lowest to highest
   * - f0_1k
     - Hz
     - 987.8 to 1016
   * - f0_8k
     - Hz
     - 7905 to 8143
   * - f0_1k_mc
     - Hz
     - 985.7 to 1015
   * - f0_8k_mc
     - Hz
     - 7881 to 8123
   * - q_1k
     - 
     - 1.94 to 2.049
   * - q_8k
     - 
     - 1.948 to 2.049
   * - q_1k_mc
     - 
     - 1.936 to 2.061
   * - q_8k_mc
     - 
     - 1.944 to 2.053
   * - gain_f0_1k
     - dB
     - -0.2745 to 0.216
   * - gain_f0_8k
     - dB
     - -0.2284 to 0.2008
   * - trim_1k
     - Hz
     - 987.8 to 1016
   * - trim_8k
     - Hz
     - 7905 to 8143
   * - trim_q_1k
     - 
     - 1.94 to 2.049
   * - trim_q_8k
     - 
     - 1.948 to 2.049
   * - idd_2k
     - uA
     - 0.1574 to 0.2875
   * - thd_1k
     - %
     - 0.06835 to 0.1791
   * - thd_8k
     - %
     - 0.06105 to 0.1273
   * - thd_1k_mc
     - %
     - 0.03813 to 0.496
   * - thd_8k_mc
     - %
     - 0.04361 to 0.4859
   * - f0_model_1k
     - %
     - 4.152 to 7.601
   * - f0_model_8k
     - %
     - 4.912 to 7.662
   * - tune_300
     - Hz
     - 295.3 to 304.5
   * - tune_20k
     - Hz
     - 19676 to 20231
   * - tune_q_300
     - 
     - 1.942 to 2.055
   * - tune_q_20k
     - 
     - 1.967 to 2.038
   * - thd75_1k
     - %
     - 1.082 to 2.443
   * - thd75_8k
     - %
     - 1.052 to 2.449

``signoff run signoff/bpf.toml`` judges every filter row on Magic's extraction of the whole filter with capacitance (``extraction = "c"`` in the configuration's ``[vars]``). With wire resistance as well (``-D extraction=rc``) the extraction holds about 34,600 resistors, 32,700 of them on VSS in the rings, the tap rows, the dummies and the units' contacts, and ``bpf_trim`` took 5 min 20 s at tt against 10 s with capacitance alone and 3 s on the schematic (probes of the tree before commit 475b9f2, with the sweeps of 10 Hz to 1 MHz). A whole run with resistance would take many hours on two cores, so it is not part of CI, and ``signoff/pending`` says so. The resistance does not move the figures at these currents, as the plan expected. In a probe at tt both extractions gave the stored-code f0 at 1 kHz as 972.71 Hz, and at 8 kHz 7883.2 Hz against 7880.1 Hz (0.04 %), with Q 2.0665 in both.

``signoff sim signoff/bpf.toml bpf_trim -D extraction=rc -j 1`` at commit 7c88411 met the four trim rows at the nine corners on the RC extraction: f0 from 972.76 Hz to 1003.2 Hz at 1 kHz and from 7815.5 Hz to 8014.4 Hz at 8 kHz, and Q from 1.993 to 2.096 and from 2.007 to 2.133. At that commit the DAC arrays' rings and tap rows carried their contacts in pieces of 1 um every 10 um, and the long bare units had gate contacts over a tenth of their length, which brought the RC extraction to 13,900 resistors and the run to 23 min of CPU time. With those contacts the all-bits-off operating point of ``dac6_dc`` converged only by ngspice's transient fallback at three cold corners and read thousands of LSB, so the kit's full contacts were restored, and ``dac6_dc`` now gives every node a path to ground of 1e14 Ohm (section DAC layout). The trim rows on the RC extraction were not run again after that change.

Wire resistance
---------------

The measurements of this section were made on the former filter of six units and 22 capacitor units (layouts up to commit e3328fe), and they were not made again on the present layout.

Magic's extraction with resistance on every net (``-D extraction=rc``) gives one filter 35,155 resistors, and 33,256 of them join the 1,075 pieces of VSS in a dense mesh of the rings, tap rows, dummies and contacts. The project therefore extracts the filter itself for a run with wire resistance. ``make extract`` runs ``layout/extract.py``, which flattens ``bpf`` into a scratch cell in Magic, extracts it in the kit's ngspice style, and runs ``extresist all`` with ``extresist ignore`` on VDD and VSS, so that every signal and bias net keeps its resistance and the supplies stay one node each. ``ext2spice`` then writes ``build/extracted_own/bpf.spice`` with the nets named as in signoff's flat netlists (``xd_da``, and ``bp__t9`` for a piece of BP), so the benches' probes and the finder of ``bpf_model`` read it unchanged. With resistance on, Magic writes each coupling capacitance once as a capacitor and again as capacitance to VSS spread over the net's pieces, so the script zeroes the pieces' own capacitance before ``ext2spice``. The netlist then carries exactly the capacitance of Magic's plain extraction. It holds 1,210 resistors (253 on IREF, 90 on VBN, 75 on BP with 5.9 kOhm in all, 53 on LP, none on VDD and VSS) and 3,269 fF of wiring against 3,291 fF in signoff's own extraction, with BP at 268.9 fF and LP at 233.8 fF against 269.0 fF and 233.9 fF. The configuration names it through ``-D netlist=build/extracted_own/bpf.spice`` (its ``extracted`` key), and signoff then matched it against the schematic in LVS (271 devices and 17 ports) and counted its wiring (``signoff run`` with ``--only lvs,pex`` at commit a08aa91). Every filter fault's build makes it as well, so a fault run on it extracts the faulty layout.

On ``bpf_trim`` at tt, ss_cold and ff_hot the own extraction and the capacitance extraction agree within 0.01 Hz at 1 kHz, 0.08 Hz at 8 kHz, 0.0006 in Q and 0.0025 dB in the gain (``signoff sim`` of each at commit 163f45e). At these currents the wire resistance moves no figure. The runs take longer, because each operating point solves the resistor network too. On one core of a loaded machine ``bpf_trim`` took 17 s against 10 s and ``bpf_ac`` at tt without its samples 71 s against 29 s.

Every AC sweep and every transient of the filter benches starts from its own operating point, on the capacitance extraction and on both extractions with resistance each of these needs ngspice's dynamic gmin stepping, so one run solves 16 operating points for ``bpf_ac``, 17 for ``bpf_idd`` and ``bpf_tune``, 23 for ``bpf_thd``, 78 for ``bpf_model`` (its 61-point DC sweep of the input finger), 2 for ``bpf_trim`` and 6 on the filter for ``bpf_va``. No node is held only by leakage. At ff_hot every inner net of the capacitance extraction has a channel path of at least 1.25e-10 S, and gmin of 1e-12, rshunt of 1e9, ``itl1=1000`` and ``noopiter`` all still stepped. Newton fails even from a converged solution, since a DC sweep of a source that drives only a resistor repeated the stepping at every point. The device that causes it was not found.

The table gives the time of one run of each bench at tt on signoff's extractions, with ngspice's default solver and with KLU, from ``signoff sim signoff/bpf.toml BENCH --corner tt --samples 0`` (``-D extraction=rc`` for the full RC extraction, and a copy of the configuration with ``klu`` added to its options) on a clean clone of commit 163f45e, four cores of a machine that carried other runs, with a limit of 1200 s a run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - bench
     - c, default
     - c, KLU
     - full RC, default
     - full RC, KLU
   * - ``bpf_ac``
     - 31.5 s
     - 26.1 s
     - over 1200 s
     - 593 s
   * - ``bpf_idd``
     - 15.1 s
     - 14.2 s
     - 966 s
     - 270 s
   * - ``bpf_tune``
     - 36.4 s
     - 26.5 s
     - over 1200 s
     - 638 s
   * - ``bpf_thd``
     - 115 s
     - 75.9 s
     - over 1200 s
     - over 1200 s
   * - ``bpf_model``
     - 108 s
     - 65.5 s
     - failed
     - failed
   * - ``bpf_trim``
     - 11.7 s
     - 10.2 s
     - 370 s
     - 94.6 s
   * - ``bpf_va``
     - 20.1 s
     - 18.7 s
     - over 1200 s
     - 342 s

On the full RC extraction one operating point took 19 s to 38 s with KLU and 101 s to 225 s with the default solver over tt, ss_cold and ff_hot, and one AC sweep of 213 points about 8 s and 32 s to 36 s. ``bpf_model`` cannot finish there, because each of its 61 DC points repeats the gmin stepping at about 25 s and the bench stops ngspice after 600 s. Shorting every piece of VSS to one node in a copy of the ``bpf_trim`` deck made the operating point 7 times faster with KLU and 16 times faster with the default solver, and moved f0 by under 0.05 %, so the VSS mesh is where the time goes. Magic's extraction with resistance is not repeatable to the resistor (35,155 or 35,171 on one commit), and with KLU the operating point at ff_hot failed every stepping method on four of six such extractions, where the default solver converged on one of the failing ones.

KLU makes the benches on the capacitance extraction 6 % to 39 % faster, but it moves some figures by more than a relative 1e-6 (gain_f0_1k by 3.4e-7 dB, 2.4e-6 of the figure, in ``bpf_ac`` at tt and its 40 samples, and thd_1k by one unit in its fifth printed digit, in the runs of the table), so the configuration keeps ngspice's default solver.

The clean clone of commit 9f65fd7 spent 1800 s in the filter's spec check and 871 s in its faults on two cores, within 50 min 37 s (section Continuous integration). The own extraction made ``bpf_ac`` about 2.4 times slower, which would take that run well past the budget of 60 minutes, so CI judges the filter on the capacitance extraction and ``signoff/pending`` keeps the row ``voutrim:bpf_rc`` with these times. The whole run on the own extraction is made outside CI.

``signoff run signoff/bpf.toml -j 6 -D netlist=build/extracted_own/bpf.spice`` on a clean clone of commit ed3017b, after ``make netlist layout lef model extract guard-ring``, judged every filter row on the own extraction with wire resistance and ended SIGNOFF PASS in 50 min 51 s on six cores of a shared machine (spec 1313 s, faults 1737 s). Every binding row held at the nine corners and in the 40 samples, and all five filter faults were caught on it (``c2_open`` 1796 Hz to 2966 Hz on f0_1k, ``c2_open_trim`` 4503 Hz to 6263 Hz on trim_1k, ``dac6_halved_msb`` 517 Hz to 993 Hz on trim_1k with 16 of 18 readings outside, ``dac6_halved_msb_extracted`` 0.595 to 0.626 on dac_gain_1k, ``square_law_f0`` +9897 % to +13514 % on f0_model_1k). The table gives each filter row's lowest and highest figure in that run, beside the clean-clone CI run of commit aa99463 on the capacitance extraction and ``signoff sim signoff/bpf.toml bpf_ac bpf_idd bpf_tune bpf_thd bpf_model bpf_trim bpf_va --schematic -j 2`` on the schematic at commit d7a52e6, both with the same stored codes. The DAC rows are judged on the cells' own extractions in every run and give the same figures in both whole runs. The searched rows agree between the two extractions within 0.02 % in f0 at the corners, and the extremes over the mismatch samples within 0.2 %. The stored codes read the same on both at tt to 0.01 Hz, and trim_1k keeps 2.31 % of room at tt on each (1006.93 Hz loaded against 1030 Hz), against 1.10 % on the schematic, where the same codes read about 1.2 % higher.

.. list-table::
   :header-rows: 1
   :widths: 20 10 24 24 24

   * - row
     - unit
     - own RC extraction
     - capacitance extraction
     - schematic
   * - f0_1k
     - Hz
     - 980.9 to 1006.9
     - 980.9 to 1006.9
     - 983.89 to 1015
   * - f0_8k
     - Hz
     - 7877.2 to 8136
     - 7877.3 to 8136.1
     - 7893.7 to 8120.9
   * - f0_1k_mc
     - Hz
     - 982.81 to 1016.3
     - 982.96 to 1018.2
     - 982.72 to 1017.1
   * - f0_8k_mc
     - Hz
     - 7870.3 to 8126.3
     - 7877.9 to 8127.2
     - 7870.3 to 8131.6
   * - q_1k
     - 
     - 1.9486 to 2.0555
     - 1.9488 to 2.0558
     - 1.9442 to 2.0321
   * - q_8k
     - 
     - 1.9618 to 2.0474
     - 1.9623 to 2.048
     - 1.9491 to 2.0623
   * - q_1k_mc
     - 
     - 1.9402 to 2.0614
     - 1.9381 to 2.0587
     - 1.9389 to 2.0591
   * - q_8k_mc
     - 
     - 1.9447 to 2.0567
     - 1.9407 to 2.0577
     - 1.942 to 2.0617
   * - gain_f0_1k
     - dB
     - -0.18882 to 0.27748
     - -0.18795 to 0.27861
     - -0.20427 to 0.19253
   * - gain_f0_8k
     - dB
     - -0.13072 to 0.24589
     - -0.12843 to 0.24845
     - -0.17146 to 0.30124
   * - trim_1k
     - Hz
     - 980.9 to 1006.9
     - 980.89 to 1006.9
     - 994.27 to 1019
   * - trim_8k
     - Hz
     - 7877.2 to 8136
     - 7877.3 to 8136.1
     - 7972.7 to 8236
   * - trim_q_1k
     - 
     - 1.9486 to 2.0555
     - 1.9488 to 2.0558
     - 1.8943 to 1.9943
   * - trim_q_8k
     - 
     - 1.9618 to 2.0474
     - 1.9624 to 2.048
     - 1.9086 to 1.9947
   * - idd_2k
     - uA
     - 0.13469 to 0.23712
     - 0.13469 to 0.23712
     - 0.1333 to 0.23712
   * - thd_1k
     - %
     - 0.31284 to 0.86584
     - 0.31289 to 0.86596
     - 0.31497 to 0.82498
   * - thd_8k
     - %
     - 0.28088 to 0.66394
     - 0.28097 to 0.66421
     - 0.26639 to 0.62978
   * - f0_model_1k
     - %
     - 2.9867 to 5.6759
     - 2.9869 to 5.6761
     - 1.7693 to 4.5576
   * - f0_model_8k
     - %
     - 4.1137 to 6.1674
     - 4.1132 to 6.1667
     - 2.8546 to 5.017
   * - tune_300
     - Hz
     - 295.42 to 306.36
     - 295.41 to 306.36
     - 294.39 to 304.68
   * - tune_20k
     - Hz
     - 19692 to 20270
     - 19693 to 20271
     - 19724 to 20319
   * - tune_q_300
     - 
     - 1.9366 to 2.0675
     - 1.9368 to 2.0676
     - 1.9414 to 2.0734
   * - tune_q_20k
     - 
     - 1.9541 to 2.0379
     - 1.9551 to 2.0391
     - 1.9475 to 2.0565
   * - thd75_1k
     - %
     - 1.5191 to 3.2959
     - 1.5191 to 3.2962
     - 1.5355 to 3.1563
   * - thd75_8k
     - %
     - 1.3991 to 3.097
     - 1.3998 to 3.0978
     - 1.312 to 2.9501
   * - va_f0_1k
     - %
     - -0.11841 to -0.020461
     - -0.11786 to -0.020396
     - model fitted to the extraction
   * - va_f0_8k
     - %
     - -0.051867 to -0.010599
     - -0.052541 to -0.011507
     - model fitted to the extraction
   * - va_q_1k
     - %
     - 0.14067 to 0.32476
     - 0.12973 to 0.31312
     - model fitted to the extraction
   * - va_q_8k
     - %
     - 0.2419 to 0.47407
     - 0.21463 to 0.44475
     - model fitted to the extraction
   * - va_gain_1k
     - dB
     - 0.029861 to 0.050446
     - 0.02879 to 0.049412
     - model fitted to the extraction
   * - va_gain_8k
     - dB
     - 0.040148 to 0.055414
     - 0.037772 to 0.053027
     - model fitted to the extraction
   * - va_hd3_1k
     - %
     - 0.96853 to 10.097
     - 0.94171 to 10.072
     - model fitted to the extraction
   * - va_hd3_8k
     - %
     - 5.5881 to 16.032
     - 5.4661 to 16.07
     - model fitted to the extraction

Reading f0, Q and the gain
--------------------------

f0 is the geometric mean of the two -3 dB frequencies of BP, Q is f0 over their difference, and the gain at f0 is read at that frequency. This is exact for a second-order band-pass. The zero crossing of the phase of BP against VIN is not the centre, because OTA A has the same excess phase as the loop. At tt and the kept codes of the adoption run, the loaded phase is -2.9 ° at the 1 kHz centre and -3.7 ° at 8 kHz, so the phase is printed only as a diagnostic. The peak is found with ``max`` over the magnitude. When a -3 dB point is missing, f0 is the frequency of the largest magnitude and ``no_code = 1`` is printed, so the row fails on its figure and the run is not voided. Q is then read from the one edge found, taking the other as f0² over it, and with no edge at all Q is not printed.

The reading is ngspice control code written by ``src/voutrim/bandpass.py``. It uses vector operations only and interpolates the edges in log frequency. Its tests read decks under ``tests/cases/bandpass`` with a known centre, a phase offset at the input, a missing edge and a flat response.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 70

   * - bench
     - what it does
   * - ``bpf_ac``
     - one filter at each of the 1 kHz and 8 kHz settings, the f0 and Q code search with every step read loaded and unloaded, one AC sweep from 309 Hz to 40.7 kHz at 100 points a decade for each reading, and the kept readings under the rows' figure names
   * - ``dac6_dc``
     - IDAC over IREF x 32 at codes 16 to 63 and all bits off, at the 300 Hz, 1 kHz and 8 kHz references, each DAC sinking from a ``bias`` turnaround
   * - ``dacq4_dc``
     - damping current at Q codes 0 to 15, at the 1 kHz and 8 kHz unit tails, sunk from a ``dampbias``

``benches/bpf_ac.sp`` is written by ``benches/bpf_ac.py`` and holds both settings, and the tests run it on the schematic. signoff runs ``benches/searched.py bpf_ac``, a command bench that writes the same deck for each setting alone with the corner's header and netlist, runs the two in turn and prints every figure that they print. ``bpf_tune`` and ``bpf_thd`` run the same way, and on a flat extraction the command names the probes of a unit's inner nets as the extraction does (``v(x1k.xd_da)`` for ``v(x1k.xd.da)``), which signoff does for a deck bench. For ``bpf_thd`` it then reads the records of both settings with the post script's reader ``benches/thd.py``. At tt the one-setting decks of ``bpf_thd`` gave the THD and headroom figures of the deck of both to the fifth digit, in 71 s against about 111 s. Every operating point needs gmin stepping, so the configuration sets ``noopiter``, which goes to the stepping at once instead of after a failed Newton run, and a one-setting search at tt took 7.3 s against 9.1 s with the same printed figures. A deck of one filter costs about a third of a deck of both, because each operating point of the search needs ngspice's gmin stepping (section Wire resistance), and at tt on the extraction the two decks gave the figures of the deck of both to every printed digit (``signoff sim signoff/bpf.toml bpf_ac --corner tt --samples 0``, 27 s against about 42 s). In a mismatch sample both settings' filters carry the same draw, since each deck draws for one filter in the same order. IREF is 3.61 nA and 28.9 nA, and the targets are 1 kHz and 8 kHz with Q = 2. The load is 0.2 pF in parallel with 10 GOhm on both BP and LP. The unloaded reading sets these capacitors to zero and the resistors to 1e30 Ohm with ``alter`` and sweeps the same filter again. A second filter copy would carry its own mismatch, and in the samples of an earlier run with the former hand sizes its f0 differed from the loaded copy by up to 10 %.

The planted faults run ``bpf_ac``, ``bpf_model``, ``bpf_trim`` and ``dac6_dc``. Once the filter has a layout, a fault is judged on Magic's flat extraction, where a deck can probe only the nets labelled in the top cell and device names are renumbered. The decks of ``bpf_ac`` and ``bpf_trim`` therefore probe no net or device inside the filter, and the headroom of the units (section Headroom) is printed by ``bpf_thd`` and ``bpf_tune``, which no fault runs. ``bpf_model`` reads the netlist itself and finds its devices by their nets (section Model).

Code search
-----------

The search runs in the control section of ``bpf_ac`` at every corner and in every mismatch sample, as a trim of the part at its operating temperature and supply does. Both settings are searched in step, so that one AC sweep serves both filters. Each step sets the codes, then reads the filter loaded and unloaded. A code sets f0 within ±3 % and Q within ±10 % only at the temperature and supply at which it was searched. With the codes held, f0 leaves ±3 % over -40 °C to 85 °C, and at 8 kHz a change of supply within 1.425 V to 1.575 V alone can move it out, so the codes must be searched again, or taken for the operating temperature and supply.

.. list-table::
   :header-rows: 1
   :widths: 8 20 20 40

   * - step
     - f0 code
     - Q code
     - kept
   * - 1, 2
     - 40
     - 4, 12
     - f0 at code 40 and 1/Q at both Q codes
   * - 3 to 5
     - predicted
     - interpolated, -1, +1
     - the Q code whose worse Q reading is nearest the target
   * - 6, 7
     - predicted -1, +1
     - kept
     - the f0 code whose worse f0 reading is nearest the target
   * - 8
     - kept
     - kept
     - the printed figures

1/Q is linear in the damping current, so in the Q code, and the Q code for the target is interpolated from steps 1 and 2, rounded and held within 0 to 15. f0 at code 40 is interpolated to that Q code, because the centre moves with the damping current (by at most 0.05 % between Q codes 4 and 12 at the nine corners of the adoption run), and the f0 code is predicted from f0 proportional to the code and held within 16 to 63. The Q code is therefore chosen before the last f0 step. The worse reading is the one of the loaded and unloaded pair that lies farther from the target. A reading that lacks a -3 dB point on either pair counts as a miss, so it is never kept over a full one.

Every AC sweep of a deck covers only the band in which its filters can have a -3 dB point, because each point costs time on the extracted filter, and a setting whose points could fall outside it is refused when the deck is written. For a target inside the window, code 40 reads from 40/63 to 40/16 of it and Q stays at 1 or more (1.03 at Q code 15 before the mirror poles raise it), so each sweep runs at 100 points a decade from about 0.31 times the lowest target of the deck to 5.1 times the highest, a factor of 1.25 beyond the outermost points. A setting costs eight code settings and 16 AC sweeps. The kept codes are printed as ``f0_code_1k``, ``q_code_1k``, ``f0_code_8k`` and ``q_code_8k`` with ``analyses_1k`` and ``analyses_8k``. When the kept f0 code misses its target by more than 3 % in its worse reading, ``no_f0_code_1k`` or ``no_f0_code_8k`` is 1, and ``no_q_code_1k`` or ``no_q_code_8k`` is 1 for a Q miss of more than 10 %. The figures of the kept codes are still printed and the run goes on, so the row fails on its figure. The search and the reading use vector operations only and no ``meas``, so no measure can fail and the bench has no ``may_fail`` list. Every division in the search is guarded, because ngspice stops the control section on a division by zero.

``tests/test_search.py`` runs the deck of ``benches/bpf_ac.py`` on ideal gm-C stand-ins whose best codes are known by hand.

Results
-------

The figures below are from ``bpf_ac`` in the adoption run (section Sizes). Each entry gives the kept f0 and Q codes and the loaded and the unloaded reading.

.. list-table::
   :header-rows: 1
   :widths: 20 8 12 9 11 8 12 9 11

   * - corner
     - codes 1k
     - f0 1k (Hz)
     - Q 1k
     - gain 1k (dB)
     - codes 8k
     - f0 8k (Hz)
     - Q 8k
     - gain 8k (dB)
   * - tt
     - 40, 3
     - 1003 to 1013
     - 2.00, 2.01
     - 0.06, 0.09
     - 42, 5
     - 7926 to 8004
     - 1.96, 1.97
     - -0.12, -0.10
   * - ss_cold
     - 38, 4
     - 996 to 1005
     - 2.02, 2.03
     - 0.16, 0.19
     - 41, 6
     - 8057 to 8128
     - 1.99, 1.99
     - -0.01, 0.02
   * - ff_hot
     - 40, 3
     - 995 to 1006
     - 1.97, 1.97
     - -0.11, -0.07
     - 43, 4
     - 7938 to 8025
     - 2.05, 2.05
     - 0.26, 0.28
   * - ss_cold_fast_passives
     - 29, 5
     - 986 to 998
     - 1.95, 1.97
     - -0.15, -0.10
     - 31, 6
     - 7965 to 8053
     - 2.05, 2.05
     - 0.24, 0.27
   * - ff_hot_slow_passives
     - 51, 2
     - 1002 to 1011
     - 2.02, 2.03
     - 0.15, 0.17
     - 55, 4
     - 8025 to 8095
     - 1.96, 1.96
     - -0.14, -0.12
   * - tt_cold
     - 33, 4
     - 997 to 1007
     - 2.00, 2.00
     - 0.03, 0.06
     - 35, 6
     - 7965 to 8043
     - 1.96, 1.96
     - -0.13, -0.11
   * - tt_hot
     - 45, 3
     - 993 to 1003
     - 1.94, 1.95
     - -0.22, -0.18
     - 48, 4
     - 7884 to 7961
     - 2.01, 2.02
     - 0.10, 0.13
   * - ss_hot
     - 46, 3
     - 999 to 1009
     - 1.99, 1.99
     - -0.02, 0.01
     - 49, 5
     - 7908 to 7985
     - 1.95, 1.96
     - -0.16, -0.14
   * - ff_cold
     - 33, 4
     - 994 to 1004
     - 1.98, 1.99
     - -0.05, -0.01
     - 35, 5
     - 7890 to 7967
     - 2.04, 2.05
     - 0.23, 0.25

At the first step of the search (f0 code 40, Q code 4 at both settings), f0 ran from 792 Hz to 1367 Hz and from 5.89 kHz to 10.3 kHz over the corners, and Q from 1.78 to 2.32, loaded and unloaded. The kept codes run from 29 to 51 at 1 kHz and from 31 to 55 at 8 kHz, inside the window of 16 to 63, and the Q codes from 2 to 6.

In 40 samples at tt, in the same run, the search kept f0 codes 37 to 42 and Q codes 2 to 5 at 1 kHz, and 39 to 44 and 3 to 7 at 8 kHz. Each range below covers the loaded and the unloaded reading, and each sigma is taken over both.

.. list-table::
   :header-rows: 1
   :widths: 20 20 14 20 14

   * - figure
     - 1 kHz setting
     - sigma
     - 8 kHz setting
     - sigma
   * - f0 (Hz)
     - 982 to 1017
     - 8.5
     - 7881 to 8130
     - 66
   * - Q
     - 1.94 to 2.06
     - 0.034
     - 1.94 to 2.05
     - 0.035
   * - gain at f0 (dB)
     - -0.88 to 0.78
     - 0.34
     - -0.46 to 0.87
     - 0.34

At the kept codes of the nine corners, the load lowers f0 by 0.9 % to 1.2 % and Q by under 1 %.

A hand value checks the f0 reading with the present capacitor units. With them ``bpf_ac`` keeps code 39 at tt and 1 kHz, the stored code, so the unit tail is IDAC = 3.61 nA x 39/32 = 4.40 nA. The adopted input finger has n = 1.356 at the unit's own source-bulk voltage (``n_1k`` of ``bpf_model`` at tt, in the adoption run and with the present units alike), and VT is 25.86 mV at 27 °C, so f0 = IDAC / (2 pi n VT C) = 998.3 Hz for 20.00 pF. The bench reads 994.1 Hz unloaded, 0.4 % lower (``signoff sim signoff/bpf.toml bpf_ac --schematic -j 3 --samples 0`` at the commit that changed the units to 30 x 30 um). The DAC's gain at code 39 and tt (1.027) raises the tail to the 4.52 nA that ``bpf_model`` reads (``signoff sim signoff/bpf.toml bpf_model --schematic -j 3`` at the same commit), and the mirror loss of the loop takes about 3 % off the transconductance (section Model), so the two nearly cancel. The former units gave 1017.5 Hz by hand for 20.12 pF at code 40, against 1012.9 Hz read in the adoption run. In the run of the present units the search kept the stored codes at all nine corners, and the loaded and unloaded readings ran from 983.9 Hz to 1015 Hz at 1 kHz and from 7894 Hz to 8121 Hz at 8 kHz, with Q from 1.94 to 2.06 and the gain at f0 from -0.20 dB to 0.30 dB. ``tests/test_bpf_ac.py`` holds the unloaded reading within 10 % of a hand value of this form.

The DAC rows hold at every corner (``signoff sim signoff/bpf.toml dac6_dc --schematic -j 2`` and ``dacq4_dc`` at commit b5215d2). The DAC cells did not change with the adoption, and the adoption run gives the same figures.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 14 12 12

   * - corner
     - step 1k (LSB)
     - step 8k (LSB)
     - code 40, 1k
     - code 40, 8k
     - leak 300 Hz (LSB)
     - Q step 1k
     - Q step 8k
   * - tt
     - 1.016
     - 0.986
     - 1.025
     - 1.003
     - 0.004
     - 0.957
     - 0.920
   * - ss_cold
     - 0.980
     - 0.951
     - 0.989
     - 0.968
     - 0.000
     - 0.836
     - 0.813
   * - ff_hot
     - 1.024
     - 0.995
     - 1.036
     - 1.012
     - 0.171
     - 1.050
     - 1.001
   * - ss_cold_fast_passives
     - 1.000
     - 0.971
     - 1.008
     - 0.987
     - 0.000
     - 0.846
     - 0.824
   * - ff_hot_slow_passives
     - 1.024
     - 0.995
     - 1.036
     - 1.012
     - 0.171
     - 1.050
     - 1.001
   * - tt_cold
     - 0.994
     - 0.967
     - 1.002
     - 0.981
     - 0.000
     - 0.896
     - 0.870
   * - tt_hot
     - 1.030
     - 0.996
     - 1.040
     - 1.016
     - 0.126
     - 1.004
     - 0.958
   * - ss_hot
     - 1.020
     - 0.984
     - 1.030
     - 1.007
     - 0.099
     - 0.951
     - 0.908
   * - ff_cold
     - 0.988
     - 0.962
     - 0.996
     - 0.975
     - 0.000
     - 0.948
     - 0.916

The limits are a step of at least 0.5 LSB (or 0.5 sixteenth for the Q steps), a code-40 ratio from 0.95 to 1.08 and a leakage of at most 0.25 LSB. ``tests/test_dac_bench.py`` compares the code-40 ratio at tt with the barrier lowering of a single unit, simulated at the reference's VGS and the output's VDS.

Stored codes
------------

``voutrim trim`` runs the code search of ``bpf_ac`` on nominal models (no mismatch) at every corner of the filter's specification, for the 300 Hz, 1 kHz, 2 kHz, 8 kHz and 20 kHz settings in step, with the stated load on BP and LP. It searches on Magic's extraction of the filter, ``build/extracted/bpf.spice``, which ``signoff extract signoff/bpf.toml bpf`` writes in seconds and ``make trim`` runs first. ``--netlist`` names another netlist of the filter, and ``--schematic`` searches on the schematic. Wiring only adds capacitance, so the extracted filter reads 1.0 % to 1.4 % lower than the schematic at the same codes over the trim rows, and a code searched on the schematic can leave the ±3 % window on the extraction where the code step is large (3.4 % at code 29). The command starts one single-threaded ngspice a corner, as many at once as ``-j`` allows, and prints each corner as it ends. ``--budget`` gives the most AC analyses it may spend, and a budget short of 16 analyses a corner stops it before the first run. It writes ``trim/codes.csv`` with one row for each corner and setting: the f0 and Q codes, f0 and Q loaded and unloaded, and the flags ``no_f0_code`` and ``no_q_code``. The first line says that the file is generated, by which command, and from which netlists, as a hash of each cell's netlist without its comment lines. It then names the netlist that the codes were searched on, with its hash. A failed simulation, an unknown corner or a missing netlist stops the command with a message and leaves the file as it was, and a missing extraction is met with a message that names ``signoff extract signoff/bpf.toml bpf``. At the end the command prints the kept codes of every corner and setting with their room, which is the distance of the worse reading, loaded or unloaded, to the nearer edge of the ±3 % f0 window and of the ±10 % Q window as a percentage of the target. It also prints the least room to each window.

A code sets f0 within ±3 % and Q within ±10 % only at the temperature and supply at which it was searched. With the codes held, f0 leaves ±3 % over -40 °C to 85 °C, and at 8 kHz a change of supply within 1.425 V to 1.575 V alone can move it out, so the codes must be searched again, or taken for the operating temperature and supply. The filter has no temperature or supply tracking, because its transconductance follows IREF / (n VT). On the schematic of the present filter (tt models), the 1 kHz codes searched at 27 °C (40 and 2, 999 Hz) read 1195 Hz at -40 °C and 883 Hz at 85 °C, and the 8 kHz codes searched at ss_cold_fast_passives (1.575 V) read 7938 Hz there and 7686 Hz at 1.425 V, and those of ff_cold (1.425 V) read 8080 Hz there and 8353 Hz at 1.575 V.

The table below gives the stored codes of the repaired filter (four feedback units, C2 of 40 pF and the B mirror's cascode). They were written by ``voutrim trim -j 2`` on the extraction whose hash is f742f15ee76a7f86, with no flag set, in 17 min 48 s on two cores of a shared machine. Each entry is the f0 code and the Q code. The same run printed a least room of 1.18 % to the f0 window (ss_cold_fast_passives at 2 kHz) and of 7.00 % to the Q window (ff_hot_slow_passives at 1 kHz). The Q codes run from 1 to 6, one to two below those of the former filter, because the smaller NMOS mirror lowers the excess phase.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10

   * - corner
     - 300 Hz
     - 1 kHz
     - 2 kHz
     - 8 kHz
     - 20 kHz
   * - tt
     - 39, 2
     - 40, 2
     - 41, 3
     - 43, 4
     - 44, 4
   * - ss_cold
     - 38, 3
     - 39, 3
     - 40, 4
     - 41, 5
     - 43, 5
   * - ff_hot
     - 38, 1
     - 41, 2
     - 42, 2
     - 44, 3
     - 45, 4
   * - ss_cold_fast_passives
     - 29, 3
     - 30, 4
     - 30, 4
     - 32, 5
     - 32, 6
   * - ff_hot_slow_passives
     - 49, 1
     - 52, 2
     - 53, 2
     - 55, 3
     - 58, 3
   * - tt_cold
     - 33, 2
     - 34, 3
     - 34, 4
     - 36, 4
     - 37, 5
   * - tt_hot
     - 44, 1
     - 46, 2
     - 47, 2
     - 49, 3
     - 51, 4
   * - ss_hot
     - 44, 1
     - 47, 2
     - 48, 2
     - 50, 3
     - 52, 4
   * - ff_cold
     - 33, 2
     - 34, 3
     - 34, 3
     - 36, 4
     - 37, 5

ff_hot and ff_hot_slow_passives share process, supply and temperature and differ only in the passives, and their stored f0 codes are 41 and 52 at 1 kHz. The stored code of tt at 1 kHz is 40 with Q code 2, which reads 987.8 Hz loaded and 995.0 Hz unloaded on the extraction.

``bpf_trim`` is a command bench. It reads SIGNOFF_CORNER, takes that corner's codes at 1 kHz and 8 kHz from ``trim/codes.csv``, sets them on the filter with the corner's header and netlist, and reads f0, Q and gain loaded and unloaded for the rows trim_1k, trim_8k, trim_q_1k and trim_q_8k. The codes it sets are printed as ``stored_f0_code_1k``, ``stored_q_code_1k`` and so on, named as settings so that no row can take them for a measurement. The bench reads only ``trim/codes.csv``, and its tests pass a stand-in file as a command-line argument, which ``signoff`` never gives. A corner missing from the file or a garbled file makes it exit non-zero. ``tests/test_trim.py`` holds the hashes in the file equal to those of the netlists just built and of the extraction, which ``make test`` writes before the tests run, and names ``make trim`` when a cell or the layout has changed without new codes. A fault's build never remakes the file, so a fault in the DAC or a capacitor meets the codes of the healthy filter.

The stored codes were searched on the extraction that ``bpf_trim`` simulates, so the bench reads the figures that ``voutrim trim`` stored. On the 1 kHz setting these run from 987.8 Hz (tt) to 1008.2 Hz (tt_cold) loaded. The figures of the former filter's codes, searched on its own extraction (hash 2e6c7cd474f786d3), were 980.9 Hz to 1006.9 Hz at 1 kHz and 7.877 kHz to 8.136 kHz at 8 kHz, with the least room to the f0 window 1.09 % at 1 kHz (ss_cold_fast_passives). Wiring only adds capacitance, and a run on the schematic reads the stored codes about 1 % high, so it does not check them.

Two faults are run on row trim_1k. The opened C2 of ``tests/faults/c2_open.patch`` leaves LP about 0.5 pF, so the stored code 40 of tt gives about 988 Hz x sqrt(40 pF / 0.5 pF) = 8.8 kHz by hand. ``tests/faults/dac6_halved_msb.patch`` draws the MSB branch with 16 units, so the stored code 40 of tt (32 + 8) sinks the current of code 24, and f0 falls to about 987.8 Hz x 24/40 = 593 Hz by hand. At ss_cold_fast_passives the stored code is 30, which leaves the MSB off, so the fault changes nothing there. Every other corner stores 34 or more at 1 kHz, so the MSB is on and the fault can be caught at those eight corners. The fault readings quoted next are of the former hand sizes, from ``signoff run signoff/bpf.toml -j 5`` at commit 6a92563, where the stored code of tt was 41 and acted as 25 with the halved MSB. The opened C2 read 5.05 kHz loaded and 6.00 kHz unloaded at tt (4.5 kHz to 6.5 kHz over the corners). The halved MSB read 621 Hz and 627 Hz at tt, and f0 stayed at 1011 Hz at ss_cold_fast_passives (stored code 30), so that fault was caught at the other eight corners.

The halved-MSB patch changes the layout generator as well, so the MSB branch has 16 units in the schematic and in the array, and the 16 freed slots become dummies in mirrored pairs. A second entry, ``dac6_halved_msb_extracted``, runs the same patch on row dac_gain_1k, which is judged on the extracted ``dac6``. By hand the code-40 gain falls to about 1.03 x 24/40 = 0.62. On a copy of commit 6b4dcf7 with the patch applied, LVS matched 85 devices, DRC was clean, and ``dac6_dc`` on the extracted cells read 0.595 (ss_cold) to 0.626 on dac_gain_1k at the nine corners.

Supply current
--------------

``bpf_idd`` searches its own codes at the 2 kHz setting (IREF 7.22 nA, target 2 kHz, Q = 2) and reads the current of the VDD source at the operating point of the kept codes. IREF is drawn from VDD, so the figure contains it. Each symmetric unit draws twice its tail (seven units at the unit tail and OTA D at the damping tail), the units' ``bias`` four unit currents and ``dampbias`` two damping tails, so with the unit tail I = IREF x code / 32 and the damping factor k = (16 + q) / 16

.. code-block:: text

   IDD = 7 x 2 I + 2 k I + 4 I + 2 k I + IREF = (18 + 4 k) I + IREF

In the run of the results table (commit f7eaa2f) the search of ``bpf_idd`` kept code 41 and Q code 3 at tt, which are also the stored codes of tt at 2 kHz. With I = 7.22 nA x 41/32 = 9.25 nA and k = 19/16, the sum gives 217.7 nA, and the bench read 219.9 nA (``tests/test_filter_benches.py`` holds the two within 5 %). Over the corners of the same run the supply current runs from 157 nA at ss_cold_fast_passives (code 30) to 288 nA at ff_hot_slow_passives (code 53), against the limit of 0.5 uA. The former filter of six units read 133 nA to 237 nA.

Tuning range
------------

``bpf_tune`` searches the codes at the stretch settings of 300 Hz (IREF 1.08 nA) and 20 kHz (IREF 72.2 nA) and prints the headroom of OTA D and of a unit at the kept codes. In the run of the results table (commit f7eaa2f, extracted) the four stretch rows are met, with f0 from 295.3 Hz to 304.5 Hz and from 19676 Hz to 20231 Hz, and Q from 1.942 to 2.055 and from 1.967 to 2.038. The figures below are from ``bpf_tune`` in the adoption run, of the former filter of six units on the schematic, with the loaded and unloaded readings, and they were not run again.

.. list-table::
   :header-rows: 1
   :widths: 20 8 14 12 8 14 12

   * - corner
     - codes 300
     - f0 300 (Hz)
     - Q 300
     - codes 20k
     - f0 20k (Hz)
     - Q 20k
   * - tt
     - 39, 2
     - 301, 305
     - 2.01, 2.03
     - 44, 6
     - 20066, 20262
     - 1.95, 1.95
   * - ss_cold
     - 37, 3
     - 299, 303
     - 2.02, 2.05
     - 42, 7
     - 19797, 19970
     - 1.98, 1.98
   * - ff_hot
     - 38, 2
     - 299, 303
     - 1.98, 2.00
     - 45, 5
     - 19988, 20208
     - 2.04, 2.04
   * - ss_cold_fast_passives
     - 28, 4
     - 293, 298
     - 1.94, 1.96
     - 32, 7
     - 19930, 20149
     - 2.04, 2.04
   * - ff_hot_slow_passives
     - 48, 1
     - 298, 301
     - 2.05, 2.07
     - 57, 4
     - 19988, 20163
     - 2.05, 2.05
   * - tt_cold
     - 32, 3
     - 297, 302
     - 2.00, 2.02
     - 36, 6
     - 19817, 20011
     - 2.05, 2.05
   * - tt_hot
     - 43, 2
     - 299, 303
     - 1.95, 1.98
     - 50, 5
     - 19804, 19997
     - 2.00, 2.01
   * - ss_hot
     - 44, 2
     - 301, 305
     - 1.99, 2.01
     - 51, 6
     - 19799, 19993
     - 1.95, 1.95
   * - ff_cold
     - 32, 3
     - 297, 301
     - 1.99, 2.01
     - 37, 6
     - 19965, 20160
     - 2.03, 2.03

In that run all four stretch rows were met on the schematic. At the 300 Hz setting the PMOS output mirror of a unit keeps 107 mV to 154 mV of source-drain voltage, 4.7 VT to 6.8 VT over the corners. Its saturation factor 1 - exp(-VSD/VT) then costs 0.1 % to 0.9 % of the mirrored current, and the search absorbs it. At 20 kHz and -40 °C the input pair of OTA D keeps 98 mV (ss_cold) and 97 mV (ff_cold), against 103 mV and 102 mV for a unit. That is 4.8 VT, above the 4 VT margin of the refinement (80 mV at -40 °C). The search keeps Q code 7 at ss_cold and 6 at ff_cold, with Q at 1.98 and 2.03, and the Q codes at 20 kHz run from 4 to 7 over the corners, well inside the window of 0 to 15. With the former hand sizes (``signoff sim signoff/bpf.toml bpf_tune --schematic -j 2`` at commit e9b1039), the pair of OTA D kept only 47 mV and 44 mV there, and the search reached Q code 15, the top of its window, with Q at 2.13 and 2.10.

Distortion
----------

``bpf_thd`` searches its codes, sets a sine of 15 mV peak at the kept loaded f0 of each setting (rounded to 1 Hz) and runs a transient of 5 periods to settle and 4 periods to record, at 64 points a period. Five periods are 7.8 envelope time constants 2Q/(2 pi f0) at Q = 2, and in a probe deck of the former filter alone (schematic of commit e3328fe, ss_cold_fast_passives, codes 29 and 5, THD by ``src/voutrim/thd.py``) the short record read 0.822 % against 0.823 % from 7 periods to settle and 8 to record at 128 points. The record is taken loaded and unloaded at 15 mV, and loaded at 75 mV for the stretch rows. ``benches/thd.py`` computes THD with ``src/voutrim/thd.py`` from a DFT at harmonics 2 to 9 over the whole periods and prints thd_1k_pct and thd_8k_pct for each 15 mV record, and thd75_1k_pct and thd75_8k_pct. It fails with no figure on a missing, empty or garbled record, a record that is not a whole number of periods, or fewer than 32 points a period.

The THD figure is checked once against the tanh law (7). One ``ota`` unit of the adopted sizes at the 4.51 nA tail, driven by 15 mV peak with its output held at VCM, gives HD3 = 0.374 % of the output current by ``src/voutrim/thd.py`` (the tanh deck of ``tests/test_thd.py`` run on the adopted ``ota`` and ``bias`` netlists). The law gives x²/12 = 0.381 % with x = V/(2 n VT) and n = 1.356, the n of the adopted finger from ``bpf_model`` at tt in the adoption run. ``tests/test_thd.py`` holds the simulated HD3 within 0.8 to 1.25 times the law.

The figures below are from ``bpf_thd`` in the run of the results table (commit f7eaa2f, extracted). The 15 mV columns give the loaded and the unloaded record.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 14 14

   * - corner
     - THD 1k, 15 mV (%)
     - THD 8k, 15 mV (%)
     - THD 1k, 75 mV (%)
     - THD 8k, 75 mV (%)
   * - tt
     - 0.12, 0.08
     - 0.09, 0.08
     - 1.62
     - 1.53
   * - ss_cold
     - 0.15, 0.10
     - 0.09, 0.08
     - 2.40
     - 2.30
   * - ff_hot
     - 0.11, 0.08
     - 0.08, 0.07
     - 1.16
     - 1.15
   * - ss_cold_fast_passives
     - 0.18, 0.11
     - 0.13, 0.12
     - 2.44
     - 2.45
   * - ff_hot_slow_passives
     - 0.09, 0.07
     - 0.06, 0.06
     - 1.08
     - 1.05
   * - tt_cold
     - 0.17, 0.11
     - 0.12, 0.11
     - 2.43
     - 2.41
   * - tt_hot
     - 0.10, 0.07
     - 0.07, 0.07
     - 1.12
     - 1.11
   * - ss_hot
     - 0.10, 0.07
     - 0.07, 0.07
     - 1.14
     - 1.13
   * - ff_cold
     - 0.16, 0.10
     - 0.10, 0.09
     - 2.41
     - 2.38

The 15 mV rows (1 % at most) hold at every corner on nominal models and in every mismatch sample, with the largest figure at -40 °C, where VT is smallest. At 15 mV the second harmonic dominates. ``bpf_thd_mc`` measures it in 40 mismatch samples at tt and at ss_cold_fast_passives (rows thd_1k_mc and thd_8k_mc). It is a command bench that writes one deck for each setting with one filter, runs the code search of ``bpf_thd`` in the sample, then the loaded 15 mV transient of ``bpf_thd``, and prints thd_1k_pct and thd_8k_pct. One filter a deck costs about a third of a deck with both, which keeps the 80 runs inside the CI budget.

Each unit's mirrors carry a DC current error, and the loop makes OTA C (and OTA B, for its own) take up the errors by running its pair off balance. A tanh pair off balance by x = Vos / (2 n VT) adds second harmonic of about x times its input amplitude over 4 n VT, so any current error of a unit, systematic or from mismatch, shows in HD2. The former filter (commit e3328fe) had three causes. Its A mirror worked at about 0.11 V of VSD and the B mirror at about 1 V, and the drain-induced difference left every unit with a current error of about 3 % at ss_cold_fast_passives (PMOS A mirror ratio 0.976 against 1.002 for B and 1.006 for the NMOS mirror, at the 1 kHz tail). The 6.05/12 NMOS mirror's pole, which only the B half passes through, has a time constant that follows the current and made second harmonic of its own. And OTA C of two units at LP's full swing turned the mismatch of every unit into HD2. The present filter gives the B mirror a cascode of its own (both mirrors then share one error), quarters the NMOS mirror's gate area, and doubles C2 and OTA C, which halves LP's swing. The table gives the worst THD of the 40 samples of ``bpf_thd_mc`` on the schematic (``signoff sim signoff/bpf.toml bpf_thd_mc --schematic -j 2``) for the former filter and for the schematic of commit 034d709, which is the present filter, and the figures of rows thd_1k_mc and thd_8k_mc on Magic's extraction in the run of the results table (commit f7eaa2f). The samples of the extraction are other draws than those of the schematic, because ngspice draws them in the order of the devices.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 17 17

   * - filter, corner
     - THD 1k, worst (%)
     - over 1 %, 1k
     - THD 8k, worst (%)
     - over 1 %, 8k
   * - former, tt
     - 1.18
     - 1 of 40
     - 1.03
     - 1 of 40
   * - former, ss_cold_fast_passives
     - 1.84
     - 13 of 40
     - 1.69
     - 11 of 40
   * - present, tt
     - 0.418
     - 0
     - 0.353
     - 0
   * - present, ss_cold_fast_passives
     - 0.633
     - 0
     - 0.567
     - 0
   * - present, tt, extracted
     - 0.315
     - 0
     - 0.282
     - 0
   * - present, ss_cold_fast_passives, extracted
     - 0.496
     - 0
     - 0.486
     - 0

THD at 15 mV holds with VIN's DC level at VCM. A DC difference between them acts as an input offset of OTA A and adds second harmonic. In probe decks of the filter alone at ss_cold_fast_passives and 1 kHz on nominal models, the schematic of the present filter at codes 30 and 3 reads 0.17 % with VIN's DC level at VCM, 0.43 % with it 3 mV below and 0.69 % with it 6 mV below (0.12 % and 0.37 % at 3 mV and 6 mV above), about 0.09 % a millivolt, where the former filter read 0.86 %, 1.25 % and 1.64 %. Three mismatch samples of the present schematic (seeds 17, 22 and 34, each with its own code search) read 0.47 % to 0.61 % at VCM and 0.63 % to 0.76 % with VIN 2 mV below, so a few millivolts between VIN and VCM take the worst samples at -40 °C towards 1 % and past it.

The stretch rows at 75 mV are missed by the plain input pair at every corner, and they need a linearised input stage, which is not built.

Model
-----

``bpf_model`` is a command bench. It runs the code search at the 1 kHz and 8 kHz settings, removes the load, reads the tail current of the six loop units at the operating point of the kept codes, and sweeps one input finger (13.85/1) at the source-bulk, gate and drain voltages of the unit to find n at a quarter of the tail. The capacitance of C1 and C2 comes from the ``cap_mim_m3_1`` instances in the netlist, valued by ngspice at the corner. The present units give 20.00 pF nominal, 22.44 pF high and 17.69 pF low (``signoff sim signoff/bpf.toml bpf_model --schematic -j 3`` at the commit that changed the units to 30 x 30 um), and the former units of the adoption run gave 20.12 pF, 22.52 pF and 17.84 pF. f0 follows from (2) and (9) as sqrt(GmB GmC / (C1 C2)) / (2 pi), with the tails of the two B units and the four C units, and is compared with the unloaded f0 of the search. The simulated tail is used rather than IREF x code / 32, so the DAC's gain error is not counted against the model. The table is from the same run as the distortion table (commit f7eaa2f, with the sweep still in the filter's deck).

The swept finger and the tails are found by their nets in the netlist that the bench is given, since the device names of an extraction are not known in advance. An input finger of xb1 is an NMOS with its gate on BP and its drain or source on the TAIL of xb1, and a tail is an NMOS between a unit's TAIL and VSS. In the schematic netlist the units are ``ota`` instances, so these nets are ``xb1.tail`` and so on. Magic's extraction is flat, with the inner nets of a unit named ``xb1_tail`` and ``xb1_da`` and its devices named ``X0``, ``X1`` and so on, and drain and source may come in either order. An RC extraction splits each net into pieces named ``xb1_tail__*``, which count as their net, and the voltages of the swept finger are read on its own terminals. The currents of a tail drawn in parts are added. A finger shorted on the tail and a MIM unit with both plates on VSS are dummies and are skipped. The bench stops with a message when it finds no finger, fingers on two drain nets, fingers of another size or number than ``cells/sizes.toml`` gives (``m`` and ``mult`` count as fingers), or a loop unit without a tail. ``tests/test_bpf_model.py`` checks the finder on a flat netlist written by hand in the form of Magic's extraction and on the schematic, and runs the bench at tt on the schematic and on a flat copy of it with renumbered devices. The flat copy has no junction areas. In a run of both at tt, at commit 264dd60 (the former capacitor units) with the finder in place, they agreed within 0.01 % in n (1.3563), the tail current (4.631 nA) and the predicted f0 at 1 kHz (1044.3 Hz). In the extracted filter the inner nets of the twin units have no names, because LVS cannot tell xb1 from xb2 or xc1 from xc2. An unnamed tail is then told by its gate (VBN) and by the input that only its pair of units takes (BP for the B units, LP for the C units), and the two twins take the names xb1 and xb2 (or xc1 and xc2) in the order of their nets, which no figure can tell apart. No extraction is committed as a test case, because extraction output is kept out of the repository. The tests rename the tails of the hand-written flat case to unnamed nets instead, and a twin without its input fails.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 10 10

   * - corner
     - f0 error 1k (%)
     - f0 error 8k (%)
     - n 1k
     - n 8k
   * - tt
     - 5.59
     - 5.51
     - 1.356
     - 1.385
   * - ss_cold
     - 7.60
     - 7.66
     - 1.377
     - 1.411
   * - ff_hot
     - 4.58
     - 5.67
     - 1.343
     - 1.369
   * - ss_cold_fast_passives
     - 7.60
     - 7.14
     - 1.374
     - 1.405
   * - ff_hot_slow_passives
     - 4.21
     - 5.10
     - 1.345
     - 1.373
   * - tt_cold
     - 6.69
     - 6.53
     - 1.373
     - 1.405
   * - tt_hot
     - 4.15
     - 4.91
     - 1.346
     - 1.373
   * - ss_hot
     - 4.29
     - 5.24
     - 1.348
     - 1.376
   * - ff_cold
     - 6.69
     - 7.29
     - 1.370
     - 1.403

The model reads high at every corner, by the same mirror loss that ``wi_model`` shows for Gm and by the wiring that it leaves out of C1 and C2, and most at ss_cold (7.60 % and 7.66 %). The rows allow ±20 %. At tt the bench predicts 1050.6 Hz against 995.0 Hz, with GmB of 132.0 nS and GmC of 264.0 nS. ``tests/test_bpf_model.py`` compares the prediction with a hand value from (2) within 5 %. The input finger is swept in a deck of its own at the unit's source-bulk, gate and drain voltages, which ngspice printed with ten digits, because in the filter's deck every point of the sweep solved both filters again with gmin stepping. The split took a run at tt from about 183 s to about 50 s and moved f0_error_1k_pct at tt from 5.58778 % to 5.58776 %.

The planted fault ``square_law_f0`` swaps (2) for the square law (4) with K' from the kit's mobility and oxide thickness. One side of the adopted pair (4 x 13.85/1, in the kit's bin for L from 1 um to 2 um) has K' = 6.018 mA/V², against 2.489 mA/V² for the 4 x 10/2 side of the former hand sizes. At the 4.63 nA tail of tt and code 40, one side then gives 7.47 uS against 66.0 nS, and the predicted f0 of 118 kHz puts f0_error_1k_pct near +11600 % by hand, so row f0_model_1k fails. With the former hand sizes, f0_error_1k_pct read +6312 % to +8651 % over the corners (``signoff run --only spec,faults`` on a copy of the configuration cut down to the model rows, with the bench as committed at c162902), and the whole run at that commit caught the fault as well.

Headroom
--------

OTA D carries (16 + q)/16 unit tails on the units' VCN and VCP, up to 1.94 at the top of the Q window and 1.44 at the largest stored Q code (7, ss_cold at 20 kHz), so its input pair keeps less VDS than a unit. At the 8 kHz setting and the kept codes of ``bpf_thd`` in the run of the results table (commit f7eaa2f), the pair of OTA D keeps 121 mV at ss_cold and 120 mV at ff_cold, against 125 mV and 124 mV for a unit. That is 6.0 VT, above 4 VT (80 mV at -40 °C). The PMOS mirror of OTA D keeps 128 mV at ss_cold. The benches do not print the B mirror's VSD at PB. The refinement holds OTA D's input-pair VDS at 4 VT or more at its largest tail of the 20 kHz setting (Refinement, section Margins), and section Tuning range gives the 20 kHz figures. With the former hand sizes (``bpf_ac`` at commit efa9e51) the pair of OTA D kept only 78 mV at ss_cold and 76 mV at ff_cold at 8 kHz, under 4 VT.

The figures are printed by ``bpf_thd`` at the 1 kHz and 8 kHz settings and by ``bpf_tune`` at 300 Hz and 20 kHz, at the operating point of the kept codes with the load in place. Each bench prints the input-pair VDS, the PMOS mirror VSD and the NMOS mirror VDS of OTA D and of OTA A, which stands for a unit, as ``vds_pair_d_8k``, ``vsd_pmirror_unit_1k``, ``vds_nmirror_d_1k`` and so on. They probe nets inside the units, so they are kept out of the benches that the faults run (section Testbenches). ``bpf_thd`` takes them before its transients, and at commit 264dd60 (the former capacitor units of 50 x 50 um) with the prints moved there it gave the figures of ``bpf_ac`` at all nine corners within 2 nV (``signoff sim signoff/bpf.toml bpf_thd --schematic -j 3`` against ``signoff sim signoff/bpf.toml bpf_ac --schematic --samples 0 -j 3`` before the move), and its distortion figures equalled those of ``bpf_thd`` before the move in all five printed digits. The unit's figures were of xb1 in that run. OTA A has the same operating point, and it replaced xb1 because LVS cannot tell the twins xb1 and xb2 (or xc1 and xc2) apart, so the extraction leaves their inner nets unnamed, while the nets of OTA A and OTA D keep their names. The table gives the input-pair VDS and OTA D's PMOS mirror VSD from ``bpf_thd`` in the run of the results table (commit f7eaa2f).

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 14

   * - corner
     - D, 1k (mV)
     - unit, 1k (mV)
     - D, 8k (mV)
     - unit, 8k (mV)
     - PMOS mirror D, 8k (mV)
   * - tt
     - 305
     - 308
     - 241
     - 247
     - 188
   * - ss_cold
     - 174
     - 177
     - 121
     - 125
     - 128
   * - ff_hot
     - 268
     - 271
     - 207
     - 212
     - 216
   * - ss_cold_fast_passives
     - 328
     - 333
     - 274
     - 279
     - 123
   * - ff_hot_slow_passives
     - 262
     - 265
     - 200
     - 205
     - 225
   * - tt_cold
     - 250
     - 253
     - 196
     - 200
     - 139
   * - tt_hot
     - 341
     - 344
     - 279
     - 285
     - 226
   * - ss_hot
     - 268
     - 271
     - 206
     - 211
     - 232
   * - ff_cold
     - 173
     - 177
     - 120
     - 124
     - 149

Planted faults
--------------

``tests/faults/c2_open.patch`` removes C2 from the schematic generator and every C2 unit from the capacitor array's generator, so LVS still matches and the extracted filter has no C2. The ``[[fault]]`` entry ``c2_open`` rebuilds the sheets, netlists and layouts and runs row f0_1k on the extraction. LP then keeps only the capacitance of the OTAs, of its wiring and of the 0.2 pF bench load, about 0.5 pF. By hand f0 scales as 1/sqrt(C1 C2), so code 16, the bottom of the window, gives about 1 kHz x 16/40 x sqrt(40 pF / 0.5 pF) = 3.6 kHz. The search cannot reach below code 16, so it cannot hide the fault by lowering the current. The entry ``c2_open_trim`` runs the same patch on row trim_1k with the stored codes, and ``dac6_halved_msb`` and ``dac6_halved_msb_extracted`` are described in sections Stored codes and DAC layout. ``square_law_f0`` changes only ``bpf_model`` (section Model). The clean-clone run of the results table (``signoff run signoff/bpf.toml -j 6`` at commit f7eaa2f, SIGNOFF PASS) caught all five filter faults on the extracted filter in 1670 s on six cores: ``c2_open`` read 2102 Hz to 3291 Hz on f0_1k, ``c2_open_trim`` 5450 Hz to 7108 Hz on trim_1k, ``dac6_halved_msb`` 541 Hz to 1008 Hz on trim_1k with 16 of its 18 readings outside the row (ss_cold_fast_passives stores code 30, which leaves the MSB off), ``dac6_halved_msb_extracted`` 0.595 to 0.626 on dac_gain_1k, and ``square_law_f0`` +9952 % to +13505 % on f0_model_1k.

Continuous integration
----------------------

``bash .ci/run`` on a clean clone, with an empty HOME and two cores, ran the tests and both sign-off configurations in 7 min 43 s at commit 2dbe9ea (fixed codes) and in 11 min 29 s at commit 2be53d9, with the code search in 49 runs of ``bpf_ac`` (nine corners and 40 samples) and the opened-C2 fault, in 26 min 24 s at commit 4acccaa with the supply, distortion, model and tuning benches and the square-law fault, and in 29 min 31 s at commit bba3632 with ``bpf_trim`` on the stored codes and the two trim faults. Each ended SIGNOFF PASS for ``ota`` and SIGNOFF OPEN for ``bpf``, against the budget of 60 minutes.

At commit b9fb21b the clean clone took 33 min 45 s, of which 6 min 54 s were the tests, most of it spent in ngspice start-ups of about 5 s that loaded the kit's models for decks of ideal stand-ins. The tests now run under pytest-xdist with one worker for each CPU that the process may use, each test file on one worker so that its module fixtures run once, and a deck whose circuit names no kit device runs without the kit's model library. At commit e8b7f34 the clean clone took 31 min 10 s on two cores, of which 2 min 8 s were the 629 tests, with SIGNOFF PASS for ``ota`` and SIGNOFF OPEN for ``bpf``. The same two cores carried other test runs during part of its sign-off, so the sign-off part of that time is longer than on an idle machine. At commit ca5f557, with ``voutrim refine`` and its 72 tests, the clean clone took 38 min 48 s on two cores, of which 3 min 28 s were the 702 tests, with SIGNOFF PASS for ``ota`` and SIGNOFF OPEN for ``bpf``. The other six cores of the machine were running the refinement's start study and a sign-off of a copy at the time.

At commit 8cf1d58, with the layouts of ``dac6``, ``dacq4`` and ``dampbias`` and the DAC rows judged on their RC extraction, the clean clone took 35 min 21 s on two cores, with SIGNOFF PASS for ``ota`` and SIGNOFF OPEN for ``bpf``. On the extracted filter, ``signoff run signoff/bpf.toml -j 5`` at commit 7c88411 took 28 min 3 s on five cores of a shared machine (spec 818 s, faults 899 s). On the schematic, the clean clone of commit 8cf1d58 spent 1262 s in the spec check and 571 s in the faults on two cores. The band-of-interest sweeps of section Code search were taken for this, with 213 AC points an analysis in place of 501 for the 1 kHz and 8 kHz settings.

At commit 9f65fd7, with the hand-over views (the LEF, its rebuilt check and the Verilog-A model bench ``bpf_va`` with its eight rows), the clean clone took 50 min 37 s on two cores (``taskset -c 0,1``), of which 4 min 12 s were the 950 tests, 1800 s the filter's spec check and 871 s its faults, with SIGNOFF PASS for ``ota`` and ``bpf``. The other six cores carried a whole sign-off run and test runs at the time, so this is an upper figure.

At commit aa99463, with the stored codes searched on the extraction and the refinement's repairs, the clean clone took 46 min 58 s on two cores, of which 3 min 39 s were the 1038 tests, 1744 s the filter's spec check and 735 s its faults, with SIGNOFF PASS for ``ota`` and ``bpf``. The other six cores carried the whole run on the own extraction with wire resistance (section Wire resistance) at the time.

Open rows
---------

Every binding row of the filter is met on the extracted filter, and so are the mismatch distortion rows thd_1k_mc and thd_8k_mc of the configuration. Of the stretch rows, the tuning rows are met, the 75 mV THD rows and the area row are missed, and ``signoff/pending`` names them with their figures. The whole sign-off on a netlist with wire resistance is not run in CI, and ``signoff/pending`` names that as well (section Wire resistance).
