# lullgate-decks build and test

# Python of the project, in its own venv unless PYTHON is given on the command line
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/installed
HOST_PYTHON ?= python3
PYTHON := $(VENV_PYTHON)
SETUP := $(if $(filter $(VENV_PYTHON),$(PYTHON)),$(VENV_STAMP))

TABLE := rules/sg13g2_ncl.yaml
GATES := TH23_1 TH34W2_1 TH22R_1 TH22_1 TH22_2 TH33_1 TH23S_1
SYNCHRONISERS := SYNC2R_1 SYNC3R_1 RSTSYNC_1
CELLS := $(GATES) $(SYNCHRONISERS)
C_ELEMENTS := TH22_1 TH22_2 TH33_1  # gates drawn by lullgate/celement.py
KIT_GDS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_RULES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
TIMED := scripts/timed

GDS := $(CELLS:%=build/gds/%.gds)
NODES := $(CELLS:%=build/cells/%.nodes.yaml)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# Corners of the Liberty files, typical first, each named as in its file (corner_VDD_TEMP).
# signoff/lullgate.toml repeats them, because signoff reads nothing else, and a test holds the two equal.
LIBERTY_CORNERS := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C
CORNERS := $(foreach corner,$(LIBERTY_CORNERS),$(firstword $(subst _, ,$(corner))))
LIBS := $(LIBERTY_CORNERS:%=build/lib/lullgate_%.lib)
COMMITTED_LIBS := $(LIBERTY_CORNERS:%=lib/lullgate_%.lib)
EMPTY :=
COMMA := ,
CELL_LIST := $(subst $(EMPTY) $(EMPTY),$(COMMA),$(CELLS))

.PHONY: all venv help table cells lef extract lib views pictures measure test unit signoff pending clean constraints wake compare compare-gates celement study
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# Stop at once, naming PDK_ROOT, when a goal needs the kit and it is not set
KIT_GOALS := all measure extract lib views pictures test unit signoff constraints wake compare compare-gates celement study block block-tb block-sta \
	deck-template-kit deck-state-node-kit kit-report build/extracted/% build/lib/% \
	deck-lvs-qa deck-lvs-qa-kit lvs-qa-kit-report build/decks/lvs_qa/% deck-abutment-kit abutment-kit-report
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter $(KIT_GOALS),$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2)
endif
endif

all: venv table cells lef lib

# Set-up
# Install only through the stamp, which .ci/run builds with make venv, so that nothing is installed twice
venv: $(SETUP)

$(VENV_STAMP): requirements.txt pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --progress-bar off -r requirements.txt
	$(VENV_PYTHON) -m pip install --progress-bar off --no-deps -e .
	touch $@

# List the targets of the README
help:
	@echo "make                      make .venv, then draw, extract and characterise the cells at $(CORNERS)"
	@echo "make test                 build, then run the unit tests, benches, routed block, decks and signoff"
	@echo "make venv                 make .venv from requirements.txt and install the package into it"
	@echo "make help                 print this list"
	@echo "make views                copy the built LEF and Liberty over the committed ones and write the datasheet"
	@echo "make pictures             draw each cell's built GDS into doc/cells/ for the datasheet"
	@echo "make measure              measure the kit again into the generated sections of the rule table"
	@echo "make modelcheck           check every gate's Verilog model against its threshold definition"
	@echo "make staticpath           settle every gate's schematic in each legal state and fail on a path from VDD to VSS"
	@echo "make constraints          judge the synchronisers' setup, hold, recovery and removal"
	@echo "make wake                 judge the wake gap of TH23S_1 in Liberty past and short of its value"
	@echo "make compare              compare the synchronisers with chains of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1, then make compare-gates"
	@echo "make compare-gates        compare TH34W2_1, TH33_1, TH22R_1 and TH23S_1 with TH23_1 and sg13g2_dfrbp_1 into doc/reports/"
	@echo "make celement             compare TH22_1 with a C-element of kit cells into doc/reports/celement-TH22_1.txt"
	@echo "make study                run the full upset study of every cell and sg13g2_dfrbp_1 into doc/reports/"
	@echo "make kit-report           run the template deck and the LVS-side QA on all kit cells, and the kit abutment run, into doc/reports/"
	@echo "make deck-template        run the template deck on the own cells (gated)"
	@echo "make deck-template-kit    run the template deck on seven kit cells (reported)"
	@echo "make deck-state-node      run the state-node deck on the own cells (gated)"
	@echo "make deck-state-node-kit  run the state-node deck on sg13g2_dfrbp_1 through the kit's LVS (reported)"
	@echo "make deck-lvs-qa          run the LVS-side QA of body ties and keepers on the own cells (gated)"
	@echo "make deck-lvs-qa-kit      run the LVS-side QA on seven kit cells (reported)"
	@echo "make abutment-report      read signoff's abutment check after signoff run"
	@echo "make deck-abutment-kit    run the kit's DRC on the kit cells of library.abuts laid against each other (reported)"
	@echo "make block                check the views and place and route the block into build/block/ (needs FLOW_HOME)"
	@echo "make block-tb             run the four-phase testbench of the block on the Verilog models"
	@echo "make block-sta            time the routed block's clock domain with OpenSTA at $(CORNERS)"

