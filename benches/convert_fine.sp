Galmo one fine conversion on transistors at -0.30 V

.param vin=-0.30 mode=1
.include benches/conversion.inc
.end
