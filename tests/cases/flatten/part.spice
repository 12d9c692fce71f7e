* part with a nested include
.subckt leaf A B
R1 A B 1k
.ends leaf
.include nested.spice
