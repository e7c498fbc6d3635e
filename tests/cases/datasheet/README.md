# Datasheet cases

Every file here is written for the tests of `voutrim datasheet`, and none comes from a run. `good/` holds the files of a whole sign-off run of `bpf` in a form that signoff writes, cut to five rows at tt, ss_cold and ff_hot. The tests copy `table.md` and `values.csv` into the run folder's `spec/`, `report.json` into its top and `bpf_va/` into `spec/bpf_va/`, because the project ignores every folder named `spec`. The figures are near those of the extracted filter but made up, and the report's `lef` item is an open item only for the test. `codes.csv` holds stored codes of two corners in the form of `voutrim trim`, with one flag set at ss_cold and 20 kHz.

`make_bode.py` writes the three `bode.csv` files of `good/bpf_va/` from a second-order band-pass at the f0 and Q of each corner and setting, and the four broken `.bode.csv` files from that of tt. The model columns take f0 one percent higher and Q two percent lower. The files of `broken/` are broken on purpose, and each replaces the file of the same kind in the good run.

| file | fault |
|---|---|
| `no_header.table.md` | the header and separator lines are missing |
| `no_status.table.md` | the Status column is missing |
| `unparsed_row.table.md` | a row with seven cells |
| `not_a_number.table.md` | a worst value of `985.4l` |
| `other_run.table.md` | a greatest value of `1003.2` for the stored-code row, which its values do not reach |
| `not_a_number.values.csv` | a supply current of `0.13g1` |
| `short_line.values.csv` | a line without its netlist field |
| `semicolons.values.csv` | fields separated by semicolons |
| `no_figures.report.json` | no `figures` section |
| `no_area.report.json` | no figure `bpf.area_um2` |
| `cut_short.report.json` | the first half of the report |
| `other_setting.bode.csv` | the 8 kHz sweep labelled `2k` |
| `not_a_number.bode.csv` | a model phase of `-nan` |
| `no_8k.bode.csv` | no 8 kHz sweep |
| `no_model.bode.csv` | a header without the model columns |
