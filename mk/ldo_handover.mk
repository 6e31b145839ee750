# LDO hand-over views (issue 12, part 4): the LEF abstract written by Magic from the
# committed layout (blocks/ldo/ldo.lef) and the Verilog-A model blocks/ldo/model/ldo_va.va,
# fitted from the transistor-level LDO and compiled by OpenVAF into build/ldo_va/ (the
# .osdi is never committed).  See src/impar/ldo_handover.py and src/impar/ldo_vamodel.py.
LDO_HO_PY = $(PYTHON) -m impar.ldo_handover
LDO_VA_PY = $(PYTHON) -m impar.ldo_vamodel

.PHONY: ldo-handover ldo-lef ldo-lef-check ldo-va ldo-va-check

ldo-lef: $(STAMP)        ## LDO LEF (Magic lef write -hide of the committed layout) -> blocks/ldo/ldo.lef
	$(LDO_HO_PY) lef

ldo-lef-check: $(STAMP)  ## the committed LDO LEF is what the layout gives now; pins = symbol, size = layout
	$(LDO_HO_PY) lef-check

ldo-va: $(STAMP)         ## fit the LDO Verilog-A model (tt, -40/27/125 C, 1.9-5.5 V, 0-5 mA), rewrite its defaults, compile, check; docs/ldo-model.md
	$(LDO_VA_PY) fit

ldo-va-check: $(STAMP)   ## the committed LDO model against a fresh transistor-level run on the full grid (0.5 % VOUT, 10 % Iq, 1 % dropout)
	$(LDO_VA_PY) check

ldo-handover: ldo-lef ldo-va  ## LDO hand-over views: LEF, model fit and check
