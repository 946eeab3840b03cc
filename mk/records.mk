.PHONY: crossings crossings-mismatch sweep drift-draws datasheet run-times

# RECORDS OUTSIDE CI
# A smoke run takes CROSSINGS_ARGS="--corner ss_cold", SWEEP_ARGS="--corner fast_hot --tenths 0,5" or
# DRIFT_DRAWS_ARGS="--draws 2" and writes its table under build/ instead of doc/.
crossings: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.crossings $(CROSSINGS_ARGS)

crossings-mismatch: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.crossings_mismatch $(CROSSINGS_ARGS)

sweep: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.sweep $(SWEEP_ARGS)

drift-draws: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.drift_draws $(DRIFT_DRAWS_ARGS)

# DATASHEET
# Tables and trim plot from a finished signoff run. DATASHEET_COMMIT must name the commit
# that the run was made on when DATASHEET_BUILD is another checkout's folder.
DATASHEET_BUILD ?= build/signoff
DATASHEET_COMMIT ?= $(shell git rev-parse --short=7 HEAD)

datasheet: setup
	PYTHONPATH=python $(PYTHON) -m ftmeas.datasheet $(DATASHEET_BUILD) --commit $(DATASHEET_COMMIT)

# RUN TIME
# Seconds of every simulation of the last signoff run, by bench, corner and draw
run-times:
	PYTHONPATH=python $(PYTHON) -m ftmeas.run_times build/signoff
