# Sizing cases

`make_cases.py` writes every file here except `operating.csv`, which holds the operating points of the landed cell from `voutrim characterise` at the nine corners of `signoff/ota.limits.toml`. `tests/test_size.py` holds the sizing's own figures for the landed cell against its schematic simulation with it.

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
