Galmo one conversion, deck only
.end
