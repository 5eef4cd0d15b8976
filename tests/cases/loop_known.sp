loop_known: a two-pole loop of ideal elements with a known gain and phase margin

.param a0=-100
Xloop 0 loop
.end
