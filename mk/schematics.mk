# Schematic pictures (issue 15): every sheet of blocks/ldo and blocks/bandgap drawn
# headless by xschem (SVG of the sheet's area) and cairosvg (PNG on white) into
# docs/img/<sheet>_sch.png, which the datasheets pick up.  See src/impar/schematics.py.
# `make` (char) builds the missing or outdated ones first.
vpath %.sch blocks/ldo blocks/bandgap blocks/vthref blocks/top
SCH_SHEETS := $(wildcard blocks/ldo/*.sch blocks/bandgap/*.sch blocks/vthref/*.sch blocks/top/*.sch)
SCH_PNGS   := $(patsubst %.sch,docs/img/%_sch.png,$(notdir $(SCH_SHEETS)))
SCH_SYMS   := $(wildcard blocks/ldo/*.sym blocks/bandgap/*.sym blocks/vthref/*.sym blocks/top/*.sym)

.PHONY: schematics
schematics: $(SCH_PNGS)  ## schematic pictures docs/img/<sheet>_sch.png (xschem headless + cairosvg)

# a sheet's picture also shows the sub-block symbols it places
docs/img/%_sch.png: %.sch $(SCH_SYMS) src/impar/schematics.py $(STAMP)
	$(PYTHON) -m impar.schematics $<

char: schematics
