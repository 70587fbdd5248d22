# ------------------------------------------------------------------
# Makefile    library build, characterisation and sign-off
# ------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

# The flip-flop takes the longest to generate, so it comes first and starts at once
# under make -j, beside the other cells in turn.
CELLS   := idv_dfftmr_1 idv_mai3_1 idv_maj3_1 idv_tfilt_s_1
CORNERS := tt ss

# cells with timing and power views, the flip-flop first because its searches take longest
MODEL_CELLS := idv_dfftmr_1 idv_mai3_1 idv_maj3_1 idv_tfilt_s_1

VENV        := .venv
PYTHON      := $(VENV)/bin/python
STAMP       := $(VENV)/installed.stamp
STEP        := tools/step.sh
CONFIG      := signoff/identicalvoter.toml
PENDING     := signoff/pending
SIGNOFF_LOG := build/signoff.log

BLOCK_CONFIG  := block/config.mk
BLOCK_WORK    := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/shuttle/base
BLOCK_SLACK   := $(BLOCK_WORK)/slack.txt
BLOCK_EARLY   := $(BLOCK_WORK)/early
REGISTERS     := idv_dfftmr_1

COMPARE_CELLS   := idv_maj3_1 idv_mai3_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_a21o_1 idv_dfftmr_1 sg13g2_dfrbp_1
COMPARE_REPORT  := doc/reports/voters_vs_kit.md
FLIPFLOP_REPORT := doc/reports/flipflop_vs_kit.md
UPSET_REPORT    := doc/reports/upsets_dfftmr.md

export STEP_TIMES := build/steps.txt

CELL_TARGETS := $(addprefix cell-,$(CELLS))

.PHONY: all lib block unit signoff compare compare-netlists compare-reports bench-generate test $(CELL_TARGETS)

# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

all: $(CELL_TARGETS)

# Each cell writes only its own files under build/, so the cells build in parallel under -j.
$(CELL_TARGETS): cell-%: $(STAMP)
	$(STEP) $@ $(PYTHON) -m identicalvoter.layout.build $* --build build

# ------------------------------------------------------------------
# Timing and power views
# ------------------------------------------------------------------

# Run after all, on the GDS that it leaves. Each corner keeps every core busy, so the
# corners run one after the other.
lib: $(STAMP)
	$(STEP) extract signoff extract $(CONFIG) $(MODEL_CELLS)
	for corner in $(CORNERS); do \
	    $(STEP) characterise-$$corner $(PYTHON) -m identicalvoter.models.characterise --corner $$corner $(MODEL_CELLS); \
	done
	$(STEP) verilog $(PYTHON) -m identicalvoter.models.verilog $(MODEL_CELLS)

# ------------------------------------------------------------------
# Shuttle block
# ------------------------------------------------------------------

# Run after lib, on the LEF, GDS and Liberty that all and lib leave. The flow starts from
# an empty folder, so that a failed run leaves no routed block behind. Its own make runs
# one job at a time, because under -j it looks for a floorplan file before writing it.
# Its tools take the cores that NUM_CORES gives them. The detailed routing then runs
# again to its third pass, whose violations must keep clear of every register's pins.
block: $(STAMP)
	rm -rf $(BLOCK_WORK)
	$(STEP) block $(MAKE) -j 1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) WORK_HOME=$(abspath $(BLOCK_WORK))
	$(STEP) instances $(PYTHON) -m identicalvoter.block.instances $(BLOCK_RESULTS)/1_2_yosys.v \
	    $(BLOCK_RESULTS)/6_final.v --liberty build/lib/tt/identicalvoter_tt.lib --top shuttle
	$(STEP) slack bash -o pipefail -c '$(PYTHON) -m identicalvoter.block.slack $(BLOCK_RESULTS) \
	    --flow-home $(FLOW_HOME) --top shuttle | tee $(BLOCK_SLACK)'
	mkdir -p $(BLOCK_EARLY)
	$(STEP) early-drc bash -c 'EARLY_ODB=$(BLOCK_RESULTS)/5_1_grt.odb EARLY_REPORT=$(BLOCK_EARLY)/drc.rpt \
	    EARLY_PINS=$(BLOCK_EARLY)/pins.txt EARLY_MASTERS="$(REGISTERS)" \
	    openroad -threads $$(nproc) -exit block/early_drc.tcl > $(BLOCK_EARLY)/openroad.log'
	$(STEP) early-pins $(PYTHON) -m identicalvoter.block.early_drc $(BLOCK_EARLY)/drc.rpt $(BLOCK_EARLY)/pins.txt \
	    --flow-log $(BLOCK_WORK)/logs/ihp-sg13g2/shuttle/base/5_2_route.log --early-log $(BLOCK_EARLY)/openroad.log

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

