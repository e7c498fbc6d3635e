# Listed misses

A listed miss is a planted fault or a test case that the checks do not catch. It stays in the repository with its figures, and the design is not weakened to catch it.

## Shorted PMOS output cascode

`tests/faults/ota_pcascode_short.patch` joins the source (PC) and drain (OUT) of XMPCAS in the `ota` schematic with a 0 V source. The PMOS mirror XMPMIRA then drives OUT without its cascode, and its own gm/gds (4/18 at VSD near 0.8 V, 70.8 dB by hand at tt) keeps the open-loop gain above the 60 dB rows and even the 70 dB stretch rows at every corner.

| corner | gain_1k (dB) | gain_8k (dB) |
|---|---|---|
| tt | 70.81 | 72.52 |
| ss_cold | 70.75 | 71.71 |
| ff_hot | 70.23 | 71.74 |
| ss_cold_fast_passives | 71.14 | 72.36 |
| ff_hot_slow_passives | 70.23 | 71.74 |
| tt_cold | 71.06 | 72.66 |
| tt_hot | 70.52 | 72.13 |
| ss_hot | 70.20 | 71.62 |
| ff_cold | 70.86 | 72.44 |

The figures come from a patched copy of commit d49e6ef, all nine corners in one call:

    git archive d49e6ef | tar -x -C COPY
    cd COPY
    patch -p1 < tests/faults/ota_pcascode_short.patch
    make netlist
    signoff sim signoff/ota.toml ota_ac --schematic -j 4 --out build/sim/pcas

The Makefile puts the copy's own package ahead of the editable install, so the patched schematic is the one exported.
