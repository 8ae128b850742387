* lna_core, extracted by Magic
.subckt lna_core A B
.ends