# Only PASS and OPEN are accepted. Any other last line, or none, fails the target. The
# upset report is written from the results that the bench upset_dfftmr leaves in the
# sign-off's folder, and a report that cannot be written fails the target too.
signoff:
	mkdir -p $(dir $(SIGNOFF_LOG))
	rm -f $(UPSET_REPORT)
	$(STEP) signoff bash -o pipefail -c 'signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_LOG)' || status=$$?; \
	verdict=$$(tail -n 1 $(SIGNOFF_LOG)); \
	echo "verdict: $$verdict"; \
	$(STEP) upset-report $(PYTHON) -m identicalvoter.studies.upsets report --report $(UPSET_REPORT) || report=$$?; \
	case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$(( $${status:-0} | $${report:-0} )) ;; \
	    *)                               exit 1 ;; \
	esac

# ------------------------------------------------------------------
# Comparison with the kit
# ------------------------------------------------------------------

# Run after all, on the GDS that it leaves. The old reports are removed first, so that a
# failed comparison leaves no report behind.
compare: compare-netlists
	$(MAKE) compare-reports

compare-netlists: $(STAMP)
	rm -f $(COMPARE_REPORT) $(FLIPFLOP_REPORT)
	$(STEP) compare-extract signoff extract $(CONFIG) $(COMPARE_CELLS)

compare-reports: $(STAMP)
	$(STEP) compare $(PYTHON) -m identicalvoter.studies.compare --report $(COMPARE_REPORT)
	$(STEP) compare-flipflop $(PYTHON) -m identicalvoter.studies.compare_flipflop --report $(FLIPFLOP_REPORT)

# ------------------------------------------------------------------
# Generator benchmark
# ------------------------------------------------------------------

# Not run by make test. Every cell is built with this tree's generator and with that of
# the baseline commit, and doc/reports/generator_speed.md is written. The builds take
# half the cores, because with one on every core of this host they ran up to twice as
# slow as alone.
bench-generate: $(STAMP)
	$(STEP) bench-generate $(PYTHON) -m identicalvoter.studies.generator_speed --workers $$(( ($$(nproc) + 1) / 2 ))

# ------------------------------------------------------------------
# Whole test
# ------------------------------------------------------------------

# Steps run side by side under -j where one of them leaves a core idle. The flip-flop's
# generation holds one core for longest, and the unit tests take the other while it does.
# The comparisons run beside the sign-off, whose faults rebuild the flip-flop on one
# core, and not beside the block, which keeps both cores busy. Their netlists are
# extracted before the sign-off starts, so that no two signoff commands run at once.
test:
	mkdir -p $(dir $(STEP_TIMES))
	rm -f $(STEP_TIMES)
	$(MAKE) unit all && $(MAKE) lib && $(MAKE) block && $(MAKE) compare-netlists && \
	    $(MAKE) signoff compare-reports || status=$$?; \
	echo; \
	echo "worst slack of the shuttle block, from $(BLOCK_SLACK)"; \
	cat $(BLOCK_SLACK) 2> /dev/null || echo "the block was not timed"; \
	echo; \
	echo "open items, from $(PENDING)"; \
	cat $(PENDING); \
	echo; \
	for step in compare:$(COMPARE_REPORT) compare-flipflop:$(FLIPFLOP_REPORT); do \
	    echo "comparison with the kit, from $${step#*:}"; \
	    if grep -q "^$${step%%:*} " $(STEP_TIMES) 2> /dev/null; then \
	        cat $${step#*:} 2> /dev/null || echo "$${step%%:*} wrote no report"; \
	    else \
	        echo "$${step%%:*} did not run"; \
	    fi; \
	    echo; \
	done; \
	echo "upset study, from $(UPSET_REPORT)"; \
	cat $(UPSET_REPORT) 2> /dev/null || echo "upset-report wrote no report"; \
	echo; \
	echo "step times"; \
	cat $(STEP_TIMES) 2> /dev/null || echo "no step ran"; \
	exit $${status:-0}
