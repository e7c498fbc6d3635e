# Listed misses

A listed miss is a planted fault or a test case that the checks do not catch. It stays in the repository with its figures, and the design is not weakened to catch it.

## Shorted PMOS output cascode

`tests/faults/ota_pcascode_short.patch` joins the source (PC) and drain (OUT) of XMPCAS in the `ota` schematic with a 0 V source. The PMOS mirror XMPMIRA then drives OUT without its cascode at a VSD of 0.73 V to 0.88 V, and its own gm/gds of about 1,700 (2/18, 64.7 dB at tt) keeps the open-loop gain above the 60 dB rows at every corner. The 70 dB stretch rows fall short at 1 kHz at every corner and at 8 kHz at ss_cold and ss_hot, but stretch rows gate nothing.

| corner | gain_1k (dB) | gain_8k (dB) |
|---|---|---|
| tt | 66.871 | 70.827 |
| ss_cold | 66.969 | 69.941 |
| ff_hot | 66.379 | 70.104 |
| ss_cold_fast_passives | 67.262 | 70.730 |
| ff_hot_slow_passives | 66.379 | 70.104 |
| tt_cold | 67.330 | 71.061 |
| tt_hot | 66.457 | 70.410 |
| ss_hot | 66.137 | 69.838 |
| ff_cold | 67.287 | 70.709 |

The figures come from a patched copy of commit 290f5f1, at each corner NAME:

    mkdir ../pcas && git archive 290f5f1 | tar -x -C ../pcas
    cd ../pcas
    patch -p1 < tests/faults/ota_pcascode_short.patch
    PYTHONPATH=$PWD/src make netlist
    PYTHONPATH=$PWD/src signoff sim signoff/ota.toml ota_ac --schematic --corner NAME -j 1 --out build/sim/ac_NAME

PYTHONPATH puts the copy's package ahead of the editable install, which would otherwise export the unpatched schematics of the working tree.