# Check the kit's files once before extraction and characterisation start
.PHONY: kit-extract kit-char kit-study
kit-extract kit-char kit-study: | $(SETUP)
	@$(PYTHON) -m lullgate.kit $(@:kit-%=%)

# Rule table
table: | $(SETUP)
	$(PYTHON) -m lullgate.table $(TABLE)

measure: | $(SETUP)
	$(PYTHON) -m lullgate.measure --gds $(KIT_GDS) --rules $(KIT_RULES) --out $(TABLE)

# Cells
cells: $(GDS)

# Remove the old views first, so that a generator that fails before writing leaves none for signoff to judge
build/gds/%.gds build/cells/%.nodes.yaml: cells/$$*/$$*.py $(TABLE) lullgate/layout.py lullgate/table.py lullgate/kit.py | $(SETUP)
	rm -f build/gds/$*.gds build/cells/$*.nodes.yaml
	$(PYTHON) cells/$*/$*.py --table $(TABLE) --gds build/gds/$*.gds --nodes build/cells/$*.nodes.yaml

# Redraw the cells of a shared generator when it changes
$(foreach cell,$(SYNCHRONISERS),build/gds/$(cell).gds build/cells/$(cell).nodes.yaml): lullgate/flop.py
$(foreach cell,$(C_ELEMENTS),build/gds/$(cell).gds build/cells/$(cell).nodes.yaml): lullgate/celement.py

# Views
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice cells/$$*/$$*.v lullgate/lef.py lullgate/spice.py lullgate/kit.py | $(SETUP)
	$(PYTHON) -m lullgate.lef --gds build/gds/$*.gds --spice cells/$*/$*.spice --verilog cells/$*/$*.v --out $@

# Extraction and characterisation
extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice | kit-extract
	signoff extract signoff/lullgate.toml $*

lib: $(LIBS)

