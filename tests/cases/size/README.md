# Sizing cases

`make_cases.py` writes every file here except `operating.csv`, `hand.sizes.toml` and `hand_four_c.sizes.toml`. `hand.sizes.toml` is `cells/sizes.toml` of commit 158d91a, the size table every case here was written for, with one count for C1 and C2, which the sizing now refuses. `hand_four_c.sizes.toml` is the same table with C2 of twice the units of C1, and both `make_cases.py` and the tests read it in place of the live table. `operating.csv` holds the operating points of that hand-sized cell from `voutrim characterise` at the nine corners of `signoff/ota.limits.toml`. `tests/test_size.py` holds the sizing's own figures for the hand-sized cell against its schematic simulation with it.

`points.csv` stands in for a characterisation at the corners of `three.limits.toml` (tt, ss_cold and ff_hot). Each device follows the weak-inversion law VGS = V0 + n VT ln(ID / (W/L) / 1 nA) with a constant n, so every figure of `voutrim size` can be worked by hand.

| device | n | V0 at tt, ss_cold, ff_hot (V) |
|---|---|---|
| input, nfet 10/2 | 1.5 | 0.33, 0.45, 0.21 |
| load_pmirror, pfet 4/18 | 2.0 | 0.75, 0.93, 0.55 |
| nmirror, nfet 3/12 | 1.6 | 0.31, 0.43, 0.20 |

| target table | content |
|---|---|
| `good.toml` | the filter's settings over `three.limits.toml`, VCM 0.70 V |
| `no_vcm.toml` | no vcm |
| `bare_vcm.toml` | vcm without a unit |
| `vcm_in_ma.toml` | vcm in mA |
| `unreachable.toml` | IREF of 1.5 nA at the 1 kHz setting, so every corner needs a code above 63 |
| `nokit.toml` | corners from `nokit.limits.toml`, whose kit is not installed |
| `headroom_inside.toml`, `headroom_past.toml` | VCM 2 mV below and above the value at which the input pair keeps exactly 4 VT at ss_cold and the 8 kHz setting |
| `reversed.toml` | `good.toml` with its settings in descending f0 over the corners of `three_reversed.limits.toml` (ff_hot, ss_cold, tt) |
| `garbled.toml` | `good.toml` with the inline table of vcm left open |
| `code_15_6.toml`, `code_16_4.toml` | IREF of the 1 kHz setting at which ss_cold unloaded needs f0 code 15.6 and 16.4 |
| `code_62_6.toml`, `code_63_4.toml` | IREF of the 1 kHz setting at which ff_hot with the stated load needs f0 code 62.6 and 63.4 |
| `vdd_min_past.toml`, `vdd_min_inside.toml` | vdd_min 0.5 mV above and below the 1.425 V of ss_cold and ff_hot |
| `vdd_max_past.toml`, `vdd_max_inside.toml` | vdd_max 0.5 mV below and above the 1.5 V of tt |
| `inversion_limit.toml`, `inversion_limit_reversed.toml` | the 20 kHz setting replaced by 77.8 kHz (IREF 281 nA), at which a 4 x 2/2 finger reaches IC 0.101 at ss_cold and stays under 0.1 at tt and ff_hot, in both orders |
| `pair_short.toml`, `pair_short_reversed.toml` | VCM 0.85 V, where the input pair at ss_cold is short of 4 VT at every binding setting, in both orders |
| `tail_short.toml`, `tail_short_reversed.toml` | VCM 0.50 V, where the tail is short of 4 VT at ss_cold and at tt 8 kHz, in both orders |

The f0 codes of the window cases are set with f0 = Gm / (2 pi C) worked by hand, not by the command.

| characterisation | content |
|---|---|
| `cold_off.csv` | `points.csv` with the temperature of the ss_cold rows given as -39.9 °C |
| `garbled.csv` | `points.csv` with its last row cut after nine columns |
| `falling.csv` | `points.csv` with the gm/ID of the load and the NMOS mirror falling as 2 / (1 + sqrt(1 + 4 IC)) for a specific current of 50 nA per square, so the 1 kHz setting gives the mirrors their largest share of the offset |
