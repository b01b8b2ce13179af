# Abutment report

ABUTMENT_JSON := build/signoff/lullgate/report.json
ABUTMENT_TXT := build/decks/abutment/lullgate.txt

.PHONY: abutment-report

# Run it only after signoff run has finished, because every run empties build/signoff/lullgate/ first.
# Remove the old text so that a crash before writing never shows a stale report.
abutment-report: | $(SETUP)
	rm -f $(ABUTMENT_TXT)
	status=0; \
	$(PYTHON) -m lullgate.decks.abutment --report $(ABUTMENT_JSON) --library lullgate --out $(ABUTMENT_TXT) || status=$$?; \
	if [ -f $(ABUTMENT_TXT) ]; then cat $(ABUTMENT_TXT); fi; \
	exit $$status
