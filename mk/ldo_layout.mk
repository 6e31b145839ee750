# LDO layout (issue 12): generation from Tcl + kit gencells, DRC, LVS, RC
# extraction, ring/dummy check, planted layout faults, post-layout benches,
# report.  See src/impar/ldo_layout.py.  GDS, extraction and check outputs go to
# build/ldo_layout/ (the RC netlist to build/layout/ldo_rc.spice, the DUT "ext").

LDO_LAYOUT     := blocks/ldo/layout
LDO_LAYOUT_GEN := build/ldo_layout/.generated
LDO_LAYOUT_SRC := $(wildcard $(LDO_LAYOUT)/*.tcl blocks/common/layout/*.tcl) $(wildcard blocks/ldo/*.sch)
LDO_LAYOUT_PY   = $(PYTHON) -c 'import sys; from impar.ldo_layout import main; sys.exit(main(sys.argv[1:]))'

.PHONY: ldo-layout ldo-drc ldo-lvs ldo-extract ldo-ringcheck ldo-layout-faults ldo-postlayout ldo-layout-png ldo-layout-report ldo-layout-check

$(LDO_LAYOUT_GEN): $(STAMP) $(LDO_LAYOUT_SRC) src/impar/ldo_layout.py src/impar/layout_common.py
	@mkdir -p $(@D)
	$(LDO_LAYOUT_PY) layout
	@touch $@

ldo-layout: $(STAMP)       ## LDO layout: regenerate blocks/ldo/layout/mag/*.mag and build/ldo_layout/ldo.gds
	$(LDO_LAYOUT_PY) layout
	@mkdir -p $(dir $(LDO_LAYOUT_GEN)) && touch $(LDO_LAYOUT_GEN)

ldo-drc: $(LDO_LAYOUT_GEN)  ## full-deck Magic DRC (drc(full)) of the LDO layout: must be 0 errors
	$(LDO_LAYOUT_PY) drc

ldo-lvs: $(LDO_LAYOUT_GEN)  ## netgen LVS of the LDO layout against the xschem LVS netlist
	$(LDO_LAYOUT_PY) lvs

ldo-extract: $(LDO_LAYOUT_GEN)  ## R+C extraction -> build/layout/ldo_rc.spice (DUT variant "ext")
	$(LDO_LAYOUT_PY) extract

ldo-ringcheck: $(LDO_LAYOUT_GEN)  ## guard rings closed, devices inside, end dummies in place
	$(LDO_LAYOUT_PY) ringcheck

ldo-layout-faults: $(LDO_LAYOUT_GEN)  ## plant each LDO layout fault on a copy; each must fail its check
	$(LDO_LAYOUT_PY) faults

ldo-postlayout: ldo-extract  ## every spec/ldo.csv row on the extracted netlist (CI conditions)
	$(LDO_LAYOUT_PY) post

docs/img/ldo_layout.png: $(LDO_LAYOUT_GEN)
	$(LDO_LAYOUT_PY) png

ldo-layout-png: docs/img/ldo_layout.png  ## PNG of the LDO layout (KLayout)

ldo-layout-report: $(STAMP)  ## all LDO layout checks and the post-layout table into docs/ldo-layout-report.md
	$(LDO_LAYOUT_PY) report

ldo-layout-check: ldo-drc ldo-lvs ldo-ringcheck ldo-extract ldo-layout-faults  ## the LDO layout sign-off in one go
