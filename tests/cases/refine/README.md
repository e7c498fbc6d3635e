# Refinement cases

Every target table here holds the filter's settings of `specs/bpf.toml` with VCM 0.70 V, and a `[refine]` table of its own. The stand-in tables use a grid of 0.5 um in W and L and fix every group but the input width, the load length and the NMOS mirror length, so the least area that meets every margin under the stand-in laws of `tests/test_refine.py` is input 5/2, load 1/6.5 and NMOS mirror 1/6.5 (191 um² with the landed tail and four input fingers).

`hand.sizes.toml` is `cells/sizes.toml` of commit 158d91a, with one count for C1 and C2, which the sizing now refuses. `hand_four_c.sizes.toml` is the same table with C2 of twice the units of C1. The stand-in refinements take it as their landed table, so the tail, the finger count and the devices that follow the refined groups are those the cases were written for.

| limits file | corners |
|---|---|
| `three.limits.toml` | tt, ss_cold and ff_hot of `signoff/bpf.limits.toml`, kit sky130 |
| `tt.limits.toml` | tt alone (27 °C, 1.5 V, nominal passives), kit sky130 |
| `nokit.limits.toml` | tt, with the kit given as nokit, which is not installed |

| target table | content |
|---|---|
| `standin.toml` | first corner tt, input W 1 to 8 um, load L and NMOS mirror L 2 to 12 um |
| `single.toml` | a box of one point, the stand-in optimum, so every candidate has the same area |
| `all_first.toml` | `standin.toml` with all three corners first |
| `no_refine.toml` | no `[refine]` table |
| `long_load.toml` | `standin.toml` with a load L up to 30 um, over the kit's longest pfet_01v8 bin of 20 um |
| `unknown_first.toml` | first corners tt_warm and tt, where tt_warm is no corner of `three.limits.toml` |
| `nokit.toml` | `standin.toml` over `nokit.limits.toml` |
| `tt.toml` | the real refinement over `tt.limits.toml` on the kit's grid of 0.05 um in W, in a box around the former hand sizes (input W 9 to 10 um, load L 16 to 18 um, NMOS mirror L 11 to 12 um), not around the adopted unit of `cells/sizes.toml` that it lands on |
