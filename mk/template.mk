# Template deck targets

TEMPLATE_DECK := $(PYTHON) -m lullgate.decks.template
TEMPLATE_KIT_SAMPLE := sg13g2_nand2_1,sg13g2_dfrbpq_1,sg13g2_fill_1,sg13g2_or2_1,sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_mux4_1
TEMPLATE_KIT_REPORT := build/decks/template/sg13g2_stdcell.txt
TEMPLATE_SAMPLE_REPORT := build/decks/template/sg13g2_stdcell-sample.txt

.PHONY: deck-template deck-template-kit kit-report

# Gate on the own library
deck-template: $(GDS) | $(SETUP)
	$(TEMPLATE_DECK) --library lullgate --gds $(GDS) --table $(TABLE) --out build/decks/template/lullgate.txt

# Report the kit without gating on its findings. Exit 1 only means that kit cells differ
# from the template, so it passes. Python also exits 1 when the module fails to import,
# so the report must exist as well.
deck-template-kit: | $(SETUP)
	rm -f $(TEMPLATE_SAMPLE_REPORT)
	status=0; $(TEMPLATE_DECK) --library sg13g2_stdcell --gds $(KIT_GDS) --cells $(TEMPLATE_KIT_SAMPLE) \
		--table $(TABLE) --out $(TEMPLATE_SAMPLE_REPORT) || status=$$?; \
	if [ $$status -eq 1 ]; then echo "deck-template-kit: kit cells differ from the template (reported, not gated)"; fi; \
	[ $$status -le 1 ] && [ -f $(TEMPLATE_SAMPLE_REPORT) ]

# Summarise all kit cells into the committed report
kit-report: | $(SETUP)
	rm -f $(TEMPLATE_KIT_REPORT)
	status=0; $(TEMPLATE_DECK) --library sg13g2_stdcell --gds $(KIT_GDS) --table $(TABLE) \
		--out $(TEMPLATE_KIT_REPORT) --summary doc/reports/template-sg13g2_stdcell.txt || status=$$?; \
	[ $$status -le 1 ] && [ -f $(TEMPLATE_KIT_REPORT) ]
