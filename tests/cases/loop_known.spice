* two-pole loop of ideal elements: gain a0 x 10/11, poles at 1 kHz and 1 MHz
.subckt loop vss
E1 a1 vss fb vss {a0}
R1 a1 a2 1k
C1 a2 vss 159.1549n
E2 a3 vss a2 vss 1
R2 a3 out 1k
C2 out vss 159.1549p
E3 d vss out vss 1
R3 d fb 1k
Rin fb vss 10k
.ends loop
