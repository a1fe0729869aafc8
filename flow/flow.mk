# The logic's OpenROAD flow: included by the top Makefile, paths from the
# project's root.
#   make flow        rtl/harnix_ctrl.sv to a routed GDS, its timing, DRC and power (benches/flow.tcl)
#   make flow-plot   the routed layout's picture, doc/plots/harnix_ctrl_layout.png

FLOW_GDS := build/flow/orfs/results/sky130hd/harnix_ctrl/base/6_final.gds

.PHONY: flow flow-plot
flow:
	tclsh benches/flow.tcl

flow-plot:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) tools/plot_layout.py $(FLOW_GDS) harnix_ctrl doc/plots/harnix_ctrl_layout.png -routing
