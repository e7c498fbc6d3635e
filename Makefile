PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CELLS = ota bias dampbias dac6 dacq4 bpf
LAYOUT_CELLS = ota bias dampbias dac6 dacq4 bpf
PLOT_CELLS = dac6 dacq4 dampbias bpf
LEF_CELLS = bpf
CONFIGS = signoff/ota.toml signoff/bpf.toml

# the tree's own package comes first, so a patched copy builds from its own sources
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all install schematic netlist extract trim refine study-refine layout lef guard-ring plots model fit-model signoff datasheet test characterise study clean

all: signoff

install:
	$(PYTHON) -m pip install -q -e '.[test]'

# the sheets are committed, so this is only needed after an edit of the generator or the sizes
schematic:
	$(PYTHON) cells/schematic.py

netlist:
	$(PYTHON) -m voutrim.netlist $(CELLS)

layout:
	$(PYTHON) layout/generate.py $(LAYOUT_CELLS)

lef: layout
	$(PYTHON) layout/lef.py $(LEF_CELLS)

# the filter flat with wire resistance on every net but VDD and VSS, for signoff's extracted key
extract: netlist layout
	$(PYTHON) layout/extract.py bpf

guard-ring:
	$(KLAYOUT_PYTHON) layout/check_guard_ring.py build/gds/ota.gds
	$(KLAYOUT_PYTHON) layout/check_guard_ring.py build/gds/dac6.gds --top dac6 --pair dac6_array
	$(KLAYOUT_PYTHON) layout/check_guard_ring.py build/gds/dacq4.gds --top dacq4 --pair dacq4_array

# reads the GDS of a previous make layout and does not run it
plots:
	@for cell in $(PLOT_CELLS); do $(KLAYOUT_PYTHON) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# the Verilog-A model of the filter, which ngspice loads as OSDI
model: build/osdi/bpf.osdi

build/osdi/bpf.osdi: models/bpf.va
	@command -v openvaf >/dev/null || { echo "make: openvaf is not on PATH, and it compiles models/bpf.va" >&2; exit 1; }
	mkdir -p build/osdi
	openvaf models/bpf.va -o $@

# fits the model to Magic's extraction of the filter into models/bpf_fit.csv, which is committed; never run in CI
fit-model: install netlist layout model
	signoff extract signoff/bpf.toml bpf
	$(PYTHON) -m voutrim.cli fit-model $(if $(JOBS),-j $(JOBS))

signoff: install netlist layout lef model extract guard-ring
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# reads a finished run of the filter (RUN=build/signoff/bpf unless given), so it is not part of CI
datasheet: install
	$(PYTHON) -m voutrim.cli datasheet $(RUN)

# one worker for each CPU this process may run on, and every module on one worker, so its module fixtures run once
# the stored codes were searched on the extraction, and their stale test hashes it, so it is made first
test: install netlist layout model
	signoff extract signoff/bpf.toml bpf
	$(PYTHON) -m pytest -q -n $$($(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))') --dist loadfile

characterise: install
	$(PYTHON) -m voutrim.cli characterise

# both studies read build/char/summary.csv, so characterise must have run first
study: install netlist
	$(PYTHON) -m voutrim.cli study spread
	$(PYTHON) -m voutrim.cli study tanh

# searches on Magic's extraction of the filter and writes trim/codes.csv, which is committed with the
# netlists it names; never run in CI
trim: install netlist layout
	signoff extract signoff/bpf.toml bpf
	$(PYTHON) -m voutrim.cli trim $(if $(JOBS),-j $(JOBS))

# three seeds from each start at 400 runs each, about 2,400 ngspice runs; never run in CI
study-refine: install netlist
	$(PYTHON) -m voutrim.cli study refine-start specs/bpf.toml $(if $(JOBS),-j $(JOBS))

# sizes from build/char/operating.csv as the start, so characterise must have run first; never run in CI
refine: install netlist
	$(PYTHON) -m voutrim.cli refine specs/bpf.toml $(if $(JOBS),-j $(JOBS)) $(if $(BUDGET),--budget $(BUDGET)) $(if $(SEED),--seed $(SEED))

clean:
	rm -rf build
