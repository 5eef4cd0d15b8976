* core, flat as a layout extraction names it, with the divider drawn 10% off
.subckt core top mid
R0 top xleaf_n 500
R1 xleaf_n mid 500
R2 mid 0 1.25k
.ends core
