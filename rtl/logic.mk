# Logic of the Harnix DLL: d_cosim model and logic bench.
# Included by the top Makefile; every path is relative to the project root.
#   make logic-model   Verilator model for ngspice d_cosim: build/cosim/harnix_cosim.so
#   make logic-bench   logic bench, RTL and Yosys netlist (benches/logic.tcl)
#   make logic-replay TRACE=build/lock/startup_logic_ss_800/startup_logic.txt
#                      a transistor start-up trace through the RTL: C, STATUS

LOGIC_RTL   := rtl/harnix_ctrl.sv
COSIM_SRC   := rtl/harnix_cosim.v
COSIM_LIB   := build/cosim/harnix_cosim.so

.PHONY: logic-model logic-bench logic-replay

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

# the decisions of a `lock.tcl -mode startup -start logic` run through the
# wrapper and the RTL; the codes must match the trace at every edge
logic-replay:
	@test -n "$(TRACE)" || { echo "give TRACE=startup_logic.txt"; exit 1; }
	@rm -rf build/replay && mkdir -p build/replay
	@verilator --binary --timing -j 1 --top-module harnix_replay_tb --Mdir build/replay -o tb \
		rtl/tb/harnix_replay_tb.sv $(COSIM_SRC) $(LOGIC_RTL) > build/replay/build.log 2>&1 \
		|| { cat build/replay/build.log; exit 1; }
	@build/replay/tb +trace=$(TRACE) | grep -v '^- '
