# Trim of the bandgap's VREF (issue 14).  Stage 1: the analysis, docs/trim-analysis.md
# (src/impar/trim_hand.py).  TRIM_SEEDS=200 gives the `make full` sample count.
TRIM_SEEDS ?= 40
.PHONY: trim-hand
trim-hand: $(STAMP)  ## trim analysis (issue 14): step, range, TC consequence, switch budget -> docs/trim-analysis.md
	$(PYTHON) -m impar.trim_hand --seeds $(TRIM_SEEDS)

.PHONY: trim
trim: $(STAMP)  ## trim procedure (issue 14) on $(TRIM_SEEDS) MC samples: codes, trimmed VREF, post-trim TC, histogram
	$(PYTHON) -m impar trim --seeds $(TRIM_SEEDS) --all-corners --tc

.PHONY: trim-char
trim-char: $(STAMP)  ## every bandgap row at both ends of the trim range (codes 100 and 011; CI corners), pre- and post-layout (also part of make)
	$(PYTHON) -m impar trim-ends --post
