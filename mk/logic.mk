COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/ft_calib_cosim.so
COSIM_SOURCES := rtl/ft_calib_cosim.sv rtl/ft_calib.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: cosim logic-bench logic-clean

cosim: $(COSIM_LIB)

# vlnggen takes the library name from the first .v source only, so the wrapper
# is copied under that suffix and Verilator is told to read it as SystemVerilog.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/ft_calib_cosim.sv $(COSIM_DIR)/ft_calib_cosim.v
	cd $(COSIM_DIR) && ngspice -b $(VLNGGEN) -- -sv --top-module ft_calib_cosim \
		ft_calib_cosim.v $(CURDIR)/rtl/ft_calib.sv > vlnggen.log 2>&1
	test -f $@

logic-bench:
	tests/logic/run_logic.sh

logic-clean:
	rm -rf $(COSIM_DIR) build/logic
