# Top macro impar_pm (issue 12, part 3): the bandgap feeding the LDO in one cell.
# Layout from Tcl (the blocks' committed cells placed, routed), DRC, LVS, RC
# extraction, the top-level bench on the extracted netlist, LEF, faults, report.
# See src/impar/top_layout.py.  Outputs go to build/top_layout/ (the RC netlist
# to build/layout/impar_pm_rc.spice); blocks/top/impar_pm.lef is committed.

TOP_LAYOUT     := blocks/top/layout
TOP_LAYOUT_GEN := build/top_layout/.generated
TOP_LAYOUT_SRC := $(wildcard $(TOP_LAYOUT)/*.tcl blocks/ldo/layout/ldolib.tcl blocks/common/layout/*.tcl) blocks/top/impar_pm.sch blocks/bandgap/layout/mag/bandgap.mag blocks/ldo/layout/mag/ldo.mag
TOP_LAYOUT_PY   = $(PYTHON) -c 'import sys; from impar.top_layout import main; sys.exit(main(sys.argv[1:]))'

.PHONY: top-layout top-drc top-lvs top-extract top-bench top-lef top-layout-faults top-layout-png top-layout-report top-layout-check

$(TOP_LAYOUT_GEN): $(STAMP) $(TOP_LAYOUT_SRC) src/impar/top_layout.py src/impar/layout_common.py
	@mkdir -p $(@D)
	$(TOP_LAYOUT_PY) layout
	@touch $@

top-layout: $(STAMP)        ## top macro: redraw blocks/top/layout/mag/impar_pm.mag and build/top_layout/impar_pm.gds
	$(TOP_LAYOUT_PY) layout
	@mkdir -p $(dir $(TOP_LAYOUT_GEN)) && touch $(TOP_LAYOUT_GEN)

top-drc: $(TOP_LAYOUT_GEN)  ## full-deck Magic DRC (drc(full)) of the flattened macro: must be 0 errors
	$(TOP_LAYOUT_PY) drc

top-lvs: $(TOP_LAYOUT_GEN)  ## netgen LVS of the macro against the xschem LVS netlist of blocks/top/impar_pm.sch
	$(TOP_LAYOUT_PY) lvs

top-extract: $(TOP_LAYOUT_GEN)  ## R+C extraction -> build/layout/impar_pm_rc.spice
	$(TOP_LAYOUT_PY) extract

top-bench: top-extract      ## top-level bench on the extracted macro: tt 27 C 3.3 V, ss 125 / ff -40 C at 2.5 and 5.5 V, step halved
	$(TOP_LAYOUT_PY) bench

top-lef: $(TOP_LAYOUT_GEN)  ## LEF of the macro (Magic) -> blocks/top/impar_pm.lef
	$(TOP_LAYOUT_PY) lef

top-layout-faults: $(TOP_LAYOUT_GEN)  ## plant each top-level fault on a copy; each must fail its checks
	$(TOP_LAYOUT_PY) faults

docs/img/impar_pm_layout.png: $(TOP_LAYOUT_GEN)
	$(TOP_LAYOUT_PY) png

top-layout-png: docs/img/impar_pm_layout.png  ## PNG of the macro (KLayout)

top-layout-report: $(STAMP)  ## all top-level checks and bench figures into docs/top-layout-report.md (and the LEF, the PNG)
	$(TOP_LAYOUT_PY) report

top-layout-check: top-drc top-lvs top-bench top-layout-faults  ## the top macro's sign-off in one go
