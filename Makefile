# ------------------------------------------------------------------
# Makefile    library build, unit tests and sign-off
# ------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

CELLS   := idv_mai3_1 idv_maj3_1
CORNERS := tt ss

VENV        := .venv
PYTHON      := $(VENV)/bin/python
STAMP       := $(VENV)/installed.stamp
STEP        := tools/step.sh
CONFIG      := signoff/identicalvoter.toml
PENDING     := signoff/pending
SIGNOFF_LOG := build/signoff.log

export STEP_TIMES := build/steps.txt

CELL_TARGETS := $(addprefix cell-,$(CELLS))

.PHONY: all unit signoff test $(CELL_TARGETS)

# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

all: $(CELL_TARGETS)

# Each cell writes only its own files under build/, so the cells build in parallel under -j.
$(CELL_TARGETS): cell-%: $(STAMP)
	$(STEP) $@ $(PYTHON) -m identicalvoter.layout.build $* --build build

# ------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------

$(PYTHON):
	python3 -m venv $(VENV)

$(STAMP): pyproject.toml | $(PYTHON)
	$(STEP) install $(PYTHON) -m pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------

# pytest exits with 5 when it collects no test, which fails here like any other error.
unit: $(STAMP)
	$(STEP) unit $(PYTHON) -m pytest -q tests/ || { \
	    status=$$?; \
	    if [ $$status -eq 5 ]; then echo "unit: pytest collected no test"; fi; \
	    exit $$status; }

# ------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------

# Only PASS and OPEN are accepted. Any other last line, or none, fails the target.
signoff:
	mkdir -p $(dir $(SIGNOFF_LOG))
	$(STEP) signoff bash -o pipefail -c 'signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_LOG)' || status=$$?; \
	verdict=$$(tail -n 1 $(SIGNOFF_LOG)); \
	echo "verdict: $$verdict"; \
	case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $${status:-0} ;; \
	    *)                               exit 1 ;; \
	esac

# ------------------------------------------------------------------
# Whole test
# ------------------------------------------------------------------

test:
	mkdir -p $(dir $(STEP_TIMES))
	rm -f $(STEP_TIMES)
	$(MAKE) unit && $(MAKE) all && $(MAKE) signoff || status=$$?; \
	echo; \
	echo "open items, from $(PENDING)"; \
	cat $(PENDING); \
	echo; \
	echo "step times"; \
	cat $(STEP_TIMES) 2> /dev/null || echo "no step ran"; \
	exit $${status:-0}
