PYTHON ?= python3
KISETTA = $(PYTHON) -m kisetta
# the sample is rebuilt in full by CI; the other cells' committed libraries are
# merged beside it and rerun at one grid pair of each constrained arc
SAMPLE = sky130_fd_sc_hd__dfxtp_1
OTHERS = sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1
CELLS = $(SAMPLE) $(OTHERS)
CORNER = tt
CELL_FLAGS = $(addprefix --cell ,$(CELLS))
SAMPLE_FLAGS = --cell $(SAMPLE) $(addprefix --committed ,$(OTHERS))
PACKAGES = numpy scipy matplotlib liberty-parser pytest

.PHONY: all setup tools sample library lib merge merge-sample pulse-check report unit checks signoff test pending clean

all: setup sample

setup: tools
	$(PYTHON) -m pip install --quiet $(PACKAGES)

tools:
	@for tool in ngspice sta yosys magic signoff git patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# the default sample: dfxtp_1 at tt, from the kit to a checked library, every search
# seeded from the committed seed table; its off-grid knees are checked at the diagonal
# midpoint pairs and the kept pairs, and make library checks every off-grid pair
sample:
	$(KISETTA) all $(SAMPLE_FLAGS) --corner $(CORNER) --diagonal

# every cell at tt from unseeded searches, from the kit to checked libraries with the
# off-grid check of each at every off-grid pair, and the seed table of each from its own
# grid
library:
	$(KISETTA) all --unseeded $(CELL_FLAGS) --corner $(CORNER)

# the full and the beside library of the corner from the committed cell libraries in
# lib/, without simulating
merge:
	$(KISETTA) merge --all-committed --corner $(CORNER)

# the same with the sample's library as built in build/lib
merge-sample:
	$(KISETTA) merge $(SAMPLE_FLAGS) --corner $(CORNER)

# direct runs at the written pulse widths of the sample's library in build/lib
pulse-check: merge-sample
	$(KISETTA) pulse-check --cell $(SAMPLE) --corner $(CORNER)

# refresh the committed Liberty files and seed tables from a fresh build of every cell
lib: library
	mkdir -p lib/$(CORNER)
	cp $(foreach cell,$(CELLS),build/lib/$(CORNER)/$(cell).lib build/lib/$(CORNER)/$(cell).seeds) lib/$(CORNER)/

# the short reports, with the convergence run that fixes the maximum step
report: library
	$(KISETTA) convergence --cell $(SAMPLE) --corner $(CORNER)
	$(KISETTA) path --cell $(SAMPLE) --corner $(CORNER)
	$(KISETTA) path --path scan --corner $(CORNER)
	$(KISETTA) when-groups --liberty build/lib/$(CORNER)/kisetta_sky130_fd_sc_hd__$(CORNER).lib --out build/results/$(CORNER)/sky130_fd_sc_hd__sdfxtp_1.when_groups.json
	$(KISETTA) report $(CELL_FLAGS) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q

# the other cells: one grid pair of each constrained arc against the committed library
checks: sample
	$(KISETTA) path --cell $(SAMPLE) --corner $(CORNER)
	$(KISETTA) path --path scan --corner $(CORNER)
	$(foreach cell,$(OTHERS),$(KISETTA) knees --cell $(cell) --corner $(CORNER) --pair 1.5,0.5 --all-arcs --workers 2 --against lib/$(CORNER)/$(cell).lib &&) true

signoff: sample
	signoff run signoff/kisetta_tt.toml

# accuracy gates (kit median, unseen points, timed paths) may never stand on the list
pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	@if grep -E '^[^ ]*:(reference|arcs)([: ]|$$)|^kisetta:(path|timed_path)' signoff/pending; then \
	  echo "an accuracy gate stands on signoff/pending"; exit 1; fi

test: unit checks signoff pending

clean:
	rm -rf build
