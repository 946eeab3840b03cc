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
montecarlo: build
	PYTHONPATH=python $(PYTHON) -m ftmeas.montecarlo --workers $(MONTECARLO_WORKERS) $(MONTECARLO_ARGS)
