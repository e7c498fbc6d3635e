# Listed misses

A listed miss is a planted fault or a test case that the checks do not catch. It stays in the repository with its figures, and the design is not weakened to catch it.

## Shorted PMOS output cascode

`tests/faults/ota_pcascode_short.patch` joins the source (PC) and drain (OUT) of XMPCAS in the `ota` schematic with a 0 V source. The PMOS mirror XMPMIRA then drives OUT without its cascode, and its own gm/gds keeps the open-loop gain above the 60 dB rows at every corner. With the adopted unit (PMOS mirror 2.95/5.5) the gain falls under the 70 dB stretch rows, which gate nothing.

| corner | gain_1k (dB) | gain_8k (dB) |
|---|---|---|
| tt | 67.98 | 68.86 |
| ss_cold | 68.05 | 68.89 |
| ff_hot | 67.12 | 67.84 |
| ss_cold_fast_passives | 68.57 | 69.55 |
| ff_hot_slow_passives | 67.12 | 67.84 |
| tt_cold | 68.49 | 69.51 |
| tt_hot | 67.43 | 68.22 |
| ss_hot | 66.94 | 67.66 |
| ff_cold | 68.32 | 69.28 |

The figures come from a patched copy of commit 6e4596f, all nine corners in one call:

    git archive 6e4596f | tar -x -C COPY
    cd COPY
    patch -p1 < tests/faults/ota_pcascode_short.patch
    make netlist
    signoff sim signoff/ota.toml ota_ac --schematic -j 2 --out build/sim/pcas

The Makefile puts the copy's own package ahead of the editable install, so the patched schematic is the one exported. With the former hand sizes (PMOS mirror 4/18) the same run at commit d49e6ef read 70.2 dB to 71.1 dB at 1 kHz. The unit with the B mirror's cascode and the 3.025/6 NMOS mirror was not run with this patch, and the table is of the unit of commit 6e4596f.
