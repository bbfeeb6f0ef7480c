# =============================================================================
# Makefile  Build, benches and sign-off of bigbandlna
# =============================================================================

VARIANTS := single diff
VARIANT  ?= single
CORNERS  := tt slow slow_cold fast
CORNER   ?= tt
TEMP    ?=
JOBS    ?= $(shell nproc)
VENV    := .venv
PYTHON  := $(VENV)/bin/python
BENCHES := stagger sp nf wake stress pd power startup loop tone supply_step model two_tone mode_change
GAINS    := high low
GAIN     ?= high

# Each variant has its own configuration and benches; the differential
# version runs only what its output stage changes.
CONFIG_single  := signoff/bigbandlna.toml
CONFIG_diff    := signoff/bigbandlna_diff.toml
BENCHES_single := stagger sp nf wake stress pd power startup loop tone supply_step model two_tone mode_change
BENCHES_diff   := sp nf two_tone wake pd power startup loop
# The RF benches take GAIN=low: sp then runs the sp_low bench, which gives the
# low-gain figures and the step, and the others hold gain_lo high.
GAIN_BENCHES   := sp nf tone two_tone supply_step power
CONFIG         := $(CONFIG_$(VARIANT))
PYTHON_EXE ?= /opt/eda/bin/python3
GDS     := build/layout/core.gds
BLOCKS  := core bias booster power_switch level_shifter gain_switch
MERGED  := $(filter-out core,$(BLOCKS))
OSDI    := build/model/bigbandlna.osdi

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv cosim cells osdi extract timer-test test check signoff corner variant gain $(BENCHES) crossings selfheat model-records wake-phases flow layout drc lvs pex plot datasheet clean

all: build

# ---- set-up -------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: venv cosim cells osdi extract

cosim:
	$(MAKE) -C rtl cosim

cells:
	$(MAKE) -C rtl cells

# The model is compiled afresh when its source changes; `make model` also
# runs its bench at CORNER.
osdi: $(OSDI)

$(OSDI): model/bigbandlna.va
	@mkdir -p $(dir $@)
	rm -f $@
	openvaf $< -o $@
	test -f $@

timer-test: venv
	$(MAKE) -s -C rtl timer

# ---- benches ------------------------------------------------------------------
corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac

gain:
	@case " $(GAINS) " in *" $(GAIN) "*) ;; \
	  *) echo "unknown gain '$(GAIN)'; the gains are: $(GAINS)" >&2; exit 2 ;; esac
	@case "$(GAIN) $(GAIN_BENCHES) " in high*|*" $(MAKECMDGOALS) "*) ;; \
	  *) echo "GAIN=low is for the benches $(GAIN_BENCHES)" >&2; exit 2 ;; esac

variant:
	@case " $(VARIANTS) " in *" $(VARIANT) "*) ;; \
	  *) echo "unknown variant '$(VARIANT)'; the variants are: $(VARIANTS)" >&2; exit 2 ;; esac

$(BENCHES): corner variant gain
	@case " $(BENCHES_$(VARIANT)) " in *" $@ "*) ;; \
	  *) echo "the $(VARIANT) variant has no bench '$@'; its benches are: $(BENCHES_$(VARIANT))" >&2; exit 2 ;; esac
	$(MAKE) build
	signoff sim $(CONFIG) $(if $(filter low,$(GAIN)),$(if $(filter sp,$@),sp_low,$@ --at gain_lo_on=1),$@) \
	  --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) -j $(JOBS) --out build/sim/$(VARIANT)/$(GAIN)/$@

# ---- records outside CI -------------------------------------------------------
# The records configuration sits below signoff/, so the sign-off loop skips it.
RECORDS          := signoff/extra/records.toml

# The crossings of the specification's ranges: the shortest bench of each block
# at each case of signoff/extra/crossings.toml, without mismatch samples.
CROSSINGS        := signoff/extra/crossings.toml
CROSSING_CASES   ?= fast_hot_low,slow_bcs_rc_cold,slow_bcs_rc_hot,fast_wcs_rc_cold,fast_wcs_rc_hot
CROSSING_BENCHES ?= sp nf tone startup loop pd stress wake supply_step model
CROSSINGS_RUN    := signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CASES) --samples 0

