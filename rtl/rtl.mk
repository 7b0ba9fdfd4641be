# Loop logic build

rtl_default_goal := $(.DEFAULT_GOAL)

RTL_DIR ?= rtl
RTL_BUILD ?= build
RTL_SOURCES = $(addprefix $(RTL_DIR)/,fuslo_pkg.sv clock_gate.sv gated_register.sv enabled_register.sv pi_filter.sv dsm.sv thermometer.sv div8_counter.sv frequency_monitor.sv registers.sv sequencer.sv fuslo_logic.sv fuslo_cosim.sv)
COSIM_DIR = $(RTL_BUILD)/cosim
COSIM_LIBRARY = $(COSIM_DIR)/fuslo_cosim.so
BENCH_DIR = $(RTL_BUILD)/bench
VLNGGEN ?= ngspice vlnggen

# d_cosim maps its nodes to these ports in this order, MSB first.
COSIM_INPUTS = VL_DATA(,in_vector,16,0)
COSIM_OUTPUTS = VL_DATA(16,code_vector,14,0) VL_DATA(,fine_vector,30,0)

.PHONY: lint cosim bench reset-test

lint:
	verilator --lint-only -Wall --top-module fuslo_cosim $(RTL_SOURCES)

cosim: $(COSIM_LIBRARY)

# Run vlnggen inside the build folder, since it writes its objects into the working folder.
# It names its output after a .v source and, given only .sv sources, writes .so and _obj_dir.
# It quits with status 0 even on a failed build, so check for the library and the port lists.
$(COSIM_LIBRARY): $(RTL_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(VLNGGEN) -- -Wall --top-module fuslo_cosim $(abspath $(RTL_SOURCES))
	test -f $(COSIM_DIR)/.so
	test "$$(grep VL_DATA $(COSIM_DIR)/_obj_dir/inputs.h | tr -d ' ' | tr '\n' ' ')" = "$(COSIM_INPUTS) "
	test "$$(grep VL_DATA $(COSIM_DIR)/_obj_dir/outputs.h | tr -d ' ' | tr '\n' ' ')" = "$(COSIM_OUTPUTS) "
	mv $(COSIM_DIR)/.so $@

bench: $(BENCH_DIR)/filter_bench.vvp $(BENCH_DIR)/logic_bench.vvp $(BENCH_DIR)/loop_bench.vvp

# Check every output for x or z after reset. The last figure line is unknown_outputs.
reset-test: $(BENCH_DIR)/reset_bench.vvp
	vvp -n $<

$(BENCH_DIR)/%.vvp: $(RTL_DIR)/bench/%.sv $(RTL_SOURCES)
	mkdir -p $(BENCH_DIR)
	iverilog -g2012 -o $@ $(RTL_SOURCES) $<

.DEFAULT_GOAL := $(rtl_default_goal)
