# Fieldtrim monitor comparator
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout layout-picture test pytest signoff demo clean

all: build

include mk/setup.mk
include mk/logic.mk
include mk/records.mk
include mk/flow.mk
include mk/model.mk

# BUILD
build: setup cosim model layout

layout:
	klayout -b -r layout/ft_core.py

# doc/ft_core_layout.png is generated from the built GDS by this target
layout-picture: layout
	klayout -zz -r layout/plot.py

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests/python

signoff: build
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  TIMEFORMAT="$$config: signoff run %0R s wall, %0U s user and %0S s system CPU"; \
	  time $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml)-signoff.txt; \
	  result=$${PIPESTATUS[0]}; \
	  [ $$result -eq 0 ] || status=$$result; \
	done; exit $$status

test: pytest signoff

# DEMO
demo: build
	$(PYTHON) python/demo.py

clean: logic-clean
	rm -rf build
