# =============================================================================
# Makefile  Build, benches and sign-off of bigbandlna
# =============================================================================

CONFIG  := signoff/bigbandlna.toml
CORNERS := tt slow slow_cold fast
CORNER  ?= tt
TEMP    ?=
JOBS    ?= 4
VENV    := .venv
PYTHON  := $(VENV)/bin/python
BENCHES := stagger sp nf wake stress pd power startup loop

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build venv cosim test check signoff corner $(BENCHES) layout drc lvs pex model datasheet clean

all: build

# ---- set-up -------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

build: venv cosim

cosim:
	$(MAKE) -C rtl cosim

# ---- benches ------------------------------------------------------------------
corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac

$(BENCHES): corner build
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) -j $(JOBS) --out build/sim/$@

# ---- not built yet --------------------------------------------------------------
layout drc lvs pex model datasheet:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

# ---- tests and sign-off ---------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG) -j $(JOBS)

check: test signoff

clean:
	rm -rf build
