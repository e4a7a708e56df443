PYTHON ?= python3
KISETTA = $(PYTHON) -m kisetta
CELLS = sky130_fd_sc_hd__dfxtp_1
CORNER = tt
CELL_FLAGS = $(addprefix --cell ,$(CELLS))
PACKAGES = numpy scipy matplotlib liberty-parser pytest

.PHONY: all setup tools sample lib merge pulse-check report unit checks signoff test pending clean

all: setup sample

setup: tools
	$(PYTHON) -m pip install --quiet $(PACKAGES)

tools:
	@for tool in ngspice sta yosys magic signoff git patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# the default sample: dfxtp_1 at tt, from the kit to a checked library
sample:
	$(KISETTA) all $(CELL_FLAGS) --corner $(CORNER)

merge:
	$(KISETTA) merge $(CELL_FLAGS) --corner $(CORNER)

# direct runs at the written pulse widths of the cell libraries in build/lib
pulse-check: merge
	$(KISETTA) pulse-check $(CELL_FLAGS) --corner $(CORNER)

# refresh the committed Liberty samples from a fresh build
lib: sample
	mkdir -p lib/$(CORNER)
	cp $(foreach cell,$(CELLS),build/lib/$(CORNER)/$(cell).lib) lib/$(CORNER)/

# the short report, with the convergence run that fixes the maximum step
report: sample
	$(KISETTA) convergence $(CELL_FLAGS) --corner $(CORNER)
	$(KISETTA) path $(CELL_FLAGS) --corner $(CORNER)
	$(KISETTA) report $(CELL_FLAGS) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q

checks: sample
	$(KISETTA) path $(CELL_FLAGS) --corner $(CORNER)

signoff: sample
	signoff run signoff/dfxtp_1_tt.toml

# accuracy gates (kit median, unseen points, timed paths) may never stand on the list
pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	@if grep -E '^[^ ]*:(reference|arcs)([: ]|$$)|^kisetta:(path|timed_path)' signoff/pending; then \
	  echo "an accuracy gate stands on signoff/pending"; exit 1; fi

test: unit checks signoff pending

clean:
	rm -rf build
