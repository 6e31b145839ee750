# Trim of the bandgap's VREF (issue 14).  Stage 1: the analysis, docs/trim-analysis.md
# (src/impar/trim_hand.py).  TRIM_SEEDS=200 gives the `make full` sample count.
TRIM_SEEDS ?= 40
.PHONY: trim-hand
trim-hand: $(STAMP)  ## trim analysis (issue 14): step, range, TC consequence, switch budget -> docs/trim-analysis.md
	$(PYTHON) -m impar.trim_hand --seeds $(TRIM_SEEDS) --rtc
