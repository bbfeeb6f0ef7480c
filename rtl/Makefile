# =============================================================================
# Makefile  Timer benches and co-simulation library
# =============================================================================

ROOT      := $(abspath ..)
TIMER_DIR ?= $(ROOT)/build/timer
COSIM_DIR ?= $(ROOT)/build/cosim

COSIM_LIB := $(COSIM_DIR)/booster_timer_cosim.so
CELLS_DIR := $(ROOT)/build/timer
CELLS_NET := $(CELLS_DIR)/booster_timer_cells.sp
SOURCES   := $(CURDIR)/booster_timer_cosim.v $(CURDIR)/booster_timer.sv
MODEL_VA  := $(ROOT)/model/bigbandlna.va
DECK      := $(ROOT)/benches/timer_model.sp
TONE_HZ   := 18e9

.PHONY: all timer cosim cells clean

all: cosim timer cells

# ---- timer bench --------------------------------------------------------------
# The Icarus testbench runs first, then benches/timer_model.sp co-simulates
# the timer with the behavioural model. Both the d_cosim library and the model
# are built in TIMER_DIR from this tree's sources, so a patched copy of the
# project simulates its own RTL. measure.timer prints one "failures = N" for
# both. A step that fails stops make with a non-zero exit, and no count is
# printed.
TIMER_RUN  := $(abspath $(TIMER_DIR))
TIMER_LOGS := icarus.log cosim.log openvaf.log ngspice.log timer_model_waves.txt

timer:
	@mkdir -p $(TIMER_RUN)
	@cd $(TIMER_RUN) && rm -f $(TIMER_LOGS)
	@iverilog -g2012 -Wall -Wno-timescale -o $(TIMER_RUN)/booster_timer_tb.vvp \
	    booster_timer.sv booster_timer_tb.sv
	@vvp -n $(TIMER_RUN)/booster_timer_tb.vvp > $(TIMER_RUN)/icarus.log
	@$(MAKE) --no-print-directory cosim COSIM_DIR=$(TIMER_RUN)/cosim > $(TIMER_RUN)/cosim.log 2>&1 \
	    || { tail -20 $(TIMER_RUN)/cosim.log >&2; exit 1; }
	@openvaf $(MODEL_VA) -o $(TIMER_RUN)/bigbandlna.osdi > $(TIMER_RUN)/openvaf.log 2>&1 \
	    || { cat $(TIMER_RUN)/openvaf.log >&2; exit 1; }
	@cd $(TIMER_RUN) && OMP_NUM_THREADS=1 ngspice -b $(DECK) > ngspice.log 2>&1 \
	    || { tail -20 ngspice.log >&2; exit 1; }
	@cd $(ROOT) && python3 -m measure.timer --frequency $(TONE_HZ) --icarus $(TIMER_RUN)/icarus.log \
	    --ngspice $(TIMER_RUN)/ngspice.log $(TIMER_RUN)/timer_model_waves.txt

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
