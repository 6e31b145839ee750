# IMPAR SKY130 power blocks.  `make` = install + typical-corner characterisation
# and spec check of every block;  `make test` = the CI check.
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src:$(PYTHONPATH)
STAMP := build/.deps

.PHONY: all deps char full test hand yield bench-runner check handover datasheet unmet release help clean
all: char

help:            ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/'

$(STAMP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install -q -e . 2>&1 | grep -v "^WARNING: Running pip as" || true
	@$(PYTHON) -c "import numpy, scipy, sympy, pandas, matplotlib, pytest, cairosvg" && touch $@

deps: $(STAMP)   ## install the Python packages

char: $(STAMP)   ## typical corners, pre- and post-layout: characterise, check against spec/, plots, reports, docs/unmet.md
	@rc=0; $(PYTHON) -m impar char --plots --post || rc=$$?; \
	$(PYTHON) -m impar.unmet write || rc=$$?; exit $$rc

full: $(STAMP)   ## all corners (adds sf fs hl lh at -40/27/125 C) and 200 MC samples
	$(PYTHON) -m impar char --full --mc 200 --plots --post

check: $(STAMP)  ## re-print the spec tables of the last run
	$(PYTHON) -m impar check

unmet: $(STAMP)  ## print the figures not yet met (spec/targets.csv) from the last saved results
	$(PYTHON) -m impar.unmet show

release: $(STAMP) ## refuse while a figure is not met or a spec row fails; else write docs/release.md (tags nothing)
	$(PYTHON) -m impar.unmet release

hand: $(STAMP)   ## hand analysis and port-note figures
	$(PYTHON) -m impar hand

yield: $(STAMP)  ## 500-sample yield against supply, 2.0-3.3 V
	$(PYTHON) -m impar yield --samples 500

bench-runner: $(STAMP) ## MC samples/s: in-process loop against one process per sample
	$(PYTHON) -m impar bench-runner

handover: $(STAMP) ## hand-over views: LEF (Magic), Verilog-A model (OpenVAF), top-level bench, datasheets
	$(PYTHON) -m impar handover

datasheet: $(STAMP) ## re-write docs/datasheet-*.md from the last results
	$(PYTHON) -m impar datasheet

test: $(STAMP)   ## the CI check (pytest; benches, planted faults, spec checks); ends with the figures not yet met
	$(PYTHON) -m pytest -x -q --durations=15

clean:
	rm -rf build

-include mk/*.mk
