# vthref layout (issue 13, parts 5-6): generation from Tcl + kit gencells, DRC, LVS,
# RC extraction, ring/dummy check, planted layout faults, post-layout figures, LEF.
# See src/impar/vthref_layout.py.  GDS, extraction and check reports go to
# build/vthref_layout/ (the RC netlist to build/layout/vthref_rc.spice); never committed.

VT_LAYOUT     := blocks/vthref/layout
VT_LAYOUT_GEN := build/vthref_layout/.generated
VT_LAYOUT_SRC := $(wildcard $(VT_LAYOUT)/*.tcl blocks/common/layout/*.tcl) $(wildcard blocks/vthref/*.sch)
VT_LAYOUT_PY   = $(PYTHON) -c 'import sys; from impar.vthref_layout import main; sys.exit(main(sys.argv[1:]))'

.PHONY: vthref-layout vthref-drc vthref-lvs vthref-extract vthref-ringcheck vthref-layout-faults \
        vthref-postlayout vthref-lef vthref-layout-png vthref-layout-report vthref-layout-check

$(VT_LAYOUT_GEN): $(STAMP) $(VT_LAYOUT_SRC) src/impar/vthref_layout.py src/impar/layout_common.py
	@mkdir -p $(@D)
	$(VT_LAYOUT_PY) layout
	@touch $@

vthref-layout: $(STAMP)  ## vthref layout: regenerate blocks/vthref/layout/mag and build/vthref_layout/vthref.gds
	$(VT_LAYOUT_PY) layout
	@mkdir -p $(dir $(VT_LAYOUT_GEN)) && touch $(VT_LAYOUT_GEN)

vthref-drc: $(VT_LAYOUT_GEN)  ## full-deck Magic DRC (drc(full)) of the vthref layout: must be 0
	$(VT_LAYOUT_PY) drc

vthref-lvs: $(VT_LAYOUT_GEN)  ## netgen LVS of the vthref layout against the xschem LVS netlist
	$(VT_LAYOUT_PY) lvs

vthref-extract: $(VT_LAYOUT_GEN)  ## R+C extraction -> build/layout/vthref_rc.spice (DUT variant "ext")
	$(VT_LAYOUT_PY) extract

vthref-ringcheck: $(VT_LAYOUT_GEN)  ## guard rings closed, dummies at the row ends and beside M1
	$(VT_LAYOUT_PY) ringcheck

vthref-layout-faults: $(VT_LAYOUT_GEN)  ## plant each vthref layout fault on a copy; each must fail its check
	$(VT_LAYOUT_PY) faults

vthref-postlayout: vthref-extract  ## every row of spec/vthref.csv on the extracted netlist (CI corners)
	$(VT_LAYOUT_PY) post

vthref-lef: $(VT_LAYOUT_GEN)  ## LEF abstract -> blocks/vthref/vthref.lef
	$(VT_LAYOUT_PY) lef

vthref-layout-png: $(VT_LAYOUT_GEN)  ## docs/img/vthref_layout.png (KLayout)
	$(VT_LAYOUT_PY) png

vthref-layout-report: $(STAMP)  ## all vthref layout checks and the post-layout figures into docs/vthref-layout-report.md
	$(VT_LAYOUT_PY) report

vthref-layout-check: vthref-drc vthref-lvs vthref-ringcheck vthref-extract vthref-layout-faults  ## the vthref layout sign-off in one go
