* the leaf of core: 1 V over two 1 kohm halves gives mid at 0.5 V and n at 0.75 V
.subckt leaf top mid
R1 top n 500
R2 n mid 500
R3 mid 0 1k
.ends leaf