# signoff sim ends with a failing status when a row is missed; the table is
# written all the same, names the misses, and the target then fails with it.
crossings: build
	status=0; $(CROSSINGS_RUN) -j $(JOBS) --out build/sim/crossings || status=$$?; \
	mkdir -p build/records && \
	$(PYTHON) -m measure.crossings build/sim/crossings/spec/values.csv --config $(CROSSINGS) \
	  --cases $(CROSSING_CASES) --run "$(CROSSINGS_RUN)" > build/records/crossings.rst.part && \
	mv build/records/crossings.rst.part build/records/crossings.rst && \
	cat build/records/crossings.rst && exit $$status

# The bias helper's self-heating: the operating point of the whole circuit as
# drawn (selft=0 on XQh) and with selft=1 on XQh, in a copy of the project
# under build/selfheat/on, at tt, slow, slow_cold and fast.
SELFHEAT_RUN := signoff sim $(RECORDS) selfheat --corner tt,slow,slow_cold,fast --samples 0 --schematic

selfheat: build
	rm -rf build/selfheat && mkdir -p build/selfheat/on
	$(SELFHEAT_RUN) -j $(JOBS) --out build/selfheat/off > build/selfheat/off.txt
	git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t build/selfheat/on
	mkdir -p build/selfheat/on/build && cp -r build/layout build/cosim build/timer build/selfheat/on/build/
	sed -i 's/^\(XQh .*npn13G2  Nx=2  selft=\)0 /\11 /' build/selfheat/on/circuit/bias.sp
	grep -q '^XQh .*selft=1 ' build/selfheat/on/circuit/bias.sp
	cd build/selfheat/on && $(SELFHEAT_RUN) -j $(JOBS) --out build/sim > ../on.txt
	grep -h '^selfheat' build/selfheat/off.txt | sed 's/^/off: /'
	grep -h '^selfheat' build/selfheat/on.txt | sed 's/^/on:  /'

# The model refitted at 12, 15, 21 and 24 GHz beside the bench named model at
# 18 GHz, at every corner; the records go to doc/records/ and are committed.
MODEL_BAND    := 12 15 21 24
MODEL_RUN     := signoff sim $(RECORDS) model $(MODEL_BAND:%=model_%) --corner tt,slow,slow_cold,fast --samples 0
MODEL_RECORD  := make model-records at $(shell git describe --always --dirty)

# signoff sim exits with 1 when a row is missed, so its status is not
# taken. A model run that failed writes no model_parameters.csv, which
# records.py refuses.
model-records: build
	-$(MODEL_RUN) -j $(JOBS) --out build/sim/model-records
	mkdir -p doc/records
	$(PYTHON) model/records.py band build/sim/model-records --frequencies 12 15 18 21 24 \
	  --run "$(MODEL_RECORD)" --out doc/records/model_iip3_band.csv
	$(PYTHON) model/records.py compression build/sim/model-records \
	  --run "$(MODEL_RECORD)" --out doc/records/model_compression.csv
	cat doc/records/model_iip3_band.csv

# The wake bench at one en phase a run, across one clock period at slow_cold
# and fast; the table goes to doc/records/ and is committed.
WAKE_PHASES       ?= 5.2n,5.8n,6.3n,7.0n,7.6n,8.3n,9.0n,9.8n
WAKE_PHASE_RUN    := signoff sim $(RECORDS) wake_phase --corner slow_cold,fast --samples 0 --at ten=$(WAKE_PHASES)
WAKE_PHASE_RECORD := make wake-phases at $(shell git describe --always --dirty)

wake-phases: build
	$(WAKE_PHASE_RUN) -j $(JOBS) --out build/sim/wake-phases
	mkdir -p doc/records
	$(PYTHON) -m measure.wake_phases build/sim/wake-phases/spec/values.csv --period 5 \
	  --run "$(WAKE_PHASE_RECORD)" --netlist "core extracted by Magic, other blocks schematic" \
	  --out doc/records/wake_phases.csv
	cat doc/records/wake_phases.csv

# ---- timer place and route -----------------------------------------------------
flow: venv
	flow/timer.sh build/flow

