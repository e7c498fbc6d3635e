# Spread study cases

`good.dat` holds the first three points of `runs/run1/sweep.dat` of `voutrim study spread`, cut to the columns of devices `n01` and `p01`. `summary.csv` holds the tt rows of `input` and `load_pmirror` from `build/char/summary.csv`. `stats.csv` is a synthetic table of four devices at two VGS points whose mean and sample standard deviation are worked by hand in the test. `hand.sizes.toml` is `cells/sizes.toml` of commit 158d91a, which holds the 10/2 input and 4/18 load of these rows, and the study reads it in place of the live size table. The other files are broken on purpose.

| file | fault |
|---|---|
| `not_a_number.dat` | a drain current of `1.3693447409e-1l` |
| `short_row.dat` | a point with four columns in place of five |
| `unparsed_line.dat` | a line of text among the points |
| `zero_current.dat` | a pfet drain current of zero |
| `not_a_number.csv` | an n of `1.43505x` |
| `no_load.csv` | no row for the pfet load |
| `wrong_size.csv` | a load row of 4/8 in place of 4/18 |
