# Bandgap layout (issue 5): generation from Tcl + kit gencells, DRC, LVS, RC
# extraction, ring/dummy check, planted layout faults.  See src/impar/layout.py.
# GDS, extraction and reports of the checks go to build/layout/ (never committed).

BG_LAYOUT     := blocks/bandgap/layout
BG_LAYOUT_GEN := build/layout/.generated
BG_LAYOUT_SRC := $(wildcard $(BG_LAYOUT)/*.tcl blocks/common/layout/*.tcl) blocks/bandgap/bandgap.sch
LAYOUT_PY      = $(PYTHON) -c 'import sys; from impar.layout import main; sys.exit(main(sys.argv[1:]))'

.PHONY: layout drc lvs extract ringcheck layout-faults layout-png layout-report layout-check

$(BG_LAYOUT_GEN): $(STAMP) $(BG_LAYOUT_SRC) src/impar/layout.py src/impar/layout_common.py
	@mkdir -p $(@D)
	$(LAYOUT_PY) layout
	@touch $@

layout: $(STAMP)       ## bandgap layout: regenerate the .mag cells (blocks/bandgap/layout/mag) and build/layout/bandgap.gds
	$(LAYOUT_PY) layout
	@mkdir -p $(dir $(BG_LAYOUT_GEN)) && touch $(BG_LAYOUT_GEN)

drc: $(BG_LAYOUT_GEN)  ## full-deck Magic DRC (drc(full)) of the bandgap layout: must be 0 errors
	$(LAYOUT_PY) drc

lvs: $(BG_LAYOUT_GEN)  ## netgen LVS of the bandgap layout against the xschem LVS netlist
	$(LAYOUT_PY) lvs

extract: $(BG_LAYOUT_GEN)  ## R+C extraction -> build/layout/bandgap_rc.spice (DUT variant "ext")
	$(LAYOUT_PY) extract

ringcheck: $(BG_LAYOUT_GEN)  ## guard rings closed, PNP dummy ring, resistor end dummies
	$(LAYOUT_PY) ringcheck

layout-faults: $(BG_LAYOUT_GEN)  ## plant each layout fault on a copy; each must fail its check
	$(LAYOUT_PY) layout-faults

docs/img/bandgap_layout.png: $(BG_LAYOUT_GEN)
	$(LAYOUT_PY) png

layout-png: docs/img/bandgap_layout.png  ## PNG of the bandgap layout (KLayout)

layout-report: $(STAMP)  ## all layout checks, timed, into docs/layout-report.md (and the PNG)
	$(LAYOUT_PY) report

layout-check: drc lvs ringcheck extract layout-faults  ## the layout sign-off in one go