# ---- layout of the drawn blocks ---------------------------------------------------
# Every GDS is always drawn afresh from its script, so a patched script is seen.
layout:
	@command -v $(PYTHON_EXE) >/dev/null 2>&1 || \
	  { echo "make layout: PYTHON_EXE=$(PYTHON_EXE) is not there; point it to a Python with KLayout's klayout module" >&2; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	  { echo "make layout: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	@for block in $(BLOCKS); do \
	  echo "$(PYTHON_EXE) layout/$$block.py build/layout/$$block.gds"; \
	  $(PYTHON_EXE) layout/$$block.py build/layout/$$block.gds || exit 1; \
	done

# Magic writes each MOS finger as a device of its own. The blocks with MOS
# arrays are simulated from a copy with the fingers of each array merged into
# one device, which every configuration names as the cell's extracted netlist.
# Each block's own configuration is told to take Magic's netlist here, and
# the power switch's to leave out the wire resistance of its own row, which
# would keep every finger apart.
EXTRACT_FLAGS_bias          := -D merged=
EXTRACT_FLAGS_booster       := -D merged=
EXTRACT_FLAGS_level_shifter := -D merged=
EXTRACT_FLAGS_power_switch  := -D parasitics=c
EXTRACT_FLAGS_gain_switch   := -D merged=

extract: layout venv
	@set -e; $(foreach block,$(MERGED), \
	  echo "signoff extract signoff/$(block).toml $(block) $(EXTRACT_FLAGS_$(block))"; \
	  signoff extract signoff/$(block).toml $(block) $(EXTRACT_FLAGS_$(block)) > build/layout/$(block).extract.log 2>&1 || \
	    { cat build/layout/$(block).extract.log; exit 1; }; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$(block).spice build/extracted/$(block).merged.spice;)

drc lvs: layout
	signoff run signoff/core.toml --only $@

pex: layout
	signoff extract signoff/core.toml core

plot: layout
	$(PYTHON_EXE) layout/plot_core.py $(GDS) doc/core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout doc/layout.png

# ---- datasheet ------------------------------------------------------------------
# The figures come from the last sign-off runs of both variants, which are
# made first when either is missing. DATASHEET_RUN and DIFF_DATASHEET_RUN name
# those runs; set them by hand when a run is older than the checkout.
SIGNOFF_RUN        := build/signoff/bigbandlna
DIFF_RUN           := build/signoff/bigbandlna_diff
DIFF_NETLIST       := circuit/bigbandlna_diff.sp
DATASHEET_RUN      ?= make signoff at $(shell git describe --always --dirty)
DIFF_DATASHEET_RUN ?= $(DATASHEET_RUN)

datasheet: venv
	@test -f $(SIGNOFF_RUN)/spec/values.csv && test -f $(DIFF_RUN)/spec/values.csv || $(MAKE) signoff
	$(PYTHON) -m measure.plots $(SIGNOFF_RUN) --out doc --diff-run $(DIFF_RUN) --diff-config $(CONFIG_diff)
	$(PYTHON) -m measure.datasheet $(SIGNOFF_RUN) --run "$(DATASHEET_RUN)" \
	  --diff-run $(DIFF_RUN) --diff-config $(CONFIG_diff) --diff-netlist $(DIFF_NETLIST) \
	  --diff-run-text "$(DIFF_DATASHEET_RUN)" --out doc/datasheet.md

# ---- tests and sign-off ---------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side at one priority, so that every run
# keeps its share of the cores and none waits into its time-out, which counts
# wall-clock minutes; each log is printed when all have ended. Their work
# keeps every core busy to the end, so it, and not the order, sets the length
# of the run.
signoff: build
	@mkdir -p build/signoff
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/signoff/$$name.log"; \
	  signoff run $$config -j $(JOBS) > build/signoff/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	exit $$status

# The tests run beside the sign-off, which keeps every core busy anyway, and
# their log is printed after it.
check: venv
	@mkdir -p build
	@$(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tested=$$?; cat build/test.log; \
	[ $$tested -eq 0 ] || echo "make check: the tests failed" >&2; \
	[ $$status -eq 0 ] && [ $$tested -eq 0 ]

clean:
	rm -rf build
