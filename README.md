# voutrim

voutrim sizes micropower tunable OTA-C blocks on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8 and cap_mim_m3_1) at a 1.5 V supply. It starts from the weak-inversion equations of the reference paper (A Micropower Continuous-Time CMOS OTA Filter Operating in Subthreshold Region), refines the sizes with batch ngspice and returns a bias trim code for each corner. The proving block is a second-order OTA-C band-pass filter built from one unit OTA cell.

The cells are drawn in xschem, laid out by Python that writes Magic Tcl, and judged by the sign-off command `signoff`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Status

| part | state |
|---|---|
| `ota` and `bias` cells | schematic, generated layout, DRC, LVS and extraction clean, gain and offset rows met after extraction at nine corners; `signoff run signoff/ota.toml` ends SIGNOFF PASS (see `doc/ota.rst`) |
| device characterisation | `voutrim characterise`: n, I_do and gm/ID of every `ota` device size at nine corners (see `doc/characterisation.rst`) |
| weak-inversion model and `wi_model` bench | equations (2), (9), (10) and (11) of the reference paper within 7 % of ngspice at nine corners (see `doc/model.rst`) |
| spread and tanh studies | `voutrim study spread` and `voutrim study tanh`: Fig. 7 and Fig. 8 of the reference paper on the kit's devices and the `ota` cell (see `doc/studies.rst`) |
| `bpf` band-pass filter with `dac6`, `dacq4` and `dampbias` | schematic and generated layout of every cell and of the whole filter, DRC, LVS and extraction clean; f0 and Q code search in every filter bench at nine corners and in 40 samples; f0, Q, gain, stored-code, supply, THD (also in 40 mismatch samples at tt and ss_cold_fast_passives), model and DAC rows met on the extracted filter, tuning stretch rows met, 75 mV THD and area stretch rows missed; `signoff run signoff/bpf.toml` ends SIGNOFF PASS (see `doc/bpf.rst`) |
| `voutrim size` | sizes the `ota` cell from `specs/bpf.toml` and the characterisation at each device's operating current, with no simulation, and writes the sizes and sheets; compared with the hand sizes in `doc/size.rst` |
| `voutrim refine` | refines the `ota` cell's sizes with ngspice at every corner under Optuna's TPE sampler, counted in runs, and writes the kept sizes to `build/refine/`; its kept unit is the adopted design of `cells/sizes.toml`, and `voutrim study refine-start` compares the weak-inversion start with random starts (see `doc/refine.rst`) |
| stored trim codes | `voutrim trim` searches Magic's extraction of the filter and writes `trim/codes.csv` for nine corners and five settings, with the room of each code to its row; `bpf_trim` meets the trim rows with them on the extracted filter |
| hand-over views | `bpf.sym` symbol, `lef/bpf.lef` from Magic with every port at the top edge, the Verilog-A model `models/bpf.va` compiled by OpenVAF and fitted to the extracted filter, and `doc/datasheet.rst` generated from a named sign-off run; the model's f0, Q, gain and HD3 rows are met against the extracted filter at nine corners (see `doc/views.rst`) |
| LDO | not built |

Every open item is a row of `signoff/pending`.

## Tools

| tool | use |
|---|---|
| ngspice | every simulation, with the kit's `combined/sky130.lib.spice` |
| xschem | schematics and their SPICE export in batch mode |
| Magic | layout from the generated Tcl, GDS, extraction |
| netgen | LVS |
| KLayout | the kit's DRC deck and the project's own guard-ring check (through `$PYTHON_EXE`, a Python with the `klayout` module) |
| OpenVAF | compiles the filter's Verilog-A model into the OSDI file that ngspice loads |
| signoff | sign-off of every configuration in `signoff/` |

`PDK_ROOT` must hold sky130A. Python 3.11 or newer with pip is needed for the package and its tests. pip installs NumPy, SciPy, Matplotlib and Optuna with the package, and pytest with pytest-xdist for the tests, which run on every CPU that the process may use.

## Fresh machine

Build every netlist and layout and run `signoff run` on every configuration:

    make all

Pass the tests:

    make test

`bash .ci/run` runs the tests and the sign-off as CI does.

Characterise the OTA's devices at every corner (tables and gm/ID plots in `build/char/`):

    make characterise

Run the drain-current spread study and the tanh study of the `ota` cell (CSV tables and plots in `build/study/spread/` and `build/study/tanh/`). Both read `build/char/summary.csv`, so `make characterise` must have run first:

    make study

Size the `ota` cell from the filter's target table (sizes and sheets in `build/size/`, a report on the terminal). It reads `build/char/operating.csv`, so `make characterise` must have run first:

    python3 -m voutrim.cli size specs/bpf.toml

Refine the `ota` cell from the sizes of `voutrim size` with ngspice at every corner (kept sizes, trials and a plot in `build/refine/`; `JOBS=6` runs six ngspice at once, `BUDGET` counts ngspice runs). It starts from `build/char/operating.csv`, so `make characterise` must have run first:

    make refine

Compare the refinement from the weak-inversion start with random starts, three seeds each at 400 runs (tables and a plot in `build/study/refine_start/`; about 2,400 ngspice runs):

    make study-refine

Search the f0 and Q codes of every corner and f0 setting on nominal models and Magic's extraction of the filter (`signoff extract`), and store them in `trim/codes.csv` (`JOBS=4` runs four corners at once). The file names the netlists and the extraction it was made from, and the tests fail when a cell or the layout changes without new codes:

    make trim

Fit the Verilog-A model's Cm, code gain and Q step gain to Magic's extraction of the filter at every corner (`JOBS=5` runs five corners at once). It writes `models/bpf_fit.csv`, which is committed and which the model bench reads:

    make fit-model

Write `doc/datasheet.rst` and its Bode plot from a finished `signoff run signoff/bpf.toml` (`RUN=` names another run folder):

    make datasheet

Every make target above installs the package and its Python dependencies with pip first. The studies do not run in CI, but their tests do.

## Layout of the repository

| folder | contents |
|---|---|
| `src/voutrim/` | the package (netlist export, layout generator, characterisation, model, studies, band-pass reading and code search) |
| `cells/NAME/` | xschem schematic and symbol of each cell, written by `cells/schematic.py` (`make schematic`) from the device sizes in `cells/sizes.toml` |
| `layout/` | layout generator entry point, the guard-ring check and the layout plot |
| `benches/` | ngspice testbenches and their generators |
| `trim/` | the stored codes written by `voutrim trim` |
| `signoff/` | sign-off configurations, the specification's limits and `pending` |
| `tests/` | pytest, with `cases/`, `fixtures/` and the planted faults in `faults/` |
| `doc/` | reference manual and the design review table |

Built files go to `build/` and are never committed.
