# Logic of the Harnix DLL: d_cosim model and logic bench.
# Included by the top Makefile; every path is relative to the project root.
#   make logic-model   Verilator model for ngspice d_cosim: build/cosim/harnix_cosim.so
#   make logic-bench   logic bench, RTL and Yosys netlist (benches/logic.tcl)

LOGIC_RTL   := rtl/harnix_ctrl.sv
COSIM_SRC   := rtl/harnix_cosim.v
COSIM_LIB   := build/cosim/harnix_cosim.so

.PHONY: logic-model logic-bench

logic-model: $(COSIM_LIB)

# vlnggen works in the current folder and may quit with status 0 after a
# failed Verilator run: remove the old library first and test for the new one.
$(COSIM_LIB): $(COSIM_SRC) $(LOGIC_RTL)
	@mkdir -p build/cosim
	@rm -rf $@ build/cosim/harnix_cosim_obj_dir
	@cd build/cosim && ngspice vlnggen ../../$(COSIM_SRC) ../../$(LOGIC_RTL) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "vlnggen gave no $@"; exit 1; }
	@echo "built $@"

logic-bench:
	@tclsh benches/logic.tcl
