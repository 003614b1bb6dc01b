deck
