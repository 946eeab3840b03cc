.PHONY: crossings sweep

# RECORDS OUTSIDE CI
crossings: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.crossings

sweep: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.sweep
