# Loop model harness build

harness_default_goal := $(.DEFAULT_GOAL)

HARNESS_BUILD ?= build
HARNESS_DIR = $(HARNESS_BUILD)/harness
HARNESS_LIBRARY = $(HARNESS_DIR)/libfuslo_harness.so
HARNESS_SOURCE = model/harness/harness.cpp
HARNESS_RTL = $(filter-out %/fuslo_cosim.sv,$(RTL_SOURCES))
VERILATOR ?= verilator
CXX ?= g++

.PHONY: harness

harness: $(HARNESS_LIBRARY)

# Verilate with position-independent code, since the archives go into a shared library.
$(HARNESS_LIBRARY): $(HARNESS_RTL) $(HARNESS_SOURCE) model/model.mk
	$(if $(HARNESS_RTL),,$(error RTL_SOURCES is empty: include rtl/rtl.mk before model/model.mk))
	rm -rf $(HARNESS_DIR)
	mkdir -p $(HARNESS_DIR)
	$(VERILATOR) --cc --build --build-jobs 1 --no-timing --top-module fuslo_logic \
		--Mdir $(HARNESS_DIR)/obj -CFLAGS -fPIC $(HARNESS_RTL)
	$(CXX) -std=c++20 -O2 -fPIC -shared \
		-I$(HARNESS_DIR)/obj -I$$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
		-o $@ $(HARNESS_SOURCE) $(HARNESS_DIR)/obj/Vfuslo_logic__ALL.a \
		$(HARNESS_DIR)/obj/libverilated.a -pthread

.DEFAULT_GOAL := $(harness_default_goal)
