model vga: gain per code and its poles, then the echo through the VGA at top gain

Vdd vdd 0 {vdd}
Iref vdd ibias 20u

Xbias vdd 0 ibias vcm vcmi ib1 ib2 ibgm ibcmfb ibservo bias
Xs1 vdd 0 inp inn tie 0 0 g2 g0 v1p v1n vcmi ib1 vga_stage1
Xs2 vdd 0 v1p v1n g1 v2p v2n ib2 vga_stage2
Xcore vdd 0 v2p v2n gate dump az 0 intp intn vcm ibgm ibcmfb ibservo int_core

* The integrator core is the load.  It leaves dump at 80 ns and one gate
* opens at 100 ns, 260 ns ahead of the echo as in the detection bench, so the
* same run gives the charge that the gate captures.
Vtie tie 0 0
Vgate gate 0 pwl(0 0 100n 0 100.1n {vdd} 103n {vdd} 103.1n 0)
Vdump dump 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
Vaz az 0 0
Cwg gate 0 15f
Cwd dump 0 15f

* wire loads as in the channel
Cw1 v1p 0 20f
Cw2 v1n 0 20f
Cw3 v2p 0 20f
Cw4 v2n 0 20f
Cw5 intp 0 15f
Cw6 intn 0 15f
Cw7 vcm 0 30f

Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}

* echo, 8 mV x 1 ns differential through 100 ohm each side
Vsp srcp 0 dc 0 ac 0.5 pwl(0 0 100.26n 0 100.36n 4m 101.26n 4m 101.36n 0)
Vsn srcn 0 dc 0 ac -0.5 pwl(0 0 100.26n 0 100.36n -4m 101.26n -4m 101.36n 0)
Rsp srcp inp 100
Rsn srcn inn 100

.csparam supply={vdd}

.control
set num_threads=1
save v2p v2n intp intn

* gain per code, and the response at code 7 for the pole fit
let code = 0
while code < 8
  let b0 = (code % 2) * supply
  let b1 = (floor(code/2) % 2) * supply
  let b2 = floor(code/4) * supply
  alter vg0 dc = b0
  alter vg1 dc = b1
  alter vg2 dc = b2
  ac dec 10 10k 5g
  let h = v(v2p) - v(v2n)
  meas ac gain find vdb(h) at=10meg
  echo "gain_db_$&code = $&gain"
  if code = 7
    wrdata vga_ac.txt h
  end
  let code = code + 1
end

tran 10p 130n 90n
let v2 = v(v2p) - v(v2n)
let vd = v(intp) - v(intn)
meas tran before find vd at=99n
meas tran after find vd at=125n
let capture_step_mv = 1000*(after - before)
echo "capture_step_mv = $&capture_step_mv"
wrdata vga_pulse.txt v2
.endc
.end
