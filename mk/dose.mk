# Dose-sensitivity bench of the bandgap and the LDO (issue 6): a stated TID model
# (per-type threshold shifts through gate-series sources, width-scaled drain leakage,
# PNP excess base current) applied by a netlist transform on copies of the schematic
# and extracted netlists.  See src/impar/dose.py.  Output: docs/dose-report.md,
# docs/img/dose_*.png; simulation files under build/dose/.
DOSE_PY = $(PYTHON) -c 'import sys; from impar.dose import main; sys.exit(main(sys.argv[1:]))'

.PHONY: dose dose-short dose-report dose-test

dose: $(STAMP)         ## dose sensitivity, full: sweeps at tt27/ss125/ff-40, per-device tables, pre/post-layout, LDO; writes docs/dose-report.md
	$(DOSE_PY) --full

dose-short: $(STAMP)   ## dose sensitivity, CI short form (report to build/dose/dose-report-short.md)
	$(DOSE_PY)

dose-report: $(STAMP)  ## re-write docs/dose-report.md and the plots from the last full run
	$(DOSE_PY) --full --report-only

dose-test: $(STAMP)    ## the dose tests alone (tests/test_dose.py)
	$(PYTHON) -m pytest -q --durations=10 tests/test_dose.py

.PHONY: dose-vthref
dose-vthref: $(STAMP)  ## vthref under the dose model, full: regular and nvt shifts apart, per device; writes docs/vthref-dose-report.md
	$(PYTHON) -m impar.vthref_dose --full
