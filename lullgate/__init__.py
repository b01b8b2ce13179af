"""lullgate-decks: self-timed cells for IHP SG13G2 and the decks that prove them."""
