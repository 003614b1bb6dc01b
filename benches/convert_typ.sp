Galmo one conversion on transistors, fast mode at +0.40 V by default

.param vin=0.40 mode=0
.include benches/conversion.inc
.end
