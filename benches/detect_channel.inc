* one channel on the detection harness: mixer output and the channel with its load

* mixer output, an 8 mV echo from 100 ohm each side
Bsp srcp 0 v=4m*v(echo_l)
Bsn srcn 0 v=-4m*v(echo_l)
Rsp srcp inp 100
Rsn srcn inn 100

Xchan vdd 0 inp inn ibias g0 g1 g2 vthp vthn gate dump az full_tail blank strobe det channel
Cdet det 0 20f

* The output latch powers up in either state, so we start it low: the hit
* then needs a real decision at the first strobe.
.ic v(xchan.xcomp.q)=0
