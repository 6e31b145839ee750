# Runner benchmark (issue 10, part 4): `make bench-runner` (in the Makefile) measures where a
# Monte Carlo sample's time goes, samples/s in-process against one process per sample, proves
# the op-based sigma deck equal to the transient on the 40 seeds and writes docs/bench-runner.md.
# See src/impar/benchrunner.py.  Simulation files go to build/sim/benchrunner and build/sim/proof_*.
.PHONY: bench-runner-test
bench-runner-test: $(STAMP)  ## the runner-benchmark tests alone (tests/test_benchrunner.py, about 45 s on 2 cores)
	$(PYTHON) -m pytest -q --durations=10 tests/test_benchrunner.py
