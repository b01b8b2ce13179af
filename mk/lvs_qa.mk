# LVS-side QA targets

LVS_QA_DECK := $(PYTHON) -m lullgate.decks.lvs_qa
LVS_QA_EXTRACT := $(PYTHON) -m lullgate.decks.kit_lvs
LVS_QA_BUILD := build/decks/lvs_qa
LVS_QA_OWN_LVS := $(LVS_QA_BUILD)/lullgate-lvs
LVS_QA_KIT_LVS := $(LVS_QA_BUILD)/sg13g2_stdcell-lvs
LVS_QA_REPORT := $(LVS_QA_BUILD)/lullgate.txt
LVS_QA_KIT_REPORT := $(LVS_QA_BUILD)/sg13g2_stdcell.txt
LVS_QA_ALL_REPORT := $(LVS_QA_BUILD)/sg13g2_stdcell-all.txt
LVS_QA_SUMMARY := doc/reports/lvs-qa-sg13g2_stdcell.txt
LVS_QA_JOBS ?= $(shell nproc)

# The seven kit cells of library.abuts in signoff/lullgate.toml
LVS_QA_KIT_SAMPLE := sg13g2_nand2_1 sg13g2_dfrbpq_1 sg13g2_fill_1 sg13g2_or2_1 sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_mux4_1

# Every top cell of the kit's GDS, read only when a recipe needs it
LVS_QA_KIT_ALL = $(shell $(LVS_QA_EXTRACT) --gds $(KIT_GDS) --list)

.PHONY: deck-lvs-qa deck-lvs-qa-kit lvs-qa-kit-report

# Extract each cell with the kit's LVS deck: an own cell from its GDS, a kit cell from the kit's GDS,
# compared with the kit's CDL so that the report can use its net names. The database is written last.
$(LVS_QA_OWN_LVS)/%.lvsdb: build/gds/%.gds lullgate/decks/kit_lvs.py | $(SETUP)
	$(LVS_QA_EXTRACT) --gds $< --cell $* --out $(@D)

$(LVS_QA_KIT_LVS)/%.lvsdb: lullgate/decks/kit_lvs.py | $(SETUP)
	$(LVS_QA_EXTRACT) --gds $(KIT_GDS) --cell $* --reference $(KIT_CDL) --out $(@D)

# Gate on the own library, after extracting its cells in parallel
deck-lvs-qa: $(GDS) $(NODES) | $(SETUP)
	$(MAKE) --no-print-directory -j$(LVS_QA_JOBS) $(CELLS:%=$(LVS_QA_OWN_LVS)/%.lvsdb)
	$(LVS_QA_DECK) --library lullgate --gds $(GDS) --nodes build/cells --lvs $(LVS_QA_OWN_LVS) \
		--schematic 'cells/{cell}/{cell}.spice' --table $(TABLE) --out $(LVS_QA_REPORT)

# Report the kit sample without gating on its findings. Exit 1 only means that kit cells have findings,
# so it passes. Python also exits 1 when the module fails to import, so the report must exist as well.
deck-lvs-qa-kit: | $(SETUP)
	$(MAKE) --no-print-directory -j$(LVS_QA_JOBS) $(LVS_QA_KIT_SAMPLE:%=$(LVS_QA_KIT_LVS)/%.lvsdb)
	rm -f $(LVS_QA_KIT_REPORT)
	status=0; $(LVS_QA_DECK) --library sg13g2_stdcell --gds $(KIT_GDS) --cells $(subst $(EMPTY) $(EMPTY),$(COMMA),$(LVS_QA_KIT_SAMPLE)) \
		--lvs $(LVS_QA_KIT_LVS) --schematic $(KIT_CDL) --table $(TABLE) --out $(LVS_QA_KIT_REPORT) || status=$$?; \
	if [ $$status -eq 1 ]; then echo "deck-lvs-qa-kit: kit cells with findings (reported, not gated)"; fi; \
	[ $$status -le 1 ] && [ -f $(LVS_QA_KIT_REPORT) ]

# Summarise all kit cells into the committed report, as part of make kit-report
kit-report: lvs-qa-kit-report

lvs-qa-kit-report: | $(SETUP)
	$(MAKE) --no-print-directory -j$(LVS_QA_JOBS) $(LVS_QA_KIT_ALL:%=$(LVS_QA_KIT_LVS)/%.lvsdb)
	rm -f $(LVS_QA_ALL_REPORT)
	status=0; $(LVS_QA_DECK) --library sg13g2_stdcell --gds $(KIT_GDS) --lvs $(LVS_QA_KIT_LVS) --schematic $(KIT_CDL) \
		--table $(TABLE) --out $(LVS_QA_ALL_REPORT) --summary $(LVS_QA_SUMMARY) || status=$$?; \
	[ $$status -le 1 ] && [ -f $(LVS_QA_ALL_REPORT) ]
