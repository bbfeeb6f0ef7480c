# =============================================================================
# Makefile  Timer testbench and co-simulation library
# =============================================================================

ROOT      := $(abspath ..)
TIMER_DIR ?= $(ROOT)/build/timer
COSIM_DIR ?= $(ROOT)/build/cosim

COSIM_LIB := $(COSIM_DIR)/booster_timer_cosim.so
CELLS_DIR := $(ROOT)/build/timer
CELLS_NET := $(CELLS_DIR)/booster_timer_cells.sp
SOURCES   := $(CURDIR)/booster_timer_cosim.v $(CURDIR)/booster_timer.sv

.PHONY: all timer cosim cells clean

all: cosim timer cells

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

# ---- standard-cell netlist ----------------------------------------------------
# The power-down bench includes this netlist from build/timer by a fixed path.
# write_spice guesses the node order of a cell it has no blackbox for, so that
# warning is made an error.
cells: $(CELLS_NET)

$(CELLS_NET): booster_timer.sv synth_timer.tcl
	@mkdir -p $(CELLS_DIR)
	rm -f $@
	cd $(CELLS_DIR) && yosys -q -e 'Guessing order of ports' -l synth_timer.log -c $(CURDIR)/synth_timer.tcl
	test -f $@

clean:
	rm -rf $(TIMER_DIR) $(CELLS_DIR) $(COSIM_LIB) $(COSIM_DIR)/booster_timer_cosim_obj_dir
