kp_front unit bench: reset settling at the levels the benches set through VRST
* Three front ends, each reset for 2 us (the sequencer's 10 cycles) through VRST's 1 kOhm:
* to V_TOP less the pedestal from the clamp's level (every frame), to 0.95 V from 1.3 V (the FPN
* and window inputs) and to 0.65 V from 1.44 V (the bright input). err_* is INT less its VRST at
* the end of the reset; step_mv is the move at INT as the reset opens (the 0.95 V one).
.param vtop = 1.45
.param ped = 11.7m
Vdd vdd 0 {vdd}
Vrn rstn 0 pwl(0 {vdd} 10n {vdd} 12n 0 2.012u 0 2.014u {vdd})
Vb vbdi 0 0.6
Vdc detcom 0 0.16
Vab vab 0 1.15
Vvx vx 0 {vdd-1.2}
Vrt vrt_s 0 {vtop - ped}
Rrt vrt_s vrt 1k
Rsht dett detcom 1G
Xt vdd 0 dett vbdi vrt rstn vab intt vx kp_front
Vrm vrm_s 0 0.95
Rrm vrm_s vrm 1k
Rshm detm detcom 1G
Xm vdd 0 detm vbdi vrm rstn vab intm vx kp_front
Vrb vrb_s 0 0.65
Rrb vrb_s vrb 1k
Rshb detb detcom 1G
Xb vdd 0 detb vbdi vrb rstn vab intb vx kp_front
.ic v(intt)=0.3 v(intm)=1.3 v(intb)=1.44
.tran 1n 2.5u
.control
run
meas tran vt_end find v(intt) at=2.0u
meas tran vm_end find v(intm) at=2.0u
meas tran vb_end find v(intb) at=2.0u
meas tran vm_open find v(intm) at=2.1u
let errtop_mv = 1000*(vt_end - (1.45 - 0.0117))
let err_mv = 1000*(vm_end - 0.95)
let err065_mv = 1000*(vb_end - 0.65)
let step_mv = 1000*(vm_open - vm_end)
echo "errtop_mv = $&errtop_mv"
echo "err_mv = $&err_mv"
echo "err065_mv = $&err065_mv"
echo "step_mv = $&step_mv"
.endc
.end
