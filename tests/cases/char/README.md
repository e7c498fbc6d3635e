# Characterisation cases

`tt.csv` and `summary.csv` were written by `voutrim characterise` (src/voutrim/characterise.py) at commit 696cd9c:

    voutrim characterise --corner tt --device input --vgs 0.15 0.3 0.005 --output build/char-case

`good.dat` holds the first four points of that run's `runs/tt/sweep.dat`. The other files are broken on purpose.

| file | fault |
|---|---|
| `unparsed_line.dat` | a line of text among the points |
| `short_row.dat` | a point with three columns in place of four |
| `not_a_number.dat` | a drain current of `5.0573111738e-1l` |
| `short_row.csv` | a sweep row with nine columns |
| `not_a_number.csv` | a drain current of `5.057311174e-11x` |
| `bad_header.csv` | a summary separated by semicolons |
| `no_temp.limits.toml` | corner `ss_cold` without `temp` |
| `not_toml.toml` | YAML in place of TOML |
| `no_tail.sizes.toml` | `[ota]` without `tail` |
