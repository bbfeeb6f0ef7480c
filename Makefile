# =============================================================================
# Makefile  Build, benches and sign-off of bigbandlna
# =============================================================================

CONFIG  := signoff/bigbandlna.toml
CORNERS := tt slow slow_cold fast
CORNER  ?= tt
TEMP    ?=
JOBS    ?= $(shell nproc)
VENV    := .venv
PYTHON  := $(VENV)/bin/python
BENCHES := stagger sp nf wake stress pd power startup loop tone

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv cosim cells timer-test test check signoff corner $(BENCHES) two-tone layout drc lvs pex model datasheet clean

all: build

# ---- set-up -------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: venv cosim cells

cosim:
	$(MAKE) -C rtl cosim

cells:
	$(MAKE) -C rtl cells

timer-test:
	$(MAKE) -s -C rtl timer

# ---- benches ------------------------------------------------------------------
corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac

$(BENCHES): corner build
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) -j $(JOBS) --out build/sim/$@

# ---- records outside CI -------------------------------------------------------
# The records configuration sits below signoff/, so the sign-off loop skips it.
RECORDS          := signoff/extra/records.toml
TWO_TONE_CORNERS ?= tt,fast
TWO_TONE_RUN     := signoff sim $(RECORDS) tone two_tone --corner $(TWO_TONE_CORNERS)

two-tone: build
	$(TWO_TONE_RUN) -j $(JOBS) --out build/sim/two-tone
	mkdir -p build/records
	$(PYTHON) -m measure.iip3 table build/sim/two-tone/spec/values.csv \
	  --run "$(TWO_TONE_RUN)" > build/records/iip3.rst.part
	mv build/records/iip3.rst.part build/records/iip3.rst
	cat build/records/iip3.rst

# ---- not built yet --------------------------------------------------------------
layout drc lvs pex model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

# ---- tests and sign-off ---------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
