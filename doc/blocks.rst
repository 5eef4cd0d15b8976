Blocks and ports
================

Every block is one hand-written subcircuit in ``spice/``, named as its file.
Controls are active high, full swing (0 to vdd), and each block buffers the
controls it uses with its own inverters.  In the transistor benches the controls
come from the sequencer through dac bridges with 100 ps edges.

Bias currents are distributed as currents, never as gate voltages.  The bias
block sources each current from a PMOS mirror into a diode-connected NMOS inside
the receiving block, which builds its own bias voltages from it.

Ports
-----

=============  ================================================================================
block          ports (subcircuit order)
=============  ================================================================================
bias           vdd vss ibias vcm vcmi ib_vga1 ib_vga2 ib_gm ib_cmfb ib_servo
vga_stage1     vdd vss inp inn tie g2 g0 outp outn vcmi ib
vga_stage2     vdd vss inp inn g1 outp outn ib
gm_int         vdd vss inp inn gate dump az intp intn hp hn dp dn corrp corrn vcmfb vcm ib
cmfb           vdd vss dp dn vcm vcmfb ib
az_servo       vdd vss hp hn corrp corrn az vcm ib
strongarm      vdd vss inp inn refp refn strobe det
int_core       vdd vss inp inn gate dump az intp intn vcm ib_gm ib_cmfb ib_servo
channel        vdd vss inp inn ibias g0 g1 g2 vthp vthn gate dump az strobe det
=============  ================================================================================

Bias nets
---------

=========  ===========================================================================
net        meaning
=========  ===========================================================================
ibias      20 uA pushed in by the bench, into an NMOS diode in bias
ib_vga1    stage 1 tail reference, from the gm-R replica loop, sourced into the stage
ib_vga2    stage 2 tail reference, from the gm-R replica loop, sourced into the stage
ib_gm      10 uA into gm_int
ib_cmfb    10 uA into cmfb
ib_servo   10 uA into az_servo
vcm        integrator common mode, 0.485 vdd from a divider, decoupled on chip
vcmi       VGA input common mode
=========  ===========================================================================

Gain code
---------

The code is k = 4 g2 + 2 g1 + g0 and the gain is 6 + 24k/7 dB.  Stage 1 holds
g2 and g0, stage 2 holds g1.  In the channel the tie input of stage 1 is driven
by az.
