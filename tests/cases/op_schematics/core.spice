* a divider cell of one leaf, as a schematic
.subckt core top mid
xleaf top mid leaf
.ends core
