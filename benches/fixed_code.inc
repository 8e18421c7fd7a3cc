.include supplies.inc
.include code_bits.inc
