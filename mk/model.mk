MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/ft_comparator.osdi
MONTECARLO_WORKERS ?= 8

.PHONY: model montecarlo

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ft_comparator.va
	@mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

# RECORD OUTSIDE CI
# MONTECARLO_ARGS="--draws 40 --corner typical" makes a smoke run under build/ instead of doc/.
# The model bench's fits and the offset bench's draws already under build/montecarlo are
# reused, so remove that folder after a circuit change. --offsets takes another offset run.
# The comparison with the transistors reads the points of make sweep (build/sweep/points.csv),
# so the sweep runs first on the same circuits.
montecarlo: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.montecarlo --workers $(MONTECARLO_WORKERS) $(MONTECARLO_ARGS)
