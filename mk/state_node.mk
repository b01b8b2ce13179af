# State-node deck targets

STATE_NODE_DECK := $(PYTHON) -m lullgate.decks.state_node
STATE_NODE_REPORT := build/decks/state-node/lullgate.txt

.PHONY: deck-state-node

# Gate on the own library, which fails on a violation (exit 1) and on a deck that cannot run (exit 2)
deck-state-node: $(GDS) $(NODES) | $(SETUP)
	$(STATE_NODE_DECK) --library lullgate --gds $(GDS) --nodes build/cells --table $(TABLE) --out $(STATE_NODE_REPORT)

# Report the kit, whose flip-flop pairs are found through the kit's LVS against its CDL
STATE_NODE_KIT_CELLS := sg13g2_dfrbp_1
STATE_NODE_KIT_LVS := build/decks/state-node/kit-lvs
STATE_NODE_KIT_REPORT := build/decks/state-node/sg13g2_stdcell.txt
KIT_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: deck-state-node-kit

# Keep the kit's LVS log in a file, and print its tail only when the run fails
$(STATE_NODE_KIT_LVS)/%.lvsdb: | $(SETUP)
	rm -rf $(STATE_NODE_KIT_LVS)/$* $(STATE_NODE_KIT_LVS)/$*.log
	mkdir -p $(STATE_NODE_KIT_LVS)
	@echo "deck-state-node-kit: kit LVS of $*, log in $(STATE_NODE_KIT_LVS)/$*.log"
	$(PYTHON) $(KIT_LVS) --layout=$(KIT_GDS) --netlist=$(KIT_CDL) --topcell=$* --run_dir=$(STATE_NODE_KIT_LVS)/$* \
		> $(STATE_NODE_KIT_LVS)/$*.log 2>&1 \
		|| { tail -20 $(STATE_NODE_KIT_LVS)/$*.log; echo "deck-state-node-kit: the kit's LVS of $* failed; see $(STATE_NODE_KIT_LVS)/$*.log" >&2; exit 1; }
	cp $(STATE_NODE_KIT_LVS)/$*/sg13g2_stdcell.lvsdb $@

# Exit 1 only means that kit pairs are closer than the own minimum, so it is reported, not gated
deck-state-node-kit: $(STATE_NODE_KIT_CELLS:%=$(STATE_NODE_KIT_LVS)/%.lvsdb) | $(SETUP)
	rm -f $(STATE_NODE_KIT_REPORT)
	status=0; $(STATE_NODE_DECK) --library sg13g2_stdcell --gds $(KIT_GDS) --lvs $(STATE_NODE_KIT_LVS) \
		--table $(TABLE) --out $(STATE_NODE_KIT_REPORT) || status=$$?; \
	if [ $$status -eq 1 ]; then echo "deck-state-node-kit: kit pairs under the own minimum (reported, not gated)"; fi; \
	[ $$status -le 1 ] && [ -f $(STATE_NODE_KIT_REPORT) ]
