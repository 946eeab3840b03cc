FLOW_SOURCES := rtl/ft_logic.sv rtl/ft_calib.sv flow/config.mk flow/ft_logic.sdc \
	flow/make_tracks.tcl flow/fastroute.tcl flow/post_cts.tcl flow/report.tcl

.PHONY: flow

# The stock flow in build/flow, then the figures of the flow bench
flow: $(FLOW_SOURCES)
	flow/run.sh
