SETUP_STAMP := build/setup.stamp

.PHONY: setup

setup: $(SETUP_STAMP)

# Kit tools (ngspice, Verilator, Icarus, Yosys, KLayout, signoff) come with the machine; the
# compiler for the co-simulation library and the Python packages are installed here.
$(SETUP_STAMP): requirements.txt
	@command -v g++ >/dev/null && command -v patch >/dev/null || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq g++ patch >/dev/null; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@)
	@touch $@