$(LIBS): build/lib/lullgate_%.lib: $(EXTRACTED) $(LEF) lullgate/char/*.py lullgate/wake.py lullgate/threshold.py lullgate/spice.py lullgate/kit.py | $(SETUP) kit-char
	$(PYTHON) -m lullgate.char --corner $(firstword $(subst _, ,$*)) --cells $(CELL_LIST) --out $@

# Constraint benches of the synchronisers, judged by the project
constraints: $(foreach cell,$(SYNCHRONISERS),build/extracted/$(cell).spice) signoff/constraint-points | $(SETUP)
	for corner in $(LIBERTY_CORNERS); do \
		$(PYTHON) -m lullgate.constraints --lib lib/lullgate_$$corner.lib --corner $${corner%%_*} --points signoff/constraint-points || exit 1; \
	done

# Wake gap of the sleep-gated gate, judged by the project
WAKE_CHECKS := $(LIBERTY_CORNERS:%=wake-%)
.PHONY: $(WAKE_CHECKS)

wake: $(WAKE_CHECKS)

$(WAKE_CHECKS): wake-%: build/extracted/TH23S_1.spice | $(SETUP)
	$(PYTHON) -m lullgate.wake check --lib lib/lullgate_$*.lib --corner $(firstword $(subst _, ,$*))

# Comparison of the synchronisers with kit flip-flops in series
KIT_FLOPS := sg13g2_dfrbp_1 sg13g2_dfrbpq_1

$(KIT_FLOPS:%=build/extracted/%.spice): | kit-extract
	signoff extract signoff/lullgate.toml $(@:build/extracted/%.spice=%)

compare: $(foreach cell,$(SYNCHRONISERS) $(KIT_FLOPS),build/extracted/$(cell).spice) | $(SETUP)
	$(PYTHON) -m lullgate.char.compare --corner tt
	$(PYTHON) -m lullgate.char.compare --corner ss

# Comparison of the gates without a kit counterpart with TH23_1 and sg13g2_dfrbp_1, critical charge from the study once it is written
UPSET_REPORT := $(firstword $(wildcard doc/reports/upset.txt) doc/reports/upset-bench.txt)

compare: compare-gates

compare-gates: $(EXTRACTED) build/extracted/sg13g2_dfrbp_1.spice $(LEF) $(LIBS) | $(SETUP)
	$(PYTHON) -m lullgate.char.gates --cells $(CELL_LIST) --corners tt,ss \
		--liberty tt=build/lib/lullgate_tt_1p20V_25C.lib --liberty ss=build/lib/lullgate_ss_1p08V_125C.lib \
		--upset $(UPSET_REPORT) --report doc/reports/compare-gates.txt

# Comparison of TH22_1 with a C-element of sg13g2_o21ai_1, sg13g2_a21oi_1 and two sg13g2_inv_1
KIT_GATES := sg13g2_o21ai_1 sg13g2_a21oi_1 sg13g2_inv_1

$(KIT_GATES:%=build/extracted/%.spice): | kit-extract
	signoff extract signoff/lullgate.toml $(@:build/extracted/%.spice=%)

celement: build/extracted/TH22_1.spice build/lef/TH22_1.lef build/lib/lullgate_tt_1p20V_25C.lib \
		$(KIT_GATES:%=build/extracted/%.spice) | $(SETUP)
	$(PYTHON) -m lullgate.char.celement --corners tt,ss --liberty tt=build/lib/lullgate_tt_1p20V_25C.lib \
		--report doc/reports/celement-TH22_1.txt

# Full upset study, outside CI because it takes hours on eight cores: one report a cell, then a summary of them
STUDY_PARTS := $(foreach cell,$(CELLS) sg13g2_dfrbp_1,doc/reports/upset/$(cell).txt)

study: $(STUDY_PARTS) | $(SETUP)
	$(PYTHON) -m lullgate.upset --summary $(STUDY_PARTS) --report doc/reports/upset.txt

doc/reports/upset/%.txt: build/extracted/%.spice | $(SETUP) kit-study
	$(PYTHON) -m lullgate.upset --study --cells $* --corners tt,ss --out build/study --report $@

# Copy the built views over the committed ones, then write the specify blocks and the datasheet from them
views: lef lib
	cp $(LEF) lef/
	cp $(LIBS) lib/
	$(MAKE) --no-print-directory specify
	$(MAKE) --no-print-directory pictures
	$(PYTHON) -m lullgate.datasheet

# Draw the cells for the datasheet with the kit's layer colours
pictures: $(GDS) | $(SETUP)
	$(PYTHON) -m lullgate.pictures --gds $(GDS) --out doc/cells

# Tests and sign-off. The corners are characterised side by side and beside the unit tests, which read only
# the committed views and the extracted netlists, so that the last jobs of one share the cores with another.
test: venv
	rm -f build/stage-times.txt
	$(TIMED) build -- $(MAKE) --no-print-directory table cells lef
	$(TIMED) extract -- $(MAKE) --no-print-directory extract
	$(TIMED) char-unit -- $(MAKE) --no-print-directory -j$(words $(LIBS) unit) lib unit
	$(TIMED) models -- $(MAKE) --no-print-directory modelcheck staticpath
	$(TIMED) constraints -- $(MAKE) --no-print-directory -j$(words $(WAKE_CHECKS) constraints) constraints wake
	$(TIMED) block -- $(MAKE) --no-print-directory block block-tb block-sta
	$(TIMED) decks -- $(MAKE) --no-print-directory deck-template deck-template-kit deck-state-node deck-state-node-kit \
		deck-lvs-qa deck-lvs-qa-kit deck-abutment-kit
	$(TIMED) signoff -- signoff run signoff/lullgate.toml
	$(TIMED) abutment -- $(MAKE) --no-print-directory abutment-report
	@$(MAKE) --no-print-directory pending

unit: | $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/lullgate.toml

pending:
	@echo "== signoff/pending: open items"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build

include mk/template.mk mk/abutment.mk mk/models.mk mk/block.mk mk/state_node.mk mk/lvs_qa.mk
