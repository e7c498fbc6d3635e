# OTA figures at schematic level

The `ota` cell is simulated on its exported schematic netlist, fed through the `bias` cell from a bench current source on IDAC at the unit tails of 4.51 nA (1 kHz setting) and 36.1 nA (8 kHz setting), with OUT held at VCM = 0.70 V. Every gain row (60 dB) and both offset rows (3 sigma within ±10 mV) are met.

## Open-loop gain

The gain is read at 0.1 Hz, where the curve is flat within 0.001 dB down to 1 mHz, against the differential input.

| corner | gain_1k (dB) | gain_8k (dB) |
|---|---|---|
| tt | 83.22 | 86.00 |
| ss_cold | 82.18 | 80.42 |
| ff_hot | 82.33 | 86.67 |
| ss_cold_fast_passives | 82.56 | 81.18 |
| ff_hot_slow_passives | 82.33 | 86.67 |
| tt_cold | 83.34 | 83.25 |
| tt_hot | 82.53 | 86.79 |
| ss_hot | 82.45 | 86.24 |
| ff_cold | 83.72 | 84.19 |

ff_hot and ff_hot_slow_passives differ only in the passives, which the OTA does not contain, so their figures are equal.

## Operating point

Drain-source voltages in mV from the operating point of `ota_ac` (source-drain for the PMOS devices). The pair is XMINA1 to XMINA4, the mirrors are the output mirrors XMPMIRA and XMNMIRO, and the cascodes are XMPCAS and XMNCAS.

1 kHz tail:

| corner | pair | tail | PMOS mirror | NMOS mirror | PMOS cascode | NMOS cascode |
|---|---|---|---|---|---|---|
| tt | 241 | 355 | 152 | 447 | 649 | 252 |
| ss_cold | 122 | 251 | 110 | 530 | 616 | 169 |
| ff_hot | 202 | 444 | 160 | 373 | 566 | 326 |
| ss_cold_fast_passives | 271 | 253 | 111 | 530 | 765 | 169 |
| ff_hot_slow_passives | 202 | 444 | 160 | 373 | 566 | 326 |
| tt_cold | 195 | 264 | 126 | 514 | 675 | 185 |
| tt_hot | 278 | 433 | 163 | 389 | 638 | 310 |
| ss_hot | 205 | 419 | 165 | 406 | 561 | 293 |
| ff_cold | 119 | 276 | 138 | 498 | 588 | 201 |

8 kHz tail:

| corner | pair | tail | PMOS mirror | NMOS mirror | PMOS cascode | NMOS cascode |
|---|---|---|---|---|---|---|
| tt | 180 | 294 | 186 | 535 | 615 | 164 |
| ss_cold | 73 | 203 | 129 | 602 | 597 | 97 |
| ff_hot | 135 | 373 | 208 | 477 | 517 | 222 |
| ss_cold_fast_passives | 221 | 204 | 131 | 603 | 745 | 96 |
| ff_hot_slow_passives | 135 | 373 | 208 | 477 | 517 | 222 |
| tt_cold | 145 | 216 | 142 | 587 | 659 | 113 |
| tt_hot | 211 | 361 | 213 | 494 | 588 | 206 |
| ss_hot | 138 | 348 | 216 | 510 | 509 | 189 |
| ff_cold | 70 | 228 | 151 | 570 | 574 | 129 |

Against 4 VT (80 mV at -40 °C, 103 mV at 27 °C, 123 mV at 85 °C), every device keeps its margin except the input pair at the 8 kHz tail at ss_cold (73 mV) and ff_cold (70 mV), both at 1.425 V. The gain there is still 80.4 dB and 84.2 dB. Lowering VCM does not help, because the NMOS cascode is the next tightest device at those corners (97 mV and 129 mV). At VCM = 0.65 V the pair rose to 113 mV and 110 mV, but the NMOS cascode fell to about 50 mV at ss_cold and gain_8k dropped to 69.4 dB there. The bias leaves the NMOS output mirror 0.5 V to 0.6 V at the cold corners, far more than it needs, and a lower VCN would give that headroom to the cascode.

## Offset

Unity-gain follower at VCM, 40 mismatch samples at tt (seeds 1 to 40, all 40 values distinct). Each sample is measured at both tails, so the two figures come from the same devices.

| row | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |
|---|---|---|---|---|
| offset_1k | -0.66 | 1.40 | -4.87 | 3.54 |
| offset_8k | -0.48 | 1.36 | -4.56 | 3.61 |

Without mismatch the offset is -0.77 mV at the 1 kHz tail, so the mean is mostly systematic.

## Shorted output cascodes

A patched copy with `tests/faults/ota_ncascode_short.schematic.patch` (XMNCAS shorted, NC joined to OUT) misses both gain rows at every corner. The copy with `tests/faults/ota_pcascode_short.patch` meets them, and it is a listed miss in `tests/misses.md`.

| corner | NMOS short gain_1k (dB) | NMOS short gain_8k (dB) | PMOS short gain_1k (dB) | PMOS short gain_8k (dB) |
|---|---|---|---|---|
| tt | 49.69 | 50.88 | 66.87 | 70.83 |
| ss_cold | 49.73 | 50.46 | 66.97 | 69.94 |
| ff_hot | 49.47 | 50.65 | 66.38 | 70.10 |
| ss_cold_fast_passives | 49.83 | 50.95 | 67.26 | 70.73 |
| ff_hot_slow_passives | 49.47 | 50.65 | 66.38 | 70.10 |
| tt_cold | 49.76 | 50.84 | 67.33 | 71.06 |
| tt_hot | 49.59 | 50.87 | 66.46 | 70.41 |
| ss_hot | 49.65 | 50.86 | 66.14 | 69.84 |
| ff_cold | 49.62 | 50.28 | 67.29 | 70.71 |

## Commands

From the project root, after `make netlist`, at each corner NAME:

    signoff sim signoff/ota.toml ota_ac --schematic --corner NAME -j 1 --out build/sim/ota_ac_NAME
    signoff sim signoff/ota.toml ota_offset --schematic --samples 40 -j 3 --out build/sim/ota_offset
    signoff sim signoff/ota.toml ota_ac --schematic --corner ss_cold --at vcm=0.65 -j 1 --out build/sim/ota_ac_vcm_ss_cold

The NMOS short figures come from a copy of commit 5c3e322 with its patch applied, and the PMOS short figures from the commands listed with that miss in `tests/misses.md`:

    mkdir ../ncas && git archive 5c3e322 | tar -x -C ../ncas
    cd ../ncas
    patch -p1 < tests/faults/ota_ncascode_short.schematic.patch
    PYTHONPATH=$PWD/src make netlist
    PYTHONPATH=$PWD/src signoff sim signoff/ota.toml ota_ac --schematic --corner NAME -j 1 --out build/sim/ac_NAME

PYTHONPATH puts the copy's package ahead of the editable install, which would otherwise export the unpatched schematics of the working tree.
