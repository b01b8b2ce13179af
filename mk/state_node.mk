# State-node deck targets

STATE_NODE_DECK := $(PYTHON) -m lullgate.decks.state_node
STATE_NODE_REPORT := build/decks/state-node/lullgate.txt

.PHONY: deck-state-node

# Gate on the own library, which fails on a violation (exit 1) and on a deck that cannot run (exit 2)
deck-state-node: $(GDS) $(NODES)
	$(STATE_NODE_DECK) --library lullgate --gds $(GDS) --nodes build/cells --table $(TABLE) --out $(STATE_NODE_REPORT)
