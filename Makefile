# Fieldtrim monitor comparator
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Magic, which signoff runs for the extraction, stops with a segmentation fault when HOME is unset.
export HOME ?= $(CURDIR)/build/home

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

# The configurations run side by side, since the small ones take a few cores for under a minute.
signoff: build
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml)-signoff.txt; \
	  ( TIMEFORMAT="$$config: signoff run %0R s wall, %0U s user and %0S s system CPU"; \
	    { time $(SIGNOFF) run $$config; } > $$log 2>&1 ) & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml)-signoff.txt; done; \
	exit $$status

test: pytest signoff

# DEMO
demo: build
	$(PYTHON) python/demo.py

clean: logic-clean
	rm -rf build
