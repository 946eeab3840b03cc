.PHONY: crossings crossings-mismatch sweep

# RECORDS OUTSIDE CI
# A smoke run takes CROSSINGS_ARGS="--corner ss_cold" or SWEEP_ARGS="--corner fast_hot --tenths 0,5" and
# writes its table under build/ instead of doc/.
crossings: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.crossings $(CROSSINGS_ARGS)

crossings-mismatch: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.crossings_mismatch $(CROSSINGS_ARGS)

sweep: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.sweep $(SWEEP_ARGS)
