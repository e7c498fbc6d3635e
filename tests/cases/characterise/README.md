# Operating-point cases

`input_tt.dat` and `operating.csv` were written by `voutrim characterise` (src/voutrim/characterise.py) on commit 9268c68 with the operating table added:

    voutrim characterise --corner tt --device input --vgs 0.15 0.4 0.005 --output build/char-case

`input_tt.dat` is that run's `runs/tt/sweep.dat`, which reaches the input current of every setting at tt. `hand.sizes.toml` is `cells/sizes.toml` of commit 158d91a, with the 10/2 input finger of these runs, and the tests read it in place of the live size table. The other files are broken on purpose.

| file | fault |
|---|---|
| `no_gm_id.csv` | `operating.csv` without its `gm_id` column |
| `unparsed_n.csv` | an n of `1.45051x` on line 3 |
| `no_fingers.sizes.toml` | `[ota]` input without `fingers` |
