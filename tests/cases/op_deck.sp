op_deck: levels of the divider cell, as the sign-off writes the deck for an extracted core
Vt top 0 1
Xc top mid core
.include cells.spice
.control
op
let level_mid = v(mid)
let level_n = v(xc.xleaf_n)
print level_mid level_n
.endc
.end
