# =============================================================================
# Makefile  Timer testbench and co-simulation library
# =============================================================================

ROOT      := $(abspath ..)
TIMER_DIR ?= $(ROOT)/build/timer
COSIM_DIR ?= $(ROOT)/build/cosim

COSIM_LIB := $(COSIM_DIR)/booster_timer_cosim.so
SOURCES   := $(CURDIR)/booster_timer_cosim.v $(CURDIR)/booster_timer.sv

.PHONY: all timer cosim clean

all: cosim timer

# ---- Icarus testbench ---------------------------------------------------------
# The testbench prints "failures = N". A compile or run error stops make
# with a non-zero exit, and a run that ends early prints no figure.
timer:
	@mkdir -p $(TIMER_DIR)
	@iverilog -g2012 -Wall -Wno-timescale -o $(TIMER_DIR)/booster_timer_tb.vvp \
	    booster_timer.sv booster_timer_tb.sv
	@vvp -n $(TIMER_DIR)/booster_timer_tb.vvp

# ---- d_cosim library ----------------------------------------------------------
# vlnggen names the library after the first source ending in .v, and exits
# with status 0 even when Verilator fails, so the old library is removed first
# and the new one must exist afterwards.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(SOURCES)
	@mkdir -p $(COSIM_DIR)
	rm -f $@
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv -Wall --top-module booster_timer_cosim $(SOURCES)
	test -f $@

clean:
	rm -rf $(TIMER_DIR) $(COSIM_LIB) $(COSIM_DIR)/booster_timer_cosim_obj_dir
