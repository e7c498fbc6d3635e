# Listed misses

A listed miss is a planted fault or a test case that the checks do not catch. It stays in the repository with its figures, and the design is not weakened to catch it.

## Shorted PMOS output cascode

`tests/faults/ota_pcascode_short.patch` joins the source (PC) and drain (OUT) of XMPCAS in the `ota` schematic with a 0 V source. The PMOS mirror XMPMIRA then drives OUT without its cascode, and its own gm/gds (4/18 at VSD near 0.8 V, about 68 dB by hand at tt) keeps the open-loop gain above the 60 dB rows at every corner. The 70 dB stretch rows fall short at 1 kHz, but stretch rows gate nothing.

| corner | gain_1k (dB) | gain_8k (dB) |
|---|---|---|
| tt | 69.05 | 72.21 |
| ss_cold | 69.29 | 71.48 |
| ff_hot | 68.35 | 71.42 |
| ss_cold_fast_passives | 69.63 | 72.12 |
| ff_hot_slow_passives | 68.35 | 71.42 |
| tt_cold | 69.57 | 72.41 |
| tt_hot | 68.58 | 71.79 |
| ss_hot | 68.31 | 71.29 |
| ff_cold | 69.40 | 72.19 |

The figures come from a patched copy of commit fd2da6a, all nine corners in one call:

    git archive fd2da6a | tar -x -C COPY
    cd COPY
    patch -p1 < tests/faults/ota_pcascode_short.patch
    make netlist
    signoff sim signoff/ota.toml ota_ac --schematic -j 4 --out build/sim/pcas

The Makefile puts the copy's own package ahead of the editable install, so the patched schematic is the one exported.
